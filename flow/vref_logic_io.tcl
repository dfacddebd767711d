# ----------------------------------------------------------------------
# vref_logic_io.tcl    Pin places of vref_logic for the macro
# ----------------------------------------------------------------------
# vref_top places the block at x = 132.5 um above the core, so that the
# outputs on the lower edge stand over the core's ports. Every place is
# on a track of its layer: met2 at 0.23 + 0.46 n, met3 at 0.34 + 0.68 n.

set block_x 132.5

proc on_track {value offset pitch} {
    return [format %.2f [expr {$offset + $pitch * round(($value - $offset) / $pitch)}]]
}

proc lower {name x} {
    place_pin -pin_name $name -layer met2 -location [list [on_track $x 0.23 0.46] 0] \
        -force_to_die_boundary
}

# ----------------------------------------------------------------------
# Lower edge: mux selects, test mode, settle and the thermometer
# ----------------------------------------------------------------------
set x 2.07
foreach name {sel_raw sel_ptat sel_ctat test_mode test_mode_n} {
    lower $name $x
    set x [expr {$x + 1.38}]
}
lower settle 9.89

# therm k above the core's line at x = 144.19 + 1.4 k
for {set k 0} {$k < 31} {incr k} {
    lower "therm\[$k\]" [expr {144.19 + 1.4 * $k - $block_x}]
}

# ----------------------------------------------------------------------
# Right edge: the macro's logic inputs
# ----------------------------------------------------------------------
set y 30.94
foreach name {rst_n test_clk test_data fast_settle trim[4] trim[3] trim[2] trim[1] trim[0]} {
    place_pin -pin_name $name -layer met3 -location [list 80 [format %.2f $y]] -force_to_die_boundary
    set y [expr {$y + 2.04}]
}

# ----------------------------------------------------------------------
# Upper edge: settle_n, which the macro leaves open
# ----------------------------------------------------------------------
place_pin -pin_name settle_n -layer met2 -location {39.79 80} -force_to_die_boundary
