# ---------------------------------------------------------------------
# vref_mirror.tcl    Magic layout of the mirror, its cascodes and the current setter
# ---------------------------------------------------------------------
# Sourced by vref_core.tcl, which draws every leaf before the core.

source [file join [file dirname [info script]] common.tcl]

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
