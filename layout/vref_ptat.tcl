# ---------------------------------------------------------------------
# vref_ptat.tcl    Magic layout of the PTAT stack and its trim switches
# ---------------------------------------------------------------------
# Sourced by vref_core.tcl, which draws every leaf before the core.

source [file join [file dirname [info script]] common.tcl]

# =====================================================================
# vref_ptat
# =====================================================================
# Every stack finger is a 0.5/2 um unit. The units stand in columns of
# 16 rows; each column holds at most two fingers' segments, the upper
# one leaving through the top channel and the lower one through the
# bottom channel, with dummies between. Column c and column C-1-c are
# point mirrors, so every finger's centroid is the array's centre, and a
# finger of odd count leaves one dummy in its mirror segment. A dummy
# column closes each end. Each finger's column strips reach its own m3
# track in each channel, and a vertical m2 bus line per finger joins its
# two tracks and drops to the finger's switch below.

set units {vss 12 a 14 d1 2 d2 2 d3 2 d4 2 d5 3 d6 3 d7 4 d8 4 d9 4 d10 5
           d11 6 d12 6 d13 7 d14 8 d15 9 d16 10 d17 12 d18 13 d19 15 d20 17
           d21 19 d22 21 d23 24 d24 28 d25 30 d26 35 d27 40 d28 44 d29 50
           d30 56 d31 64}
set rows  16
set px    2.9
set py    1.36

# half-array columns from the centre out, {top-net count bottom-net
# count}: lower and base device together in the centre column, then
# fingers paired largest first so that each column is filled, with the
# full columns of the large fingers between
set half {
    {vss 6 a 7}    {d31 16 {} 0}  {d26 16 {} 0}  {d25 15 d1 1}
    {d27 16 {} 0}  {d24 14 d5 2}  {d28 16 {} 0}  {d23 12 d13 4}
    {d29 16 {} 0}  {d30 12 d14 4} {d30 16 {} 0}  {d22 11 d15 5}
    {d31 16 {} 0}  {d21 10 d17 6} {d20 9 d18 7}  {d29 9 d28 6}
    {d19 8 d16 5}  {d27 4 d10 3}  {d11 3 d12 3}  {d6 2 d7 2}
    {d8 2 d9 2}    {d26 2 d2 1}   {d3 1 d4 1}
}

# slot nets of every column, bottom row first; "" is a dummy
set ncol  [expr {2 * [llength $half] + 2}]
set dummy [lrepeat $rows {}]
set slots [lrepeat $ncol $dummy]
set placed [dict create]
foreach {net n} $units {dict set placed $net 0}
set c [llength $half]
foreach column $half {
    lassign $column top a bottom b
    set left $dummy
    set right $dummy
    for {set r 0} {$r < $a} {incr r} {lset left [expr {$rows - 1 - $r}] $top}
    for {set r 0} {$r < $b} {incr r} {lset left $r $bottom}
    foreach {net count} [list $top $a $bottom $b] {
        if {$net ne ""} {dict incr placed $net $count}
    }
    # point mirror, short by the odd unit
    foreach {net count edge} [list $top $a bottom $bottom $b top] {
        if {$net eq ""} continue
        set want [expr {[dict get $units $net] - [dict get $placed $net]}]
        set count [expr {min($count, $want)}]
        dict incr placed $net $count
        for {set r 0} {$r < $count} {incr r} {
            lset right [expr {$edge eq "bottom" ? $r : $rows - 1 - $r}] $net
        }
    }
    lset slots $c $left
    lset slots [expr {$ncol - 1 - $c}] $right
    incr c -1
}
foreach {net n} $units {
    if {[dict get $placed $net] != $n} {error "ptat: $net has [dict get $placed $net] units of $n"}
}

device vref_dev_unit sky130_fd_pr__nfet_01v8 {w 0.5 l 2 guard 0 topc 1 botc 0 viagate 50}
device vref_dev_switch sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 guard 0 topc 1 botc 0}
device vref_dev_follow sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.5 guard 0 topc 1 botc 0 viagate 50}
device vref_dev_sink sky130_fd_pr__nfet_01v8 {w 1 l 4 guard 0 topc 1 botc 0 viagate 50}
device vref_dev_comp sky130_fd_pr__cap_mim_m3_1 {w 27 l 27}

load vref_ptat -silent

