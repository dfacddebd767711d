# ---------------------------------------------------------------------
# vref_startup.tcl    Magic layout of the start-up and its supply check
# ---------------------------------------------------------------------
# Sourced by vref_core.tcl, which draws every leaf before the core.

source [file join [file dirname [info script]] common.tcl]
set pmos sky130_fd_pr__pfet_01v8
set nmos sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set rail {tap vdd}
set sub  {tap vss}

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
    [dev $plvt 1 8 vdd xs1 gp] [dev $plvt 1 8 vdd xs1 gp] [dev $pmos 0.42 1 xs2 xs1 vss] \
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
    [dev $nmos 6 8 vss vss s]    [dev $nmos 4 5 vss vss hd]]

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
