# ---------------------------------------------------------------------
# vref_core.tcl    Magic layout of the reference core
# ---------------------------------------------------------------------

set build build/layout
file mkdir $build
drc off
snap internal

# ---------------------------------------------------------------------
# Drawing helpers (all coordinates in um)
# ---------------------------------------------------------------------

proc at {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    at [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# wire of a given width along x or y, ends squared off by half the width
proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# contact or via centred on a point, drawn by the kit's own procedures
proc via {kind x y} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    set h [expr {$size / 2.0}]
    at [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::${kind}_draw
}

proc pin {name layer x y} {
    at [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}

# a port's m3 end at a cell edge, for the core's wiring
proc stub {cell net x y} {
    global stubs
    dict set stubs $cell $net [list $x $y]
}

# one device cell from the kit's generator, centred on its gate
proc device {name type params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
}

proc place {name x y {orient 0}} {
    at $x $y $x $y
    getcell $name $orient child 0 0
}

proc finish {cell} {
    global build
    load $cell -silent
    select top cell
    puts "$cell: [box values]"
    gds write $build/$cell.gds
}

# p-tap guard ring, deep n-well with its n-well ring, p-well inside it
proc isolated_well {ring dnw} {
    at {*}$ring
    sky130::subconn_guard_draw
    at {*}$dnw
    sky130::deep_nwell_draw
    at {*}$dnw
    box grow c -1.03um
    paint pwell
}

# ---------------------------------------------------------------------
# Rows of standing devices joined through channels
# ---------------------------------------------------------------------
# A column is {type w l top bottom tie ?pitch?}: the device is turned
# so that its channel runs up, one diffusion end on top and one below,
# and it takes w + 1 um of the row unless pitch says. Each end
# drops an m1 stub to its net's m2 track in the channel above or below,
# and gates meet on an m2 line through the row. The caller gives every
# channel's tracks, top first, each track one net or several that stand
# apart, and the nets that join on an m3 spine left of the rows; every
# other port rises on its own m3 riser right of the rows. tie puts the
# gate on the top or bottom end, or on both for a dummy, and ^NET takes
# the gate up to NET's track in the channel above. A column of
# type gap only takes up room. A row {tap NET} is a substrate or well
# tap strip on that net, an n tap for vdd unless {tap NET n|p} says.

proc mosunit {type w l} {
    set name vref_dev_[string map {sky130_fd_pr__ ""} $type]_[string map {. p} ${w}_$l]
    if {[lsearch [cellname list allcells] $name] < 0} {
        set viagate [expr {$l >= 2 ? 50 : 100}]
        device $name $type [list w $w l $l guard 0 topc 1 botc 0 viagate $viagate]
    }
    return $name
}

# every device column of a row with its centre and drain x, and the
# row's width; gap columns only take their pitch
proc columns {row} {
    set x 0.0
    set out {}
    foreach col $row {
        lassign $col type w l top bottom tie pitch
        if {$pitch eq ""} {set pitch [expr {$w + 1.0}]}
        set xc [expr {$x + $pitch / 2.0}]
        set x [expr {$x + $pitch}]
        if {$type eq "gap"} continue
        set xd [expr {$xc + ([string match *pfet* $type] ? -0.18 : -0.155)}]
        lappend out [list $type $w $l $top $bottom $tie $xc $xd]
    }
    return [list $out $x]
}

proc rows {cell rows gates ports spines channels} {
    foreach row $rows {
        if {[lindex $row 0] eq "tap"} continue
        foreach col $row {
            lassign $col type w l
            if {$type ne "gap"} {mosunit $type $w $l}
        }
    }
    load $cell -silent

    # columns, their ends in each channel, row heights
    set reach [dict create]
    set half  {}
    set xmax  0.0
    set k 0
    foreach row $rows {
        set x 0.0
        set h 0.3
        if {[lindex $row 0] ne "tap"} {
            lassign [columns $row] cols x
            foreach col $cols {
                lassign $col type w l top bottom tie xc xd
                set h [expr {max($h, $l / 2.0 + 0.29)}]
                if {$top ne ""} {dict lappend reach $k,$top $xd}
                if {$bottom ne ""} {dict lappend reach [expr {$k + 1}],$bottom $xd}
                if {$tie eq ""} {
                    dict lappend reach gate$k [expr {$xc + $w / 2.0 + 0.13}]
                } elseif {[string index $tie 0] eq "^"} {
                    dict lappend reach $k,[string range $tie 1 end] [expr {$xc + $w / 2.0 + 0.13}]
                }
            }
        }
        set xmax [expr {max($xmax, $x)}]
        lappend half $h
        incr k
    }

    # spines left of the rows in the order given, risers right of them
    set xspine [dict create]
    set i 0
    foreach net $spines {
        dict set xspine $net [expr {-1.0 - 0.7 * $i}]
        incr i
    }
    set xriser [dict create]
    set i 0
    foreach port $ports {
        if {![dict exists $xspine $port]} {
            dict set xriser $port [expr {$xmax + 1.0 + 0.7 * $i}]
            incr i
        }
    }

    # span of every track: from the spine or to the port's riser
    set span [dict create]
    dict for {key xs} $reach {
        set net [expr {[string match gate* $key] ? [lindex $gates [string range $key 4 end]] : [lindex [split $key ,] 1]}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {[dict exists $xspine $net]} {set x1 [dict get $xspine $net]}
        if {[dict exists $xriser $net]} {set x2 [dict get $xriser $net]}
        dict set span $key [list $x1 $x2]
    }

    # each channel's tracks as given, top first; nets that share a track
    # stand 0.6 um apart, and every stub must find its track
    set rowof [dict create]
    set count {}
    set k 0
    foreach channel $channels {
        set t 0
        foreach track $channel {
            set spans {}
            foreach net $track {
                dict set rowof $k,$net $t
                lappend spans [list $net {*}[dict get $span $k,$net]]
            }
            set end -1e9
            foreach item [lsort -real -index 1 $spans] {
                lassign $item net x1 x2
                if {$x1 < $end + 0.6} {error "$cell: $net meets another net on track $t of channel $k"}
                set end $x2
            }
            incr t
        }
        lappend count $t
        incr k
    }
    if {$k != [llength $rows] + 1} {error "$cell: [llength $rows] rows need [expr {[llength $rows] + 1}] channels"}
    dict for {key xs} $reach {
        if {![string match gate* $key] && ![dict exists $rowof $key]} {error "$cell: no track for $key"}
    }

    # vertical positions
    set y 0.0
    set tracks [dict create]
    set centres {}
    for {set k 0} {$k <= [llength $rows]} {incr k} {
        set top $y
        set y [expr {$y - 0.8 - 0.6 * max([lindex $count $k], 1)}]
        dict for {key t} $rowof {
            if {[lindex [split $key ,] 0] == $k} {dict set tracks $key [expr {$top - 0.7 - 0.6 * $t}]}
        }
        if {$k < [llength $rows]} {
            set y [expr {$y - [lindex $half $k]}]
            lappend centres $y
            set y [expr {$y - [lindex $half $k]}]
        }
    }
    set ybottom $y

    # devices, stubs and gates
    set taps {}
    set k 0
    foreach row $rows yc $centres {
        if {[lindex $row 0] eq "tap"} {
            lassign $row - net kind
            if {$kind eq ""} {set kind [expr {$net eq "vdd" ? "n" : "p"}]}
            lappend taps $net $kind $yc
            incr k
            continue
        }
        foreach col [lindex [columns $row] 0] {
            lassign $col type w l top bottom tie xc xd
            place [mosunit $type $w $l] $xc $yc 90
            set xg [expr {$xc + $w / 2.0 + ([string match *pfet* $type] ? 0.14 : 0.12)}]
            set yt [expr {$yc + $l / 2.0 + 0.145}]
            set yb [expr {$yc - $l / 2.0 - 0.145}]
            foreach net [list $top $bottom] yend [list $yt $yb] chan [list $k [expr {$k + 1}]] {
                if {$net eq ""} continue
                set ytrack [dict get $tracks $chan,$net]
                vwire m1 $xd $yend $ytrack 0.23
                via via1 $xd $ytrack
            }
            foreach end {top bottom} yend [list $yt $yb] {
                if {$tie ne $end && $tie ne "all"} continue
                rect m1 $xd [expr {$yend - 0.115}] [expr {$xg + 0.115}] [expr {$yend + 0.115}]
                vwire m1 $xg $yc $yend 0.23
            }
            if {$tie eq ""} {via via1 $xg $yc}
            if {[string index $tie 0] eq "^"} {
                set ytrack [dict get $tracks $k,[string range $tie 1 end]]
                vwire m1 $xg $yc $ytrack 0.23
                via via1 $xg $ytrack
            }
        }
        incr k
    }

    # tracks and gate lines
    set ys [dict create]
    dict for {key xs} $span {
        lassign $xs x1 x2
        if {[string match gate* $key]} {
            set k [string range $key 4 end]
            set net [lindex $gates $k]
            set y [lindex $centres $k]
        } else {
            set net [lindex [split $key ,] 1]
            set y [dict get $tracks $key]
        }
        hwire m2 $y $x1 $x2 0.26
        if {[dict exists $xspine $net]} {
            via via2 $x1 $y
            dict lappend ys $net $y
        }
        if {[dict exists $xriser $net]} {
            via via2 $x2 $y
            dict set ys $net [list $y 0.6]
        }
    }

    # tap strips
    foreach {net kind y} $taps {
        set tap [expr {$kind eq "n" ? {nsc nsd} : {psc psd}}]
        at 0.2 [expr {$y - 0.085}] [expr {$xmax - 0.2}] [expr {$y + 0.085}]
        paint [lindex $tap 0]
        box grow n 0.08um
        box grow s 0.08um
        paint li
        box grow c 0.12um
        paint [lindex $tap 1]
        at 0.4 [expr {$y - 0.085}] [expr {$xmax - 0.4}] [expr {$y + 0.085}]
        sky130::mcon_draw
        for {set x 1.0} {$x < $xmax - 0.5} {set x [expr {$x + 4.0}]} {via via1 $x $y}
        hwire m2 $y [dict get $xspine $net] [expr {$xmax - 0.6}] 0.26
        via via2 [dict get $xspine $net] $y
        dict lappend ys $net $y
    }

    # spines, and every port rises on m3 to the top edge
    foreach net [dict keys $xspine] {dict lappend ys $net 0.6}
    dict for {net yl} $ys {
        set x [expr {[dict exists $xspine $net] ? [dict get $xspine $net] : [dict get $xriser $net]}]
        vwire m3 $x [tcl::mathfunc::min {*}$yl] [tcl::mathfunc::max {*}$yl] 0.3
    }
    foreach port $ports {
        set x [expr {[dict exists $xspine $port] ? [dict get $xspine $port] : [dict get $xriser $port]}]
        pin $port m3 $x 0.6
        stub $cell $port $x 0.6
    }
    return [list $xmax $ybottom $centres $half]
}

# series devices folded up and down between their junctions
proc chain {type w l nodes} {
    set columns {}
    for {set i 0} {$i < [llength $nodes] - 1} {incr i} {
        set pair [lrange $nodes $i [expr {$i + 1}]]
        if {$i % 2} {set pair [lreverse $pair]}
        lappend columns [list $type $w $l {*}$pair ""]
    }
    return $columns
}

# =====================================================================
# vref_ctat
# =====================================================================
# Diode-connected device in its own substrate tap ring. The generator
# puts the drain on the left, the source on the right and the gate
# contact above.

# L sets the slope of VGS against temperature (vref_ctat.sp); source and
# drain contacts stand L/2 + 0.145 um either side of the centre
set lct 3.9
set xct [expr {$lct / 2.0 + 0.145}]
device vref_dev_ctat sky130_fd_pr__nfet_01v8 [list w 0.8 l $lct topc 1 botc 0 viagate 50]

load vref_ctat -silent
place vref_dev_ctat 0 0

# diode
rect m1 [expr {-$xct - 0.115}] 0.245 [expr {-$xct + 0.115}] 0.635
rect m1 [expr {-$xct - 0.115}] 0.405 [expr {-$lct / 4.0 - 0.02}] 0.635

# ring tap to vss
via mcon 0 -1.03
rect m1 -0.3 -1.145 0.3 -0.915

pin vref_raw m1 [expr {-$xct}] 0
pin vptat    m1 $xct 0
pin vss      m1  0 -1.03

# ports rise on m3 to the top edge
foreach {net x y} [list vref_raw [expr {-$xct}] 0 vptat $xct 0 vss 0 -1.03] {
    via via1 $x $y
    via via2 $x $y
    vwire m3 $x $y 1.6 0.3
    stub vref_ctat $net $x 1.6
}

finish vref_ctat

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

# =====================================================================
# vref_lpf
# =====================================================================
# The stack, its replica and the settle switch share one p-well in deep
# n-well, both on vref_raw. The four capacitors stand in two columns
# whose top plates face each other across a gap; the vref strap runs up
# that gap in m4, and an m2 plane on vss lies under the whole block.

device vref_dev_stack sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 nf 15 guard 0 topc 1 botc 0}
device vref_dev_replica sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 nf 30 guard 0 topc 1 botc 0}
device vref_dev_settle sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 0 topc 1 botc 0}
device vref_dev_hold sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.15 guard 0 topc 1 botc 0}
device vref_dev_filter sky130_fd_pr__cap_mim_m3_1 {w 24 l 24 nx 1 ny 2}
device vref_dev_pcap sky130_fd_pr__nfet_01v8 {w 8 l 8 guard 0 topc 0 botc 1 viagate 50}
device vref_dev_detect sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 1 guard 0 topc 0 botc 1}
device vref_dev_kd sky130_fd_pr__nfet_01v8 {w 0.42 l 1 guard 0 topc 1 botc 0}
device vref_dev_clamp sky130_fd_pr__nfet_01v8 {w 1.68 l 1 guard 0 topc 1 botc 0}

