# ------------------------------------------------------------------
# Makefile  Netlists, layouts, typical bench, tests and sign-off
# ------------------------------------------------------------------

CELLS      := enable_buffer ptat_high ptat_xhigh output_bank
DRAWN      := ptat_high ptat_xhigh output_bank
CONFIG     := signoff/squeezebias.toml
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
LAYOUTS    := $(DRAWN:%=build/layout/%.mag)
PICTURES   := $(DRAWN:%=layout/%.png)
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
OSDI       := build/model/squeezebias.osdi
PYTHON     ?= python3
PYTHON_EXE ?= python3

.PHONY: all netlists layout model pictures operating crossings mismatch-long test clean

all: model operating

# ==== Schematics and netlists ======================================
# The schematics are generated from their source netlists and committed.
xschem/%.sch: xschem/src/%.cir xschem/draw.py
	$(PYTHON) xschem/draw.py $<

build/xschem/%.spice: xschem/%.sch xschem/netlist.sh xschem/xschemrc
	bash xschem/netlist.sh $*

netlists: $(NETLISTS)

# ==== Layouts ======================================================
# Magic may end without an error status after a failed script, so the rule
# also checks that the .mag was written.
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@ && test -s build/layout/$*.gds

build/layout/ptat_high.mag build/layout/ptat_xhigh.mag: layout/core.tcl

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
operating: netlists
	signoff sim $(CONFIG) operating --corner typical

# ==== Records outside CI ===========================================
crossings: netlists
	$(PYTHON) benches/crossings.py

# SAMPLES and TEMPCO_SAMPLES can be lowered for a trial run.
SAMPLES        ?= 300
TEMPCO_SAMPLES ?= 30
WORKERS        ?= 6

mismatch-long: netlists
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) benches/mismatch_long.py --samples $(SAMPLES) \
	    --tempco-samples $(TEMPCO_SAMPLES) --workers $(WORKERS)

# ==== Tests and sign-off ===========================================
# Every configuration is run, and the target fails afterwards if any did.
test: netlists layout model
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in $(CONFIG) $(DRAWN:%=signoff/%.toml); do \
	    signoff run $$config -j $$(nproc) || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
