* suwa-vref bias: leg current over temperature and from two initial states
* ----------------------------------------------------------------------
* bias.sp    Loop current: temperature ratio and uniqueness
* ----------------------------------------------------------------------
* Two identical copies of the core start from different states: copy A
* with its mirror gate line at vdd (no current, so the start-up must act)
* and copy B with it at 0.8 V (far above the design current). Both must
* end at the same leg A current.
*
* At 1.2 ms a 0.2 nA step is drawn from copy A's gate line. Leg R is
* one mirror unit like leg A, so the step moves leg R's current by the
* step over one less the current setter's loop gain, and leg A by the
* same amount. relax_us is the time leg A takes for 63.2 % of its move.

* klu: about 40 % faster than the default sparse solver on the extracted
* core, same figures within the tolerances (design notes, note 37)
.option gmin=1e-15 method=gear klu
vsup  vs  0 {vdd}
rsup  vs  vdd 10

* ---------------------------------------------------------------------
* Core from its leaves, with an ammeter in leg A
* ---------------------------------------------------------------------
vila la a 0
xmirror vdd 0 gp vcas n1 la vptat vref_raw pbias lbuf lrep vdd fd a vref_mirror
xptat fd 0 a vptat n1 a a vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref_ptat
xctat vref_raw vptat 0 vref_ctat
xlpf 0 vref_raw vref vdd pbias hold vptat vref_lpf
xstartup vdd 0 gp vcas n1 a vref_raw hold vref_startup
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_core_vref_raw vref_raw 0 10f
cw_core_vptat    vptat    0 10f
cw_core_gp       gp       0 10f
cw_core_vcas     vcas     0 10f
cw_core_n1       n1       0 5f

* copy B
vilb lab ab 0
xmirrorb vdd 0 gpb vcasb n1b lab vptatb vref_rawb pbiasb lbufb lrepb vdd fdb ab vref_mirror
xptatb fdb 0 ab vptatb n1b ab ab vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref_ptat
xctatb vref_rawb vptatb 0 vref_ctat
xlpfb 0 vref_rawb vrefb vdd pbiasb holdb vptatb vref_lpf
xstartupb vdd 0 gpb vcasb n1b ab vref_rawb holdb vref_startup
xloadb 0 vrefb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_coreb_vref_rawb vref_rawb 0 10f
cw_coreb_vptatb    vptatb    0 10f
cw_coreb_gp       gpb      0 10f
cw_coreb_vcas     vcasb    0 10f
cw_coreb_n1       n1b       0 5f

istep gp 0 pwl(0 0 1.2m 0 1.2001m 0.2n)

.ic v(gp)={vdd} v(gpb)=0.8

.control
set num_threads=1

* two transients from different states
tran 0.2u 1.5m 0 1u
meas tran ia_end avg i(vila) from=900u to=1m
meas tran ib_end avg i(vilb) from=900u to=1m
let end_gap_pct = abs(ia_end-ib_end)/ia_end*100
echo "end_gap_pct = $&end_gap_pct"

* current setter's loop gain and relaxation after the step
meas tran ia_pre avg i(vila) from=1.1m to=1.2m
meas tran ia_post avg i(vila) from=1.45m to=1.5m
let ia_move = ia_post-ia_pre
let ia_63 = ia_pre+0.632*ia_move
meas tran t_63 when i(vila)=$&ia_63 cross=1 from=1.2001m
let setter_loop_gain = 1-0.2e-9/ia_move
let relax_us = (t_63-1.2001e-3)*1e6
echo "setter_loop_gain = $&setter_loop_gain"
echo "relax_us = $&relax_us"

* leg A current at the corner, then at 0 C and 70 C
op
let leg_a_na = i(vila)*1e9
echo "leg_a_na = $&leg_a_na"
option temp=0
op
set i_cold = $&i(vila)
option temp=70
op
let ratio_70_0 = i(vila)/$i_cold
echo "ratio_70_0 = $&ratio_70_0"
.endc
.end
