# ----------------------------------------------------------------------
# Makefile    Build, test and sign off suwa-vref
# ----------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/vref.toml
CORNER  ?= tt

.PHONY: all logic logic-bench layout pictures test signoff sim crossings mismatch clean

all: logic layout

# ---------------------------------------------------------------------
# Test logic: RTL to a SPICE netlist of kit cells, and its Icarus benches
# ---------------------------------------------------------------------
logic: build/logic/vref_logic.sp

build/logic/vref_logic.sp: rtl/vref_testctl.sv rtl/vref_trimdec.sv rtl/vref_logic.sv \
                           rtl/vref_logic.ys scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py

# self-checking bench and reset test in Icarus, written to build/logic/bench
logic-bench:
	$(PYTHON) scripts/logic_bench.py

# ---------------------------------------------------------------------
# Core layout: one Magic script draws every leaf and the core
# ---------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT  := vref_ctat vref_ptat vref_lpf vref_mirror vref_startup vref_core

layout: $(LAYOUT:%=build/layout/%.gds)

$(LAYOUT:%=build/layout/%.gds) &: layout/vref_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vref_core.tcl

# the committed picture of the drawn core, with the kit's layer colours
PYTHON_KLAYOUT ?= $(PYTHON_EXE)

pictures: build/layout/vref_core.gds scripts/layout_png.py
	$(PYTHON_KLAYOUT) scripts/layout_png.py build/layout/vref_core.gds doc/layout.png 900

# ---------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# one bench at one corner, for example: make sim BENCH=line CORNER=tt
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------------
# Crossings of the ranges, outside CI: each block's shortest bench
# ---------------------------------------------------------------------
CROSSINGS_BENCHES := bias loop line psrr startup settle buffer trim_range
CROSSINGS_CORNERS := ss_cold_1v6,ff_hot_1v6,ss_hot_passives_low,ff_cold_passives_high,ss_cold_1v5
CROSSINGS_OUT     := build/signoff/crossings

crossings: all
	-signoff sim benches/crossings.toml $(CROSSINGS_BENCHES) \
	    --corner $(CROSSINGS_CORNERS) -j 4 --out $(CROSSINGS_OUT) \
	    > build/crossings.log 2>&1
	$(PYTHON) scripts/crossings_doc.py $(CROSSINGS_OUT)/spec \
	    $$(git rev-parse --short HEAD) doc/crossings.rst

# ---------------------------------------------------------------------
# Mismatch records outside CI: TC after trim over 30 samples at tt, on
# the extracted leaves (about 2 CPU-minutes a sample)
# ---------------------------------------------------------------------
mismatch: all
	signoff sim benches/mismatch.toml tc --corner tt --samples 30 -j 8 \
	    --out build/signoff/mismatch

clean:
	rm -rf build