load vref_lpf -silent

# stack row: contact j of an nf-finger device centred on x
proc contact {x nf j} {
    return [expr {$x - $nf * 0.395 + $j * 0.79}]
}
set xstack -4.0
set yrep   -2.2
place vref_dev_stack $xstack 0
set xvref  [contact $xstack 15 15]
set xsw    [expr {$xvref + 1.4}]
place vref_dev_settle $xsw 0
rect m1 [expr {$xsw - 0.145}] 0.215 [expr {$xsw + 0.145}] 0.6

# hold switch: vref_raw bridged from the settle switch, vref back on m2
set xhold [expr {$xsw + 1.2}]
place vref_dev_hold $xhold 0
rect m1 [expr {$xhold - 0.145}] 0.215 [expr {$xhold + 0.145}] 0.6
rect m1 [expr {$xsw + 0.22}] -0.27 [expr {$xhold - 0.22}] -0.04
rect m1 [expr {$xhold - 0.335}] -0.9 [expr {$xhold - 0.105}] -0.3
via via1 [expr {$xhold + 0.22}] -0.155
hwire m2 -0.155 [expr {$xvref + 0.5}] [expr {$xhold + 0.22}] 0.26
hwire m1 0.33 [expr {[contact $xstack 15 0] + 0.165}] [expr {[contact $xstack 15 15] - 0.165}] 0.23
rect m1 $xvref -0.27 [expr {$xsw - 0.22}] -0.04
foreach x [list [contact $xstack 15 0] [expr {$xsw + 0.22}]] {
    rect m1 [expr {$x - 0.115}] -0.9 [expr {$x + 0.115}] -0.3
}
hwire m1 -0.9 [contact $xstack 15 0] 12.8 0.23