# outline of the array, its p-well ring, deep n-well and channels; the
# ring leaves room for the follower left of the array
set xlast  [expr {($ncol - 1) * $px}]
set ylast  [expr {($rows - 1) * $py}]
set ring   [list -5.0 -1.4 [expr {$xlast + 2.6}] [expr {$ylast + 1.3}]]
set dnw    [list -7.0 -3.4 [expr {$xlast + 4.6}] [expr {$ylast + 3.3}]]
set xg     -1.9
set xvp    [expr {$xlast + 1.9}]
set pitch  0.65
set ytop   [expr {[lindex $dnw 3] + 2.5}]
set ybot   [expr {[lindex $dnw 1] - 2.5}]
set xbus   [expr {[lindex $dnw 2] + 1.5}]
set nets   {a}
for {set k 1} {$k <= 31} {incr k} {lappend nets d$k}
lappend nets vss
proc bus {net} {
    global nets xbus
    return [expr {$xbus + 1.4 * [lsearch $nets $net]}]
}
proc track {net side} {
    global nets ytop ybot pitch
    set i [lsearch $nets $net]
    return [expr {$side eq "top" ? $ytop + $i * $pitch : $ybot - $i * $pitch}]
}
set yband  [expr {$ybot - 32 * $pitch - 1.6}]
set yrail  [expr {$yband - 2.0}]
set yedge  [expr {$yrail - 1.5}]

# units, gate and vptat row lines
for {set c 0} {$c < $ncol} {incr c} {
    set x [expr {$c * $px}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $py}]
        place vref_dev_unit $x $y
        via via1 $x [expr {$y + 0.37}]
        if {[lindex $slots $c $r] eq ""} {
            foreach side {-1.145 1.145} {
                rect m1 [expr {$x + $side - 0.115}] [expr {$y + 0.095}] [expr {$x + $side + 0.115}] [expr {$y + 0.5}]
                via via1 [expr {$x + $side}] [expr {$y + 0.37}]
            }
        } else {
            via via1 [expr {$x + 1.145}] [expr {$y - 0.155}]
        }
    }
}
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $py}]
    hwire m2 [expr {$y - 0.155}] 0.9 $xvp 0.26
    via via1 $xvp [expr {$y - 0.155}]
    hwire m2 [expr {$y + 0.37}] $xg [expr {$xlast + 1.4}] 0.26
    via via1 $xg [expr {$y + 0.37}]
}
vwire m1 $xvp -0.155 [expr {$ylast - 0.155}] 0.3

# p-well ring on g, deep n-well ring on well
isolated_well $ring $dnw
via mcon $xg [lindex $ring 1]
set ywell [expr {$ylast / 2.0}]
set xwell [expr {[lindex $dnw 0] - 0.03}]
via mcon $xwell $ywell
rect m1 [expr {$xwell - 0.25}] [expr {$ywell - 0.25}] [expr {$xwell + 0.25}] [expr {$ywell + 0.25}]

# column strips out to the channels
set exits [dict create]
for {set c 0} {$c < $ncol} {incr c} {
    set x [expr {$c * $px - 1.145}]
    set column [lindex $slots $c]
    set r 0
    while {$r < $rows} {
        set net [lindex $column $r]
        set first $r
        while {$r < $rows && [lindex $column $r] eq $net} {incr r}
        if {$net eq ""} continue
        set last [expr {$r - 1}]
        set y1 [expr {$first * $py - 0.405}]
        set y2 [expr {$last * $py + 0.095}]
        if {$last == $rows - 1} {
            set side top
            set yexit [expr {[lindex $dnw 3] + 0.8}]
        } elseif {$first == 0} {
            set side bottom
            set yexit [expr {[lindex $dnw 1] - 0.8}]
        } else {
            error "ptat: column $c has a segment of $net in its middle"
        }
        rect m1 [expr {$x - 0.115}] [expr {min($y1, $yexit)}] [expr {$x + 0.115}] [expr {max($y2, $yexit)}]
        via via1 $x $yexit
        vwire m2 $x $yexit [track $net $side] 0.26
        via via2 $x [track $net $side]
        dict lappend exits $net,$side $x
    }
}

# compensation capacitors over the array, point mirrors of each other;
# bottom plates drop to the g lines, top plates rise to a's top track
set xmid [expr {$xlast / 2.0}]
set ymid [expr {$ylast / 2.0 + 0.1}]
foreach {xcap orient sign} [list [expr {$xmid - 16}] 0 1 [expr {$xmid + 16}] 180 -1] {
    place vref_dev_comp $xcap $ymid $orient
    for {set r 0} {$r < $rows} {incr r} {
        via via2 [expr {$xcap + $sign * 14.1}] [expr {$r * $py + 0.37}]
    }
    vwire m4 $xcap [expr {$ymid + 13}] [track a top] 1.0
    via via3 $xcap [track a top]
    dict lappend exits a,top $xcap
}

