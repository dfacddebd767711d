# ----------------------------------------------------------------------
# Makefile    Build, test and sign off suwa-vref
# ----------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/vref.toml
CORNER  ?= tt
JOBS    ?= 8

.PHONY: all logic logic-bench layout model pictures plots flow test signoff sim crossings dips mismatch trim-model clean

all: logic layout model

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
# Behavioural model, compiled for ngspice
# ---------------------------------------------------------------------
model: build/model/vref.osdi

build/model/vref.osdi: model/vref.va
	mkdir -p build/model
	openvaf model/vref.va -o $@

# ---------------------------------------------------------------------
# Layout: one Magic script a cell, on the procedures of common.tcl; the
# core's script sources its leaves' scripts and draws them all
# ---------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT  := vref_ctat vref_ptat vref_lpf vref_mirror vref_startup vref_core

BLOCKS  := vref_mux vref_buffer

layout: $(LAYOUT:%=build/layout/%.gds) $(BLOCKS:%=build/layout/%.gds) build/layout/vref_top.gds \
        build/logic/vref_logic_routed.sp

CORE_TCL := layout/common.tcl $(LAYOUT:%=layout/%.tcl)

$(LAYOUT:%=build/layout/%.gds) &: $(CORE_TCL)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vref_core.tcl

# a block's own script, which ends in finish and leaves Magic open
$(BLOCKS:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/layout
	printf 'source layout/$*.tcl\nquit -noprompt\n' | magic -dnull -noconsole -rcfile $(MAGICRC)

# the macro: the blocks, and the test logic routed by the stock flow
LOGIC_GDS := build/flow/orfs/results/sky130hd/vref_logic/base/6_final.gds

build/layout/vref_top.gds build/layout/vref_top.lef &: layout/vref_top.tcl \
        $(LAYOUT:%=build/layout/%.gds) $(BLOCKS:%=build/layout/%.gds) $(LOGIC_GDS)
	printf 'source layout/vref_top.tcl\nquit -noprompt\n' | magic -dnull -noconsole -rcfile $(MAGICRC)

# the routed logic as the macro's schematic of vref_logic, for LVS
build/logic/vref_logic_routed.sp: $(LOGIC_GDS) scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py routed $(dir $(LOGIC_GDS))6_final.v $@

$(LOGIC_GDS): rtl/vref_testctl.sv rtl/vref_trimdec.sv rtl/vref_logic.sv \
              flow/config.mk flow/vref_logic.sdc flow/vref_logic_io.tcl
	SIGNOFF_DIR=$(abspath build/flow) $(PYTHON) scripts/logic_flow.py

# the committed picture of the macro, with the kit's layer colours
PYTHON_KLAYOUT ?= $(PYTHON_EXE)

pictures: build/layout/vref_top.gds scripts/layout_png.py
	$(PYTHON_KLAYOUT) scripts/layout_png.py build/layout/vref_top.gds doc/layout.png 900

# the datasheet's curves, from the run folders of a sign-off run
PLOT_SPEC ?= build/signoff/vref/spec
PLOT_RUN  ?= sign-off run at commit $(shell git rev-parse --short HEAD)

NOISE_SPEC ?= build/signoff/vref.sim.noise/spec
NOISE_RUN  ?= signoff sim of the noise bench at commit $(shell git rev-parse --short HEAD)

plots:
	$(PYTHON) scripts/datasheet_plots.py $(PLOT_SPEC) "$(PLOT_RUN)" doc/plots \
	    $(NOISE_SPEC) "$(NOISE_RUN)"

# ---------------------------------------------------------------------
# Test logic through the stock OpenROAD flow, about 1.5 minutes
# ---------------------------------------------------------------------
flow:
	SIGNOFF_DIR=$(abspath build/flow) $(PYTHON) scripts/logic_flow.py

# ---------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# every configuration, as CI runs them; a failed run fails the target
# once the others have run
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=$$?; \
	done; exit $$status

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
	    --corner $(CROSSINGS_CORNERS) -j $(JOBS) --out $(CROSSINGS_OUT) \
	    > build/crossings.log 2>&1
	$(PYTHON) scripts/crossings_doc.py $(CROSSINGS_OUT)/spec \
	    $$(git rev-parse --short HEAD) doc/crossings.rst

# ---------------------------------------------------------------------
# Supply dips outside CI: every depth and width at the three corners,
# on the extracted leaves, written to doc/dips.rst
# ---------------------------------------------------------------------
DIPS_OUT := build/signoff/dips

dips: all
	-signoff sim $(CONFIG) dip --at depth=0.3,0.6,0.9,1.2 --at width=10u,50u,500u \
	    -j $(JOBS) --out $(DIPS_OUT) > build/dips.log 2>&1
	$(PYTHON) scripts/dips_doc.py $(DIPS_OUT)/spec \
	    $$(git rev-parse --short HEAD) doc/dips.rst

# ---------------------------------------------------------------------
# Mismatch records outside CI: TC after trim over 30 samples at tt, on
# the extracted leaves (about 2 CPU-minutes a sample)
# ---------------------------------------------------------------------
mismatch: all
	signoff sim benches/mismatch.toml tc --corner tt --samples 30 -j 8 \
	    --out build/signoff/mismatch

# ---------------------------------------------------------------------
# Trim of 300 mismatch parts on the model, outside CI (about 45 CPU-
# seconds a part for its block runs on the extracted leaves). A missed
# row still leaves a record. TRANSISTOR_TRIM may name the trim bench's
# folder of a sign-off run (build/signoff/vref/spec/trim after make
# signoff) to compare the codes picked there, with TRANSISTOR_RUN naming
# that run in quotes.
# ---------------------------------------------------------------------
TRIM_MODEL_OUT := build/signoff/trim_model

trim-model: all
	-signoff sim benches/trim_model.toml trim_model --corner tt --samples 300 \
	    -j $(JOBS) --out $(TRIM_MODEL_OUT) > build/trim_model.log 2>&1
	$(PYTHON) scripts/trim_model_doc.py $(TRIM_MODEL_OUT)/spec/trim_model \
	    $$(git rev-parse --short HEAD) doc/trim_model.rst \
	    $(if $(TRANSISTOR_TRIM),$(TRANSISTOR_TRIM) "$(TRANSISTOR_RUN)")

clean:
	rm -rf build