# replica row: drains up to the gate line, sources down to vref_raw
place vref_dev_replica 0 $yrep
hwire m1 [expr {$yrep + 0.33}] [contact 0 30 0] [contact 0 30 30] 0.23
for {set j 0} {$j <= 30} {incr j} {
    set x [contact 0 30 $j]
    if {$j % 2 == 0} {
        rect m1 [expr {$x - 0.115}] [expr {$yrep + 0.0}] [expr {$x + 0.115}] [expr {$yrep + 0.3}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$yrep - 0.9}] [expr {$x + 0.115}] [expr {$yrep - 0.3}]
    }
}
hwire m1 [expr {$yrep - 0.9}] [contact 0 30 1] 12.8 0.23
vwire m1 12.8 [expr {$yrep - 0.9}] -0.9 0.3

# pbias joins both gate lines on the left
hwire m1 0.33 -12.6 [contact $xstack 15 0] 0.23
hwire m1 [expr {$yrep + 0.33}] -12.6 [contact 0 30 0] 0.23
vwire m1 -12.6 [expr {$yrep + 0.33}] 0.33 0.3

# p-well and deep n-well on vref_raw
set ring {-13.6 -4.0 14.0 1.3}
set dnw  {-15.6 -6.0 16.0 3.3}
isolated_well $ring $dnw
hwire m1 -2.0 12.8 16.03 0.3
via mcon 14.0 -2.0
via mcon 16.03 -2.0

