# ---------------------------------------------------------------------
# vref_core.tcl    Magic layout of the reference core
# ---------------------------------------------------------------------
# Draws each leaf from its own script, then places and wires them.

source [file join [file dirname [info script]] common.tcl]
foreach leaf {vref_ctat vref_ptat vref_lpf vref_mirror vref_startup} {
    source [file join [file dirname [info script]] $leaf.tcl]
}

# =====================================================================
# vref_core
# =====================================================================
# The stack lies on top with its ports along its lower edge; the other
# leaves stand in a row below with their ports along their upper edges.
# Nets between leaves run on m4 tracks in the channel between, and every
# port end rises or drops to its track on m3.

# leaf port to core net, where the names differ
set rename {
    vref_mirror {la a lb vptat lc vref_raw lp pbias lboost a}
    vref_ptat   {af a well a}
}
set routed {vdd vss a n1 vptat vref_raw gp vcas pbias hold fd}

load vref_core -silent
set yedge [lindex [dict get $stubs vref_ptat vss] 1]
set ychan [expr {$yedge - 1.0}]
set ylow  [expr {$ychan - 0.8 * [llength $routed] - 0.4}]
set leaves [list \
    vref_ptat    0   0                     0 \
    vref_startup 5.5 [expr {$ylow - 0.6}]  0 \
    vref_mirror  60  [expr {$ylow - 0.6}]  0 \
    vref_ctat    105 [expr {$ylow - 1.6}]  0 \
    vref_lpf     140 [expr {$ylow - 9.0}]  180]

set ends [dict create]
set boxes {}
foreach {leaf x0 y0 orient} $leaves {
    select cell [place $leaf $x0 $y0 $orient]
    lassign [box values] x1 y1 x2 y2
    foreach other $boxes {
        lassign $other name a1 b1 a2 b2
        if {$x1 < $a2 && $a1 < $x2 && $y1 < $b2 && $b1 < $y2} {error "core: $leaf overlaps $name"}
    }
    lappend boxes [list $leaf $x1 $y1 $x2 $y2]
    set sign [expr {$orient == 180 ? -1 : 1}]
    dict for {port at} [dict get $stubs $leaf] {
        lassign $at x y
        set net $port
        if {[dict exists $rename $leaf $port]} {set net [dict get $rename $leaf $port]}
        set x [expr {$x0 + $sign * $x}]
        set y [expr {$y0 + $sign * $y}]
        if {$net in $routed} {
            set track [expr {$ychan - 0.8 * [lsearch $routed $net]}]
            vwire m3 $x $y $track 0.3
            via via3 $x $track
            dict lappend ends $net $x
        } else {
            rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            pin $net m3 $x $y
        }
    }
}
# port ends of different nets must stand apart in the channel
dict for {net xs} $ends {
    dict for {other others} $ends {
        if {$other eq $net} continue
        foreach x $xs {
            foreach x2 $others {
                if {abs($x - $x2) < 0.65} {error "core: $net and $other meet at x = $x"}
            }
        }
    }
}
dict for {net xs} $ends {
    set track [expr {$ychan - 0.8 * [lsearch $routed $net]}]
    hwire m4 $track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.4
    if {$net in {vdd vss vref_raw vptat}} {
        pin $net m4 [tcl::mathfunc::min {*}$xs] $track
    }
}

# ---------------------------------------------------------------------
# Ports out to the edges
# ---------------------------------------------------------------------
# The macro reaches the core at its edges only. The thermometer lines
# rise on m4 from their m3 ends over the free area right of the stack.
# The ports below the channel cross it on m3, and the two that sit on
# channel tracks are tapped there; all of them climb on m4 through the
# gaps in the stack's m4, turning right where its capacitor plates or
# the therm lines stand in the way. vref leaves through the right edge
# below the channel, and the supplies rise along the left edge.
select top cell
lassign [lmap value [box values] {magic::i2u $value}] xleft ybottom xright ytop

proc rise {x y1 y2} {
    rect m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

for {set k 0} {$k < 31} {incr k} {
    set x [expr {144.19 + 1.4 * $k}]
    via via3 $x -31.6
    rise $x -31.6 $ytop
    pin therm$k m4 $x [expr {$ytop - 0.2}]
}

# port, its x, the via to m4, the jog and the x above it; the rightmost
# of the three close ports jogs lowest so that no two lines cross
foreach {net x yvia yjog xup} {
    lbuf        97.8   -30.6 -28.0  99.2
    lrep        98.5   -31.3 -28.8 100.6
    test_mode_n 99.2   -32.0 -29.6 102.0
    settle      136.68 -30.5   2.0 142.39
} {
    vwire m3 $x -42.0 $yvia 0.3
    via via3 $x $yvia
    vwire m4 $x $yvia $yjog 0.3
    hwire m4 $yjog $x $xup 0.3
    rise $xup $yjog $ytop
    pin $net m4 $xup [expr {$ytop - 0.2}]
}

foreach {net x ytrack} {vref_raw 120.0 -36.8 vptat 121.4 -36.0} {
    via via3 $x $ytrack
    vwire m3 $x $ytrack -31.0 0.3
    via via3 $x -31.0
    rise $x -31.0 $ytop
    pin $net m4 $x [expr {$ytop - 0.2}]
}

via via3 137.58 -42.3
rect m4 137.4 -42.5 $xright -42.1
pin vref m4 [expr {$xright - 0.2}] -42.3

# supplies: vss from the left, vdd inside it
hwire m4 -33.6 -6.0 2.4 0.4
rect m4 -6.5 -33.8 -5.5 $ytop
pin vss m4 -6.0 [expr {$ytop - 0.2}]
hwire m4 -32.8 -4.0 4.5 0.4
rect m4 -4.5 -33.0 -3.5 $ytop
pin vdd m4 -4.0 [expr {$ytop - 0.2}]

finish vref_core

quit -noprompt
