* ----------------------------------------------------------------------
* vref_startup.sp    Stateless start-up for the self-biased mirror
* ----------------------------------------------------------------------
* A copy of one mirror leg pulls s high against a weak fixed pull-down.
* While the copy carries less than the pull-down, s stays low and the two
* injectors drive n1 and h, which turns on m2 and so the mirror. Nothing
* is stored, so the circuit re-arms after any supply dip. Once the core
* runs, s sits at vdd and only the pull-down's leakage flows.

.subckt vref_startup vdd vss gp vcas n1 h

* ---------------------------------------------------------------------
* Sense
* ---------------------------------------------------------------------
xsc    sc  gp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror unit copy
xscc   s   vcas sc  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode: stacked, so its off leakage stays below the pull-down's
xsr    s   vss  vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ fixed pull-down: off-state leakage only

* ---------------------------------------------------------------------
* Injectors
* ---------------------------------------------------------------------
* Stacked, L = 1 um: a minimum-length pfet_01v8 leaks nanoamperes at
* ff and 70 C.
xin1   in1 s   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin2   n1  s   in1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xih1   ih1 s   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xih2   h   s   ih1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_s   s   vss 2f
.ends vref_startup