# vref up to the capacitors' top plates
set xtap [expr {$xvref + 0.5}]
via via1 $xtap -0.155
via via2 $xtap -0.155
via via3 $xtap -0.155
rect m3 [expr {$xtap - 0.3}] -0.405 [expr {$xtap + 0.3}] 0.095
set ycap 31.0
hwire m4 -0.155 0 $xtap 0.4
vwire m4 0 -0.155 [expr {$ycap + 12.8}] 1.0
set xcap 14.43
place vref_dev_filter -$xcap $ycap 180
place vref_dev_filter $xcap $ycap
foreach y {-12.8 12.8} {
    rect m4 -2.4 [expr {$ycap + $y - 3}] 2.4 [expr {$ycap + $y + 3}]
    foreach side {-1 1} {
        foreach dy {-9 -3 3 9} {
            via via2 [expr {$side * ($xcap + 11.9)}] [expr {$ycap + $y + $dy}]
        }
    }
}

# vss shield under the capacitors and substrate ring
set outer {-29.5 -8.0 29.5 58.5}
at {*}$outer
sky130::subconn_guard_draw
rect m2 -29.5 5.5 29.5 56.5
foreach x {-29.5 29.5} {
    foreach y {12 31 50} {
        via mcon $x $y
        via via1 $x $y
    }
}

