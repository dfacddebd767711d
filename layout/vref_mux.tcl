# ---------------------------------------------------------------------
# vref_mux.tcl    Magic layout of the test mux and CTAT replica
# ---------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
set nmos sky130_fd_pr__nfet_01v8

# =====================================================================
# vref_mux
# =====================================================================
# The pass gates and the pull-down stand in the upper row, right of a
# gap so that they sit next to the port risers; each gate goes up to
# its select line in the channel above. The replica's nine units stand
# in the lower row, folded up and down between their junctions, with a
# dummy at each end. Every dummy's gate, drain and source meet on vss.

proc dev {w l top bottom {gate ""}} {
    global nmos
    return [list $nmos $w $l $top $bottom [expr {$gate eq "" ? "" : "^$gate"}]]
}
set dummy [list $nmos 0.8 2.2 "" vss all]

set pass [list {gap 1 0 "" "" "" 12} \
    [dev 0.42 1 out vss      test_mode_n] \
    [dev 1    1 out vref_raw sel_raw] \
    [dev 1    1 out vptat    sel_ptat] \
    [dev 1    1 out irep     sel_ctat]]
set replica [concat [list $dummy] \
    [chain $nmos 0.8 2.2 {irep rep1 rep2 rep3 rep4 rep5 rep6 rep7 rep8 vss}] \
    [list $dummy]]

set sub {tap vss}
rows vref_mux [list $sub $pass $sub $replica $sub] \
    {{} {} {} irep {}} \
    {vss vref_raw vptat irep sel_raw sel_ptat sel_ctat test_mode_n out} \
    {vss} {
        {}
        {out test_mode_n sel_raw sel_ptat sel_ctat}
        {{vss vref_raw} vptat irep}
        {{rep2 rep4 rep6 rep8} irep}
        {{rep1 rep3 rep5 rep7} vss}
        {}
    }

finish vref_mux
