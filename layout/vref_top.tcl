# ---------------------------------------------------------------------
# vref_top.tcl    Magic layout of the suwa-vref macro
# ---------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set logic_results build/flow/orfs/results/sky130hd/vref_logic/base

# =====================================================================
# Blocks
# =====================================================================
# The core lies at the origin with every port on its upper edge, except
# vref, which leaves through its right edge. The buffer and the mux
# stand upside down above it, so that their pins face down into a
# channel over the core, and the routed logic stands right of them with
# its outputs on its lower edge over the core's thermometer lines. The
# logic's inputs lie on its right edge, which is the macro's.

foreach block {vref_core vref_mux vref_buffer} {
    gds read $build/$block.gds
}
# read only, so that Magic writes the kit cells' own layers back: its
# regenerated implants left nsdm, psdm and hvtp slivers where cells abut
gds readonly true
gds read $logic_results/6_final.gds
gds readonly false

set ycore   47.19
set ytrack0 53.2
set yblocks 62.5

set xbuffer -1.25
set xmux    104.5
set xlogic  132.5
set ylogic  $yblocks

# pins of the upside-down blocks, at x in their own frame
set buffer_pins {vdd -5.9 vss -5.2 test_out 97.0 tmux 97.7 lbuf 98.4 test_mode 99.1 test_mode_n 99.8}
set mux_pins    {vss -1.0 vref_raw 20.8 vptat 21.5 lrep 22.2 sel_raw 22.9 sel_ptat 23.6
                 sel_ctat 24.3 test_mode_n 25.0 tmux 25.7}

# core exits on m4 at its upper edge
set core_pins {lbuf 99.2 lrep 100.6 test_mode_n 102.0 vref_raw 120.0 vptat 121.4}

load vref_top -silent
set boxes {}
foreach {block x y orient} [list \
    vref_core   0        0                          0 \
    vref_buffer $xbuffer [expr {$yblocks + 0.75}]   v \
    vref_mux    $xmux    [expr {$yblocks + 0.75}]   v \
    vref_logic  $xlogic  $ylogic                    0] {
    select cell [place $block $x $y $orient]
    lassign [lmap value [box values] {magic::i2u $value}] x1 y1 x2 y2
    foreach other $boxes {
        lassign $other name a1 b1 a2 b2
        if {$x1 < $a2 && $a1 < $x2 && $y1 < $b2 && $b1 < $y2} {error "top: $block overlaps $name"}
    }
    lappend boxes [list $block $x1 $y1 $x2 $y2]
    puts "$block: $x1 $y1 $x2 $y2"
}
lassign [lindex $boxes 0] - xleft ybottom
lassign [lindex $boxes 3] - - - xright

# ---------------------------------------------------------------------
# Logic pins from the routed DEF
# ---------------------------------------------------------------------
set def [open $logic_results/6_final.def]
set text [read $def]
close $def
regexp {UNITS DISTANCE MICRONS (\d+)} $text - dbu
regexp {\nPINS \d+ ;(.*)\nEND PINS} $text - section
set logic_pins [dict create]
foreach entry [split $section ";"] {
    if {![regexp {^\s*- (\S+)} $entry - name]} continue
    if {![regexp {LAYER (met\d)} $entry - layer]} continue
    if {![regexp {(?:FIXED|PLACED) \( (-?\d+) (-?\d+) \)} $entry - x y]} continue
    dict set logic_pins [string map {\\ ""} $name] [list $layer \
        [expr {$xlogic + double($x) / $dbu}] [expr {$ylogic + double($y) / $dbu}]]
}

proc logic_pin {name} {
    global logic_pins
    if {![dict exists $logic_pins $name]} {error "top: vref_logic has no pin $name"}
    return [lrange [dict get $logic_pins $name] 1 2]
}

# ---------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------
proc via_box {kind x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::${kind}_draw
}