# pbias capacitor in the substrate left of the deep n-well, clear of
# vref; gate across to pbias's riser, diffusions up to the vss plane
set xpcap -24.2
place vref_dev_pcap $xpcap 0
rect m1 [expr {$xpcap - 0.145}] -4.7 [expr {$xpcap + 0.145}] -4.0
via via1 $xpcap -4.55
hwire m2 -4.55 $xpcap -12.6 0.26
via via2 -12.6 -4.55
foreach x [list [expr {$xpcap - 4.145}] [expr {$xpcap + 4.145}]] {
    vwire m1 $x 0 5.75 0.23
    via via1 $x 5.75
}

# vptat clamp. The detector stands in the deep n-well's upper ring, whose
# tap is vref_raw, so that its gate is a short drop from the vref line.
# xkd and xclamp stand in the substrate right of the deep n-well.
set xdet  6.0
set ydet  2.4
set xkd   18.0
set ykd   [expr {$ydet + 0.18}]
set ypair [expr {$ykd - 0.33}]

# The detector's own n-well reaches below the ring, so the ring is
# widened under it instead of leaving that n-well over the p-well.
place vref_dev_detect $xdet $ydet
rect nwell [expr {$xdet - 0.97}] [expr {$ydet - 0.53}] [expr {$xdet + 0.97}] 2.4
hwire m2 -0.155 [expr {$xhold + 0.22}] $xdet 0.26
vwire m2 $xdet -0.155 [expr {$ydet - 0.35}] 0.26
via via1 $xdet [expr {$ydet - 0.35}]
vwire m1 [expr {$xdet - 0.645}] [expr {$ydet + 0.18}] 3.33 0.23
via mcon [expr {$xdet - 0.645}] 3.33

# kd across on m2, xkd's drain on its gate, one gate line for the pair
via via1 [expr {$xdet + 0.645}] $ykd
hwire m2 $ykd [expr {$xdet + 0.645}] $xkd 0.26
via via1 $xkd $ykd
place vref_dev_kd $xkd $ypair
place vref_dev_clamp [expr {$xkd + 2.2}] [expr {$ypair - 0.63}]
rect m1 [expr {$xkd - 0.76}] [expr {$ypair - 0.1}] [expr {$xkd - 0.48}] [expr {$ypair + 0.445}]
hwire m1 $ykd $xkd [expr {$xkd + 2.2}] 0.23

