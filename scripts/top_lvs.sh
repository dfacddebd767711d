#!/bin/sh
# ---------------------------------------------------------------------
# top_lvs.sh    LVS of the vref_top macro with Magic and Netgen
# ---------------------------------------------------------------------

set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/lvs/vref_top
LOGIC=$ROOT/build/flow/orfs/results/sky130hd/vref_logic/base
GDS=$ROOT/build/layout/vref_top.gds
MAGICRC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
SETUP=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
BLOCKS="vref_ptat vref_ctat vref_lpf vref_mirror vref_startup vref_core vref_mux vref_buffer"

fail() {
    echo "top_lvs: $*" >&2
    exit 1
}

for file in "$GDS" "$LOGIC/6_final.v" "$CELLS" "$SETUP"; do
    [ -f "$file" ] || fail "$file is missing"
done

rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"

# ---------------------------------------------------------------------
# Layout netlist
# ---------------------------------------------------------------------
# Flat, because a device's body in an isolated p-well of its parent
# cell would come out as a floating substrate node of its own. Only the
# macro's own labels stay ports, and extract unique keeps the kit cells'
# pin names from joining nets by name.
magic -dnull -noconsole -rcfile "$MAGICRC" > extract.log 2>&1 <<EOF || fail "Magic failed, see $WORK/extract.log"
gds read $GDS
load vref_top
flatten -noports vref_top_flat
load vref_top_flat
select top cell
extract do local
extract unique
extract no capacitance
extract no coupling
extract no resistance
extract all
ext2spice lvs
ext2spice -o layout.spice
quit -noprompt
EOF
[ -s layout.spice ] || fail "Magic wrote no netlist, see $WORK/extract.log"

# A transistor with drain, gate and source on one net is a dummy and is
# dropped from both sides, whatever its body is tied to.
inert() {
    awk 'tolower($1) ~ /^x/ && $6 ~ /^sky130_fd_pr__[np]fet/ && $2 == $3 && $3 == $4 { next } { print }' "$@"
}
inert layout.spice > layout_active.spice

# ---------------------------------------------------------------------
# Schematic netlist
# ---------------------------------------------------------------------
# The routed logic goes to SPICE through logic_spice.py's own reader,
# which ties every cell's supply and well pins to vdd and vss and keeps
# the port order of vref_top.sp. The wire-load capacitors are left out.
python3 - "$ROOT/scripts" "$LOGIC/6_final.v" "$CELLS" logic.spice <<'EOF' || fail "the logic netlist did not convert"
import sys
sys.path.insert(0, sys.argv[1])
import logic_spice

netlist, cells, out = sys.argv[2:]
instances, aliases = logic_spice.read_gate_netlist(netlist)
instances = logic_spice.merge_aliases(instances, aliases)
liberty = logic_spice.kit_path("lib", logic_spice.LIBERTY_NAME)
directions = logic_spice.liberty_directions(liberty, set(cell for cell, _, _ in instances))
lines, _ = logic_spice.build_spice(instances, logic_spice.spice_pin_orders(cells), directions)
ports = logic_spice.PORTS
with open(out, "w") as handle:
    handle.write("* vref_logic from %s\n.subckt vref_logic %s\n%s\n.ends vref_logic\n"
                 % (netlist, " ".join(ports), "\n".join(lines)))
EOF

{
    echo "* vref_top schematic for LVS"
    cat "$CELLS"
    for block in $BLOCKS; do
        sed 's/[[:space:]]\$ .*$//' "$ROOT/spice/$block.sp" | inert
    done
    cat logic.spice
    grep -v '^cw_top_' "$ROOT/spice/vref_top.sp"
} > schematic.spice

# ---------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------
# Fill and tap cells of the routed block carry no devices, and the kit's
# setup ignores them.
netgen -batch lvs "layout_active.spice vref_top_flat" "schematic.spice vref_top" "$SETUP" report.txt > netgen.log 2>&1 \
    || fail "Netgen failed, see $WORK/netgen.log"
verdict=$(grep '^Final result:' report.txt | tail -n 1)
echo "top_lvs: $verdict"
case $verdict in
    "Final result: Circuits match uniquely."*) ;;
    *) fail "no match, see $WORK/report.txt" ;;
esac
if grep -q 'failed pin matching\|Property errors were found' report.txt; then
    fail "pin or property mismatch, see $WORK/report.txt"
fi
