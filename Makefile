# ----------------------------------------------------------------------
# Makefile    Build, test and sign off suwa-vref
# ----------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/vref.toml
CORNER  ?= tt

.PHONY: all logic layout test signoff sim clean

all: logic layout

# ---------------------------------------------------------------------
# Test logic: RTL to a SPICE netlist of kit cells
# ---------------------------------------------------------------------
logic: build/logic/vref_logic.sp

build/logic/vref_logic.sp: rtl/vref_testctl.sv rtl/vref_trimdec.sv rtl/vref_logic.sv \
                           rtl/vref_logic.ys scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py

# ---------------------------------------------------------------------
# Core layout: one Magic script draws every leaf and the core
# ---------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT  := vref_ctat vref_ptat vref_lpf vref_mirror vref_startup vref_core

layout: $(LAYOUT:%=build/layout/%.gds)

$(LAYOUT:%=build/layout/%.gds) &: layout/vref_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vref_core.tcl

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

clean:
	rm -rf build