# sources join under the pair and rise to the vss plane
foreach x [list [expr {$xkd + 0.645}] [expr {$xkd + 1.555}]] {
    vwire m1 $x [expr {$ypair - 0.9}] [expr {$ypair - 0.2}] 0.23
}
hwire m1 [expr {$ypair - 0.9}] [expr {$xkd + 0.645}] [expr {$xkd + 1.555}] 0.23
via via1 [expr {$xkd + 1.1}] [expr {$ypair - 0.9}]
vwire m2 [expr {$xkd + 1.1}] [expr {$ypair - 0.9}] 5.75 0.26
set xvptat [expr {$xkd + 2.845}]
set yvptat [expr {$ypair - 0.365}]

pin vref_raw m1 15.0 -2.0
pin pbias    m1 -12.6 -1.0
pin settle   m1 $xsw 0.33
pin hold     m1 $xhold 0.33
pin vref     m1 [expr {$xvref + 0.3}] -0.155
pin vss      m2 20.0 31.0
pin vptat    m1 $xvptat $yvptat

# ports drop on m3 below the outer ring
set yedge -9.0
via mcon -20.0 -8.0
foreach {net x y} [list vref_raw 15.0 -2.0 pbias -12.6 -0.8 settle $xsw 0.45 hold $xhold 0.45 vss -20.0 -8.0 \
                         vptat $xvptat $yvptat] {
    via via1 $x $y
    via via2 $x $y
}
foreach {net x y} [list vref_raw 15.0 -2.0 pbias -12.6 -0.8 settle $xsw 0.45 hold $xhold 0.45 vss -20.0 -8.0 \
                         vptat $xvptat $yvptat vref $xtap -0.155] {
    vwire m3 $x $y $yedge 0.3
    stub vref_lpf $net $x $yedge
}

finish vref_lpf

# =====================================================================
# vref_mirror
# =====================================================================
# Main devices stand in one row and their cascodes in the row below,
# finger by finger, each row mirrored about its centre and closed by
# dummies. The 1/8 um row holds C, B, the slew assist's source S and the
# single legs with leg A in the middle. Legs R, N and H are series pairs
# of 1/8 um units, each upper unit in its own row over its lower one,
# with leg P in the middle of the lower row. m1, m2 and the cascode bias
# copy form one mirrored row.

set lvt sky130_fd_pr__pfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8
set nmos sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
proc leg {type l top bottom {tie ""} {w 1} {pitch ""}} {
    return [list $type $w $l $top $bottom $tie $pitch]
}
set gap {gap 1 0}

# test switches and the slew assist under the cascodes
set switches [dict create \
    -   $gap \
    buf [leg $pmos 1 ybuf lbuf] \
    rep [leg $pmos 1 yrep lrep] \
    bst [leg $pmos 1 bs lboost ^z 0.42 2] \
    fd  [leg $lvt 2 fd vdd top] \
    fm  [leg $lvt 2 z vdd ^fd]]

set main {}
set cascode {}
set switch {}
foreach unit  {D C B C buf C S   C  A  C S C rep C B C D} \
        below {- - - - buf - bst fd fm - - - rep - - - -} {
    set leg [string tolower $unit]
    switch $unit {
        D {
            lappend main [leg $lvt 8 vdd "" all]
            lappend cascode [leg $lvt 2 vdd "" all]
        }
        S {
            lappend main [leg $lvt 8 vdd bs]
            lappend cascode [leg $lvt 2 vdd "" all]
        }
        buf - rep {
            lappend main [leg $lvt 8 vdd x$leg]
            lappend cascode [leg $lvt 2 x$leg y$leg]
        }
        default {
            lappend main [leg $lvt 8 vdd x$leg]
            lappend cascode [leg $lvt 2 x$leg l$leg]
        }
    }
    lappend switch [dict get $switches $below]
}

