# ---------------------------------------------------------------------
# vref_lpf.tcl    Magic layout of the output filter and its hold
# ---------------------------------------------------------------------
# Sourced by vref_core.tcl, which draws every leaf before the core.

source [file join [file dirname [info script]] common.tcl]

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
