# ---------------------------------------------------------------------
# vref_ctat.tcl    Magic layout of the CTAT device
# ---------------------------------------------------------------------
# Sourced by vref_core.tcl, which draws every leaf before the core.

source [file join [file dirname [info script]] common.tcl]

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