# A tap row separates the upper and lower rows. Without it, leg P's
# 16 um length would put the far ends of the lower units more than
# 15 um from a tap (LU.3).
set upper {}
set lower {}
set longcas {}
foreach unit {D H R N H H P H H N R H D} {
    set leg [string tolower $unit]
    switch $unit {
        D {
            lappend upper [leg $lvt 8 vdd "" all]
            lappend lower [leg $lvt 8 vdd "" all]
            lappend longcas [leg $lvt 4 vdd "" all]
        }
        P {
            lappend upper [leg $lvt 8 vdd "" all]
            lappend lower [leg $lvt 16 vdd xp]
            lappend longcas [leg $lvt 6 xp lp "" 0.42 2]
        }
        default {
            lappend upper [leg $lvt 8 vdd x${leg}m]
            lappend lower [leg $lvt 8 x${leg}m x$leg]
            lappend longcas [leg $lvt 4 x$leg [dict get {r gp n n1 h h} $leg]]
        }
    }
}
set bias [concat [list [leg $lvt 20 vdd "" all]] [chain $lvt 0.42 20 {vdd k0 k1 vcas}] [list [leg $lvt 20 vdd "" all]]]

set setter {}
foreach unit {D m2 m2 m2 m2 m1 nk m2 m2 m2 m2 D zn} {
    lappend setter [list $nmos {*}[dict get {
        D  {1.5  12 vss  ""  all}
        m2 {1.5  12 x2c  x3  ""}
        m1 {1.5  12 n1   vss ""}
        nk {1.5  12 vcas vss ""}
        zn {0.42 8  z    vss ""}
    } $unit]]
}

# m3 from vss to x3, m4's diodes from x3 to h, m2's cascode
set stacks [list \
    [list $nlvt 0.42 19 vss x3a ""] [list $nmos 0.42 19 x3 x3a ""] \
    {*}[chain $nmos 0.42 15 {x3 x4b x4a h}] \
    [list $nmos 8 1 gp x2c ""]]

# Where two rows face each other across a channel, the upper row's nets
# take the upper tracks, so that stubs from the two rows cannot overlap
# at one x.
set rail  {tap vdd}
set sub   {tap vss}
lassign [rows vref_mirror [list $rail $main $cascode $switch $rail $upper $rail $lower $rail $longcas $rail $bias $rail $sub $setter $sub $stacks $sub] \
    {{} gp vcas test_mode_n {} gp {} gp {} vcas {} vcas {} {} n1 {} h {}} \
    {vdd vss gp vcas n1 la lb lc lp lbuf lrep test_mode_n fd lboost} \
    {gp h n1 vcas vdd vss x2c x3 xh xn xp xr xhm xnm xrm bs z} {
        {}
        {vdd}
        {xc xb {xa xbuf xrep} bs vdd}
        {lc lb la {ybuf yrep} {bs fd} z}
        {lbuf lboost {vdd lrep}}
        {vdd}
        {xrm xnm xhm}
        {xrm xnm xhm vdd}
        {xr xp xn xh}
        {xr xp xn xh vdd}
        {n1 h gp lp}
        {vdd k1}
        {vcas k0}
        {}
        {x2c vss vcas n1 z}
        {x3 vss}
        {vss {x3 x4a} gp}
        {{x3a x4b} h x2c}
        {}
    }] xmax ybottom centres
rect nwell -0.3 [expr {[lindex $centres 0] + 0.6}] [expr {$xmax + 0.3}] [expr {[lindex $centres 12] - 0.5}]

finish vref_mirror

# =====================================================================
# vref_startup
# =====================================================================
# Devices stand in rows by well; a gate that is not the row's own goes
# up to its net's track in the channel above. The sense devices stand
# under their partners at the left of the drive row. In the channel the
# two rows share, nets that only the drive row reaches lie above vss and
# the sense row's nets below it, so that their stubs cannot overlap.
# The count capacitor xdc and the supply check's capacitor xokc stand at
# the end of the sense row, which is already as tall as their lengths.
# The spines run the cell's height side by side, so n1 stands between gp
# and vss and never beside hold: beside it, 8 fF from hold's full swing
# moved n1 by 13 mV at each of the hold's edges.

set plvt sky130_fd_pr__pfet_01v8_lvt
proc dev {type w l top bottom {gate ""}} {
    return [list $type $w $l $top $bottom [expr {$gate eq "" ? "" : "^$gate"}]]
}

