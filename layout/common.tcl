# ---------------------------------------------------------------------
# common.tcl    Procedures that the layout scripts share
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
