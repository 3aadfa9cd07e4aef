# ------------------------------------------------------------------
# Makefile  Netlists, layouts, typical bench, tests and sign-off
# ------------------------------------------------------------------

CELLS    := enable_buffer ptat_high ptat_xhigh output_bank
CONFIG   := signoff/squeezebias.toml
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := ptat_high ptat_xhigh

.PHONY: all netlists layout operating test clean

all: operating

# ==== Schematics and netlists ======================================
# The schematics are generated from their source netlists and committed.
xschem/%.sch: xschem/src/%.cir xschem/draw.py
	$(PYTHON) xschem/draw.py $<

build/xschem/%.spice: xschem/%.sch xschem/netlist.sh xschem/xschemrc
	bash xschem/netlist.sh $*

netlists: $(NETLISTS)

# ==== Layouts ======================================================
# Each script writes its cell and the generated device cells into
# build/layout, which the sign-off configurations name as mag_path.
build/layout/%.mag: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1
	test -s $@

$(LAYOUTS:%=build/layout/%.mag): layout/core.tcl

layout: $(LAYOUTS:%=build/layout/%.mag)

# ==== Benches ======================================================
operating: netlists
	signoff sim $(CONFIG) operating --corner typical

# ==== Tests and sign-off ===========================================
test: netlists layout
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) -j $$(nproc)
	for cell in $(LAYOUTS); do signoff run signoff/$$cell.toml || exit 1; done

clean:
	rm -rf build