# channel tracks and bus lines
foreach net $nets {
    set ylow [track $net bottom]
    foreach side {top bottom} {
        if {![dict exists $exits $net,$side]} continue
        set xs [dict get $exits $net,$side]
        hwire m3 [track $net $side] [tcl::mathfunc::min {*}$xs] [bus $net] 0.3
        via via2 [bus $net] [track $net $side]
    }
    if {$net eq "a"} {
        set ylow [expr {$yband - 0.9}]
    } elseif {$net eq "vss"} {
        set ylow $yrail
    } else {
        set ylow [expr {$yband - 0.155}]
    }
    vwire m2 [bus $net] [track $net top] $ylow 0.2
}

# finger switches in one row under the bus; each gate leaves on m3
for {set k 1} {$k <= 31} {incr k} {
    set x [expr {[bus d$k] + 0.395}]
    place vref_dev_switch $x $yband
    via via1 [bus d$k] [expr {$yband - 0.155}]
    rect m1 [expr {$x + 0.28}] [expr {$yband - 0.9}] [expr {$x + 0.51}] [expr {$yband - 0.3}]
    via via1 $x [expr {$yband + 0.33}]
    via via2 $x [expr {$yband + 0.33}]
    vwire m3 $x [expr {$yband + 0.33}] $yedge 0.3
    pin therm[expr {$k - 1}] m3 $x $yedge
    stub vref_ptat therm[expr {$k - 1}] $x $yedge
}
hwire m1 [expr {$yband - 0.9}] [expr {[bus a] - 0.2}] [expr {[bus d31] + 1.0}] 0.23
via via1 [bus a] [expr {$yband - 0.9}]

# follower in the p-well, its source on the g strap at a gate line's
# via; sink in the substrate under the strap
set xfollow -3.6
set yfollow [expr {$py + 0.37}]
place vref_dev_follow $xfollow $yfollow
hwire m1 $yfollow [expr {$xfollow + 0.395}] $xg 0.23
rect m1 [expr {$xfollow - 0.145}] [expr {$yfollow + 2.0}] [expr {$xfollow + 0.145}] [expr {$yfollow + 2.7}]
via via1 [expr {$xfollow - 0.395}] $yfollow
hwire m2 $yfollow [expr {$xfollow - 1.0}] [expr {$xfollow - 0.395}] 0.26
set ydev $yband
place vref_dev_sink [expr {$xg + 2.145}] $ydev
vwire m1 $xg [expr {$ydev - 0.155}] [expr {$ylast + 0.37}] 0.3
vwire m1 [expr {$xg + 4.29}] [expr {$ydev - 0.155}] $yrail 0.23

# substrate tap rail on vss
at [expr {$xg - 3.0}] [expr {$yrail - 0.085}] [expr {[bus vss] + 1.0}] [expr {$yrail + 0.085}]
sky130::subconn_draw
sky130::mcon_draw
via via1 [bus vss] $yrail

# every other port leaves on m3 at the bottom edge
proc drop {net x y {from m1}} {
    global yedge
    if {$from eq "m1"} {via via1 $x $y}
    via via2 $x $y
    vwire m3 $x $y $yedge 0.3
    pin $net m3 $x $yedge
    stub vref_ptat $net $x $yedge
}
drop fd   [expr {$xfollow - 1.0}] $yfollow m2
drop af   $xfollow [expr {$yfollow + 2.55}]
drop n1   [expr {$xg + 2.145}] [expr {$ydev + 0.62}]
drop vss  [bus vss] $yrail m2
drop a    [bus a] [expr {$yband - 0.9}] m2
drop well $xwell $ywell

# vptat crosses the bottom channel on m4
via via1 $xvp -0.155
via via2 $xvp -0.155
via via3 $xvp -0.155
rect m3 [expr {$xvp - 0.3}] -0.405 [expr {$xvp + 0.3}] 0.095
set ydrop [expr {[track vss bottom] - 1.0}]
vwire m4 $xvp -0.155 $ydrop 0.4
via via3 $xvp $ydrop
rect m3 [expr {$xvp - 0.3}] [expr {$ydrop - 0.3}] [expr {$xvp + 0.3}] [expr {$ydrop + 0.3}]
vwire m3 $xvp $ydrop $yedge 0.3
pin vptat m3 $xvp $yedge
stub vref_ptat vptat $xvp $yedge

finish vref_ptat
