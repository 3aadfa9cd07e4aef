# ------------------------------------------------------------------
# Makefile  Netlists, layouts, typical bench, tests and sign-off
# ------------------------------------------------------------------

CELLS              := enable_buffer ptat_high ptat_xhigh output_bank
DRAWN              := enable_buffer ptat_high ptat_xhigh output_bank
CONFIG             := signoff/squeezebias.toml
MACRO              := signoff/macro.toml
TRIM               := signoff/squeezebias_trim.toml
NETLISTS           := $(CELLS:%=build/xschem/%.spice)
LAYOUTS            := $(DRAWN:%=build/layout/%.mag) build/layout/squeezebias.mag
PICTURES           := $(DRAWN:%=layout/%.png) layout/squeezebias.png
SCHEMATIC_PICTURES := $(CELLS:%=xschem/%.png)
MAGICRC            := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
OSDI               := build/model/squeezebias.osdi
PYTHON             ?= python3
PYTHON_EXE         ?= python3

.PHONY: all netlists schematic-pictures picture-tools layout model pictures operating \
        crossings mismatch-long grid trim-sweep trim-long datasheet test clean

all: model operating

# ==== Schematics and netlists ======================================
build/xschem/%.spice: xschem/%.sch xschem/netlist.sh xschem/xschemrc
	bash xschem/netlist.sh $*

# The macro's LVS netlist holds the top cell and every leaf.
build/spice/squeezebias.spice: spice/squeezebias.spice $(NETLISTS)
	@mkdir -p build/spice
	cat $^ > $@

netlists: $(NETLISTS) build/spice/squeezebias.spice

# The schematic pictures are committed beside the schematics. xschem writes
# SVG without X, rsvg-convert turns it into PNG and pngquant cuts it to 32
# colours. Both converters come from Debian and are installed when missing.
picture-tools:
	@command -v rsvg-convert >/dev/null && command -v pngquant >/dev/null || \
	    { apt-get update -q && apt-get install -y -q librsvg2-bin pngquant; }

xschem/%.png: xschem/%.sch xschem/picture.py xschem/xschemrc | picture-tools
	$(PYTHON) xschem/picture.py $* $@

schematic-pictures: $(SCHEMATIC_PICTURES)

# ==== Layouts ======================================================
# Magic may end without an error status after a failed script, so the rule
# also checks that the .mag was written.
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@ && test -s build/layout/$*.gds

build/layout/ptat_high.mag build/layout/ptat_xhigh.mag build/layout/enable_buffer.mag build/layout/output_bank.mag: layout/core.tcl

# The macro places the leaves as they are on disk and writes its LEF.
build/layout/squeezebias.mag: layout/squeezebias.tcl layout/core.tcl $(DRAWN:%=build/layout/%.mag)
	rm -f $@ build/layout/squeezebias.gds build/layout/squeezebias.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@ && test -s build/layout/squeezebias.gds && test -s build/layout/squeezebias.lef

layout: $(LAYOUTS)

# The pictures are committed beside their script. PYTHON_EXE must have the
# klayout module.
layout/%.png: build/layout/%.mag layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout/$*.gds $@

pictures: $(PICTURES)

# ==== Behavioural model ============================================
$(OSDI): model/squeezebias.va
	@mkdir -p build/model
	openvaf $< -o $@

model: $(OSDI)

# ==== Benches ======================================================
# The leaves' configuration names the drawn leaves and the compiled
# model, so every target that runs one of its benches builds them first.
BENCH_INPUTS := netlists $(DRAWN:%=build/layout/%.mag) $(OSDI)

operating: $(BENCH_INPUTS)
	signoff sim $(CONFIG) operating --corner typical

# ==== Records outside CI ===========================================
crossings: $(BENCH_INPUTS)
	$(PYTHON) benches/crossings.py

# SAMPLES and TEMPCO_SAMPLES can be lowered for a trial run.
SAMPLES        ?= 300
TEMPCO_SAMPLES ?= 30
WORKERS        ?= 6

mismatch-long: $(BENCH_INPUTS)
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) benches/mismatch_long.py --samples $(SAMPLES) \
	    --tempco-samples $(TEMPCO_SAMPLES) --workers $(WORKERS)

# The grid runs the event benches at both supply ends and both temperature
# ends of every corner, WORKERS runs at a time. GRID_BENCHES and GRID_CORNERS
# pick a part of it.
GRID_BENCHES ?= wakeup,pulse,step,poweron,rearm,poweron_10ms
GRID_CORNERS ?= typical,slow_cold,fast_hot,fs_hot,sf_cold

grid: netlists layout
	$(PYTHON) benches/grid.py --workers $(WORKERS) --benches $(GRID_BENCHES) \
	    --corners $(GRID_CORNERS)

# The weight sweep runs the tempco points over weight offsets at the five
# corners, SWEEP_JOBS corners at a time with four points each.
SWEEP_JOBS ?= 2

trim-sweep: $(BENCH_INPUTS)
	$(PYTHON) benches/trim_sweep.py --jobs $(SWEEP_JOBS)

# The trim procedure runs on TRIM_SAMPLES mismatch samples and the nominal
# part of each of TRIM_CORNERS, WORKERS parts at a time.
TRIM_SAMPLES ?= 10
TRIM_CORNERS ?= typical,slow_cold,fast_hot,fs_hot,sf_cold

trim-long: netlists $(DRAWN:%=build/layout/%.mag)
	$(PYTHON) benches/trim_long.py --samples $(TRIM_SAMPLES) --corners $(TRIM_CORNERS) \
	    --workers $(WORKERS)

# ==== Datasheet ====================================================
# The curves come from their own signoff sim runs in build/datasheet.
JOBS ?= $(shell nproc)

datasheet: netlists layout
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/datasheet.py --jobs $(JOBS)

# ==== Tests and sign-off ===========================================
# Every configuration is run, and the target fails afterwards if any did.
test: netlists layout model
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in $(CONFIG) $(DRAWN:%=signoff/%.toml) $(MACRO) $(TRIM); do \
	    signoff run $$config -j $$(nproc) || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