set logic [list \
    [dev $pmos 12 4 vdd vdd t] \
    [dev $pmos 0.42 1 vdd ip t]   [dev $pmos 0.42 1 tb ip t] \
    [dev $pmos 0.42 1 vdd jp tb]  [dev $pmos 0.42 1 ti jp tb] \
    [dev $pmos 0.42 4 vdd hp he]  [dev $pmos 0.42 4 hold hp sb] \
    [dev $plvt 0.42 4 vdd sb s]   [dev $plvt 0.42 1 vdd he hdn]]
set pull [concat [chain $plvt 0.42 20 {y yu1 yu2 yu3 yu4 yu5 t}] [list \
    [dev $plvt 0.42 20 vdd q1 tb] [dev $plvt 0.42 20 q q1 tb] \
    [dev $pmos 0.42 20 vdd a tb]]]
set delay [list [dev $pmos 0.42 1 vdd dp0 sb] [dev $plvt 0.42 4 dpr dp0 vref_raw]]
foreach column [chain $plvt 0.42 16 {dpr dp1 dp2 dp3 hc}] {
    lappend delay [lreplace $column 5 5 ^gp]
}
lappend delay [dev $plvt 0.42 8 hl vdd gp] [dev $pmos 0.42 4 hl hdn hd] \
    [dev $plvt 1 8 vdd xs1 gp] [dev $pmos 0.42 1 xs2 xs1 vss] \
    [dev $plvt 0.42 12 xs2 xs3 vref_raw] [dev $plvt 0.42 12 s xs3 vref_raw]
set drive [list \
    [dev $nmos 0.42 1 vss ok2 sb]  [dev $nmos 0.42 1 sb sbl s] \
    [dev $nmos 0.42 1 he hel hdn]   [dev $nmos 0.42 1 vss hold he] \
    [dev $nmos 0.42 1 vss hold sb]  [dev $nmos 0.42 1 hdn vss hd] \
    [dev $nmos 0.42 1 s vss ti] \
    [dev $nmos 0.42 1 hd dn ti]     [dev $nmos 0.42 1 vss dn ti] \
    [list $nlvt 0.42 1 hc hd top] \
    [dev $nmos 0.42 1 ti jn tb]     [dev $nmos 0.42 1 vss jn tb] \
    [dev $nlvt 0.42 1 vss in t]     [dev $nlvt 0.42 1 tb in t] \
    [list $nmos 4 1 q vss top] \
    [dev $nmos 0.42 1 gp ig ti]     [dev $nmos 0.42 2 vss ig q] \
    [dev $nmos 0.42 2 vss ic q]     [dev $nmos 0.42 1 vcas ic ti] \
    [dev $nmos 0.42 4 vdd y vcas]]
set sense [list \
    [dev $nmos 0.42 5 ok2 s]     [dev $nmos 0.42 8 sbl vss] \
    [dev $nmos 0.42 8 hel vss]   [dev $nmos 3 3 t vss] \
    [dev $nmos 4 3 vss vss s]    [dev $nmos 4 5 vss vss hd]]

lassign [rows vref_startup [list $rail $logic $rail $pull $rail $delay $rail $sub $drive $sense $sub] \
    {{} {} {} n1 {} {} {} {} {} n1 {}} {vdd vss gp vcas n1 a vref_raw hold} \
    {vdd gp n1 vss hold t tb ti hd s sb hdn q y he hc} {
        {}
        {vdd t tb ti hold he sb s hdn}
        {{vdd ip jp hp} sb he}
        {{y yu2 yu4} t vdd q tb}
        {{yu1 yu3 yu5 q1 a}}
        {vdd gp s hd hc {dpr dp2 hl} {sb vref_raw} xs2 vss}
        {{dp0 dp1 dp3 xs1} vdd hdn xs3}
        {}
        {{hc vcas} hd hdn vss s sb ti tb t q gp vdd he}
        {{hold dn jn in ig ic} y vss {ok2 sbl hel} hd t s}
        {s vss}
        {}
    }] xmax ybottom centres
rect nwell -0.3 [expr {[lindex $centres 0] + 0.6}] [expr {$xmax + 0.3}] [expr {[lindex $centres 6] - 0.5}]

finish vref_startup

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
