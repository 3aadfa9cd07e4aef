# ------------------------------------------------------------------
# Makefile  Netlists, typical bench, tests and sign-off
# ------------------------------------------------------------------

CELLS    := enable_buffer ptat_high ptat_xhigh output_bank
CONFIG   := signoff/squeezebias.toml
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3

.PHONY: all netlists operating crossings mismatch-long test clean

all: operating

# ==== Schematics and netlists ======================================
# The schematics are generated from their source netlists and committed.
xschem/%.sch: xschem/src/%.cir xschem/draw.py
	$(PYTHON) xschem/draw.py $<

build/xschem/%.spice: xschem/%.sch xschem/netlist.sh xschem/xschemrc
	bash xschem/netlist.sh $*

netlists: $(NETLISTS)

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
test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) -j $$(nproc)

clean:
	rm -rf build
