* ----------------------------------------------------------------------
* vref_startup.sp    Stateless start-up sensing vref_raw
* ----------------------------------------------------------------------
* An inverter powered from the cascode bias line senses vref_raw. While
* the core is off, vcas sits near vdd and vref_raw near vss, so t is high
* and the injectors pull the mirror's gate line down and lift n1, whose
* copy in the cascode bias then turns the cascodes on. Both are needed,
* because a dead cascode bias blocks every leg however far the gate line
* is pulled. Pulling vcas down directly instead starves this inverter,
* which is supplied from vcas, and the injection stalls half-way.
*
* Once vref_raw is up, t falls, and the pull-up is cut off twice over:
* vcas has dropped by two mirror VSG to below vref_raw plus |VTH|.
* Nothing is stored, so the circuit re-arms after any supply dip, and no
* static current flows.

.subckt vref_startup vdd vss gp vcas n1 vref_raw

* ---------------------------------------------------------------------
* Sense
* ---------------------------------------------------------------------
xpu1   pu   vref_raw vcas vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked and long: off leakage stays well under 1 nA at ff 70 C
xpu2   t    vref_raw pu   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd    t    vref_raw vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds t low once vref_raw passes about 0.5 V

* ---------------------------------------------------------------------
* Injectors
* ---------------------------------------------------------------------
xin1   gp   t    in1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked, L = 1 um: the gate line sees pA when off
xin2   in1  t    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiu1   iu1  t    n1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ follower from vdd into n1, stacked
xiu2   vdd  t    iu1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vref_startup