# a labelled port of the macro on a drawn shape
proc macro_pin {name layer x1 y1 x2 y2 class {use signal}} {
    rect $layer $x1 $y1 $x2 $y2
    at [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $name c $layer
    port make
    port class $class
    port use $use
}

# =====================================================================
# Channel over the core
# =====================================================================
# Every net has its own m4 track; m3 drops from the blocks' pins and
# risers from the core's exits meet it with a via. Drops and risers
# that stand within 0.7 um of each other never overlap in height: the
# core's lbuf riser ends on a lower track than the buffer's test_mode_n
# drop beside it. The logic's outputs come down on m2, which crosses
# nothing in the channel. Where m2 meets m4 through a stacked via pair,
# an m3 patch gives the via pair the metal area that m3 needs.
set tracks {lbuf lrep vref_raw vptat test_mode_n test_mode tmux test_out sel_raw sel_ptat sel_ctat}

set ends [dict create]
foreach {net x} $buffer_pins {
    dict lappend ends $net [list block [expr {$xbuffer + $x}]]
}
foreach {net x} $mux_pins {
    dict lappend ends $net [list block [expr {$xmux + $x}]]
}
foreach {net x} $core_pins {
    dict lappend ends $net [list core $x]
}
foreach net {sel_raw sel_ptat sel_ctat test_mode test_mode_n} {
    dict lappend ends $net [list logic [lindex [logic_pin $net] 0]]
}

set i 0
foreach net $tracks {
    set y [expr {$ytrack0 + 0.8 * $i}]
    set xs {}
    foreach end [dict get $ends $net] {
        lassign $end kind x
        lappend xs $x
        switch $kind {
            block {
                vwire m3 $x $y [expr {$yblocks + 0.3}] 0.3
                via via3 $x $y
            }
            core {
                rect m4 [expr {$x - 0.15}] $ycore [expr {$x + 0.15}] 47.8
                via via3 $x 47.8
                vwire m3 $x 47.8 $y 0.3
                via via3 $x $y
            }
            logic {
                rect m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] [expr {$ylogic + 0.49}]
                via via2 $x $y
                via via3 $x $y
                rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
            }
        }
    }
    if {$net eq "test_out"} {lappend xs $xleft}
    set x1 [expr {max($xleft, [tcl::mathfunc::min {*}$xs] - 0.2)}]
    rect m4 $x1 [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    if {$net eq "test_out"} {
        macro_pin test_out m4 $xleft [expr {$y - 0.2}] [expr {$xleft + 1.0}] [expr {$y + 0.2}] output
    }
    incr i
}

# ---------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------
# vss and vdd run below the signal tracks from the macro's left edge to
# m5 straps that reach the logic's lower met5 stripes (vss at 23.68 um,
# vdd at 37.28 um in its frame). The core's vss exit joins its track
# directly; its vdd exit crosses the vss track on m3.
set xvss_strap [expr {$xlogic - 2.6}]
set xvdd_strap [expr {$xlogic - 5.8}]
set yvss 49.4
set yvdd 51.6

rect m4 $xleft [expr {$yvss - 0.8}] [expr {$xvss_strap + 0.8}] [expr {$yvss + 0.8}]
rect m4 $xleft [expr {$yvdd - 0.8}] [expr {$xvdd_strap + 0.8}] [expr {$yvdd + 0.8}]
macro_pin vss m4 $xleft [expr {$yvss - 0.8}] [expr {$xleft + 1.0}] [expr {$yvss + 0.8}] inout ground
macro_pin vdd m4 $xleft [expr {$yvdd - 0.8}] [expr {$xleft + 1.0}] [expr {$yvdd + 0.8}] inout power

# core
rect m4 -6.5 $ycore -5.5 [expr {$yvss - 0.8}]
rect m4 -4.5 $ycore -3.5 48.2
via_box via3 -4.5 47.6 -3.5 48.2
rect m3 -4.55 47.6 -3.45 [expr {$yvdd + 0.8}]
via_box via3 -4.5 [expr {$yvdd - 0.6}] -3.5 [expr {$yvdd + 0.6}]

# buffer and mux
foreach {x y} [list [expr {$xbuffer - 5.9}] $yvdd [expr {$xbuffer - 5.2}] $yvss [expr {$xmux - 1.0}] $yvss] {
    vwire m3 $x $y [expr {$yblocks + 0.3}] 0.3
    via via3 $x $y
}

# logic, from its stripes out through its left margin
foreach {x ytrack ystripe} [list $xvss_strap $yvss 24.48 $xvdd_strap $yvdd 38.08] {
    set ystripe [expr {$ylogic + $ystripe}]
    rect m5 [expr {$x - 0.8}] [expr {$ytrack - 0.8}] [expr {$x + 0.8}] [expr {$ystripe + 0.8}]
    rect m5 [expr {$x - 0.8}] [expr {$ystripe - 0.8}] [expr {$xlogic + 11.0}] [expr {$ystripe + 0.8}]
    via_box via4 [expr {$x - 0.59}] [expr {$ytrack - 0.59}] [expr {$x + 0.59}] [expr {$ytrack + 0.59}]
}

# =====================================================================
# Core to logic
# =====================================================================
# settle and the thermometer lines go straight up. The logic's pins
# stand on met2 tracks, up to 0.23 um off the core's lines, so each
# line steps across on m3 where it changes layer, on a patch big enough
# for m3's minimum area.
set rises [list settle 142.39]
for {set k 0} {$k < 31} {incr k} {
    lappend rises therm\[$k\] [expr {144.19 + 1.4 * $k}]
}
foreach {name xcore} $rises {
    set xpin [lindex [logic_pin $name] 0]
    rect m4 [expr {$xcore - 0.15}] $ycore [expr {$xcore + 0.15}] 47.8
    via via3 $xcore 47.8
    rect m3 [expr {min($xcore, $xpin) - 0.21}] 47.5 [expr {max($xcore, $xpin) + 0.21}] 48.1
    via via2 $xpin 47.8
    rect m2 [expr {$xpin - 0.07}] 47.8 [expr {$xpin + 0.07}] [expr {$ylogic + 0.49}]
}

# =====================================================================
# Macro pins on the right edge
# =====================================================================
set yvref -42.3
rect m4 188.3 [expr {$yvref - 0.2}] $xright [expr {$yvref + 0.2}]
macro_pin vref m4 [expr {$xright - 1.0}] [expr {$yvref - 0.2}] $xright [expr {$yvref + 0.2}] output analog

foreach {name net} {rst_n rst_n test_clk test_clk test_data test_data fast_settle fast_settle
                    trim[4] trim4 trim[3] trim3 trim[2] trim2 trim[1] trim1 trim[0] trim0} {
    lassign [logic_pin $name] x y
    macro_pin $net m3 [expr {$xright - 0.8}] [expr {$y - 0.15}] $xright [expr {$y + 0.15}] input
}

# =====================================================================
# Abstract and stream
# =====================================================================
select top cell
lassign [lmap value [box values] {magic::i2u $value}] x1 y1 x2 y2
puts [format "vref_top: %.3f x %.3f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
lef write $build/vref_top.lef -hide

finish vref_top
