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

finish vref_core

quit -noprompt
