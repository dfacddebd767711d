# ---------------------------------------------------------------------
# vref_buffer.tcl    Magic layout of the test-mode buffer
# ---------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# =====================================================================
# vref_buffer
# =====================================================================
# The p-channel rows share one n-well on vdd: the switched-rail mirror
# in two rows with its diodes and tail in the middle of the upper one,
# then the input pair in two rows of 15/20 um units, ABBA over BAAB, so
# that both devices share the array's centre. The load mirror is one
# ABBAABBA row of 3.5/16 um units. Every matched row is closed by
# shorted dummies. The Miller capacitor stands below the rows, clear of
# every supply wire, its bottom plate joined to out on m3 and its top
# plate to stage1's spine on m4.

set plvt sky130_fd_pr__pfet_01v8_lvt
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8
set nmos sky130_fd_pr__nfet_01v8

proc spacer {pitch} {
    return [list gap [expr {$pitch - 1.0}] 0]
}

# switched-rail mirror
set mirror_dummy  [list $plvt 4 8 vdd_sw "" all]
set mirror_source [list $plvt 4 8 vdd_sw out ""]
set mirror_upper [concat [list [spacer 5.5] $mirror_dummy] [lrepeat 6 $mirror_source] \
    [list [list $plvt 4 8 vdd_sw pgate ""] [list $plvt 4 8 vdd_sw tail ""] [list $plvt 4 8 vdd_sw pgate ""]] \
    [lrepeat 6 $mirror_source] [list $mirror_dummy]]
set mirror_lower [concat [list [spacer 13] $mirror_dummy] [lrepeat 12 $mirror_source] \
    [list $mirror_dummy [spacer 2] [list $pmos 4 1 vdd_sw vdd ^test_mode_n]]]

# input pair, A on in and B on out
set pair_unit [dict create \
    A [list $plvt 15 20 tail stage1 ""] \
    B [list $plvt 15 20 tail mirror ^out] \
    D [list $plvt 15 20 vdd "" all]]
set pair_upper {}
set pair_lower {}
foreach upper {D A B B A D} lower {D B A A B D} {
    lappend pair_upper [dict get $pair_unit $upper]
    lappend pair_lower [dict get $pair_unit $lower]
}

# load mirror, A the diode
set load_unit [dict create \
    A [list $nlvt 3.5 16 mirror vss ""] \
    B [list $nlvt 3.5 16 stage1 vss ""] \
    D [list $nlvt 3.5 16 "" vss all]]
set load [list [spacer 25.5]]
foreach unit {D A B B A A B B A D} {
    lappend load [dict get $load_unit $unit]
}

# bias mirror, diode in the middle
set bias_dummy [list $nlvt 2 8 "" vss all]
set bias_unit  [list $nlvt 2 8 pgate bias_return ""]
set bias [concat [list [spacer 31.5] $bias_dummy] [lrepeat 4 $bias_unit] \
    [list [list $nlvt 2 8 ibias bias_return ""]] [lrepeat 4 $bias_unit] [list $bias_dummy]]

# driver in eight 9 um fingers, then the test switches
set driver [concat [list [spacer 8]] [lrepeat 8 [list $nlvt 9 1 out vss ""]]]
set switches [list \
    [list $nmos 0.42 1   vdd_sw      vss ""] \
    [list $nmos 0.42 1   pgate       vss ""] \
    [list $nmos 0.42 1   stage1      vss ""] \
    [list $nmos 1    1   bias_return vss ^test_mode] \
    [list $nmos 0.42 1   ibias       vss ""] \
    [list $nmos 1    0.5 out         vss ""]]

# rows and channels
set rail {tap vdd}
set sub  {tap vss}
lassign [rows vref_buffer \
    [list $rail $mirror_upper $mirror_lower $rail $pair_upper $rail $pair_lower $rail \
          $sub $load $sub $bias $driver $switches $sub] \
    {{} pgate pgate {} in {} in {} {} mirror {} ibias stage1 test_mode_n {}} \
    {vdd vss out in ibias test_mode test_mode_n} \
    {stage1 mirror tail pgate bias_return vdd_sw vss vdd} {
        {}
        {vdd_sw}
        {out pgate tail {vdd_sw test_mode_n}}
        {out vdd}
        {tail vdd out}
        {stage1 mirror}
        {tail vdd out}
        {stage1 mirror}
        {}
        {mirror stage1}
        {vss}
        {ibias pgate}
        {bias_return vss out}
        {vss {vdd_sw out} {pgate ibias} {stage1 test_mode} bias_return}
        {vss}
        {}
    }] xmax ybottom centres half
rect nwell -0.3 [expr {[lindex $centres 0] + 0.6}] [expr {$xmax + 0.3}] [expr {[lindex $centres 7] - 0.5}]

# ---------------------------------------------------------------------
# Miller capacitor
# ---------------------------------------------------------------------
# The stage1 spine (x = -1) and the out riser, the first right of the
# rows, are carried down to the capacitor. Its plates stand over 9 um
# below the lowest vdd_sw wire. capm keeps 1.7 um from the spine's via
# pad, over the 1.34 um that Magic's capm.11 asks.

device vref_dev_miller sky130_fd_pr__cap_mim_m3_1 {w 32 l 32}
load vref_buffer -silent
set xcap  [expr {1.0 + 16.73}]
set ycap  [expr {$ybottom - 2.0 - 16.2}]
set ywire [lindex $centres 12]
place vref_dev_miller $xcap $ycap

# top plate to stage1
set xstage1 -1.0
vwire m3 $xstage1 $ycap $ywire 0.3
rect m3 [expr {$xstage1 - 0.3}] [expr {$ycap - 1.5}] [expr {$xstage1 + 0.3}] [expr {$ycap + 1.5}]
foreach dy {-1.2 -0.6 0 0.6 1.2} {
    via via3 $xstage1 [expr {$ycap + $dy}]
}
rect m4 [expr {$xstage1 - 0.3}] [expr {$ycap - 1.5}] [expr {$xcap - 15.5}] [expr {$ycap + 1.5}]

# bottom plate to out
set xout [expr {$xmax + 1.0}]
vwire m3 $xout $ycap $ywire 0.3
hwire m3 $ycap [expr {$xcap + 16.0}] $xout 2.0

finish vref_buffer
