* ----------------------------------------------------------------------
* vref_mirror.sp    Self-biased cascode PMOS mirror and its legs
* ----------------------------------------------------------------------
* The mirror unit is a 1/8 um pfet_01v8_lvt at about 12 nA (tt). A long
* pfet_01v8 has |VTH| of 1.06 to 1.10 V at ss and 0 C, which leaves no
* room for a cascode at 1.6 V, so every mirror device is lvt.
*
* The cascode bias is one long diode from vdd, near strong inversion, so
* its VSG exceeds a weak-inversion cascode's by about 0.26 V and every
* main sits at VSD = 0.26 V instead of one VSG. That leaves room both
* for leg C's cascode and for leg R's cascode, whose VSD is the main's
* VSG less its VSD. pbias sits one replica VGS above vref_raw, so leg P
* has a narrow cascode that takes half of what is left.
*
* Leg P keeps a cascode because, without one, a dead core with gp pulled
* low still feeds pbias and the replica lifts vref_raw, so a start-up
* that senses vref_raw never fires (seen at slow_cold with a 1 ms ramp).
*
* Headroom at slow_cold, code 31, 1.6 V, from an operating point of this
* schematic (vref_raw 0.845 V, pbias 1.227 V, vcas 0.747 V). The margin
* is VSD less the model's VDSsat. R, N and H give the upper of their two
* series devices; the lower one sits at 25 to 30 mV in triode by design.
* Leg P's cascode is the tightest, at 90 mV.
*
*   Leg   Main VSD   VDSsat   Margin   Cascode VSD   VDSsat   Margin
*   R     0.250 V    0.054    0.196    0.302 V       0.044    0.258
*   N     0.253 V    0.054    0.199    0.784 V       0.044    0.740
*   H     0.251 V    0.054    0.197    0.492 V       0.044    0.448
*   A     0.289 V    0.065    0.224    0.306 V       0.046    0.260
*   B     0.298 V    0.065    0.233    1.107 V       0.044    1.063
*   C     0.291 V    0.065    0.226    0.464 V       0.045    0.419
*   P     0.216 V    0.065    0.151    0.157 V       0.067    0.090
*
* Current setter. m1 and m2 (1 : 8, weak inversion) put VX on x3, about
* 70 mV at tt (UT ln 8 and m2's body effect). The triode stack m3 carries legs R and H (four units) from x3 to
* vss, and its gate h sits one diode drop of m4 above x3, because m4
* returns leg H's current into x3. The current follows mu Cox UT^2, as
* in any setter of this kind, but the loop gain no longer does.
*
* Break the loop at gp. A unit current I in legs N and H gives leg R
*   I_R = 8 I exp(-VX / UT),   VX = 4 I / G3(h),
* so that
*   T = dln I_R / dln I = (1 + g a) / (1 + g),   g = VX / UT (about 2.7),
* where a = dln G3 / dln I is how strongly m3's conductance follows the
* current through h. With m4 on vss (the first drawn setter), m3 and m4
* in moderate to strong inversion gave a about 0.5 and a measured T of
* 0.76 to 0.78, so an offset on VX moved the current about 4.5 times as
* much, and the slow mode (tau_gp + tau_h) / (1 - T) was 40 to 90 us.
* With m4 on x3, m3's overdrive is VX plus m4's overdrive plus the gap
* between m4's threshold and that of m3's lvt half (0.27 and 0.38 V at
* tt), of which only m4's part follows the current. a falls to about
* 0.2, the bias bench measures T = 0.30 to 0.36 over the corners, and an
* offset on VX moves the current 1.5 times as much.
*
* Time constants at tt, from the operating point: gp carries about
* 0.8 pF of gate and is driven by leg R's diode (0.15 uS as a series
* pair), about 5 us; h carries about 0.3 pF and is driven by m4 (0.2 uS
* as a stack), about 1.5 us. The slow mode (5 + 1.5) / (1 - 0.31) comes
* to about 9 us; the bias bench measures 10.2 to 10.4 us at the three
* corners (relax_us, schematic), against 25 us.
*
* The lower loop gain lets legs R, N and H shrink from one 2.5/20 um
* device each to mirror units, two in parallel twice in series: a
* quarter of the gate area on gp, the same unit as every other leg, and
* a supply current from 197 to 274 nA over 30 mismatch samples at tt
* (schematic). m3's lvt half sets the current's rise from 0 to 70 C to
* 1.07 to 1.10 (bias_ratio), where an all-nfet_01v8 m3 gave 1.17 to 1.20.

.subckt vref_mirror vdd vss gp vcas n1 la lb lc lp lbuf lrep test_mode_n fd lboost

* ---------------------------------------------------------------------
* Setter legs
* ---------------------------------------------------------------------
xpr1   xrm   gp    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leg R: two mirror units in parallel, twice in series, so that it keeps a unit's current with four times its area
xpr2   xr    gp    xrm   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr    gp    vcas  xr    vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode at 4x W/L, small VSG
xpn1   xnm   gp    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leg N into m1, as leg R
xpn2   xn    gp    xnm   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn    n1    vcas  xn    vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph1   xhm   gp    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leg H into m4: three such units
xph2   xh    gp    xhm   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch    h     vcas  xh    vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------
* Output legs
* ---------------------------------------------------------------------
xpa    xa    gp    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leg A: one unit into the upper stack device
xca    la    vcas  xa    vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb    xb    gp    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leg B: two units into vptat
xcb    lb    vcas  xb    vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc    xc    gp    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leg C: eight units, charges the filter at power-up
xcc    lc    vcas  xc    vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp    xp    gp    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leg P: half a unit
xcp    lp    vcas  xp    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak cascode: splits the 0.37 V below pbias between itself and xpp

* ---------------------------------------------------------------------
* Test legs, switched at the drain
* ---------------------------------------------------------------------
* Each test leg is switched after its cascode so that the gate lines
* never see the load step at test entry.
xpbuf  xbuf  gp    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ buffer bias unit
xcbuf  ybuf  vcas  xbuf  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbuf  lbuf  test_mode_n ybuf  vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L = 1 um keeps the off leakage low
xprep  xrep  gp    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ctat replica unit
xcrep  yrep  vcas  xrep  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrep  lrep  test_mode_n yrep  vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------
xpk0   k0    vcas  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one 0.42/60 um diode in three pieces, near strong inversion
xpk1   k1    vcas  k0    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk2   vcas  vcas  k1    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnk    vcas  n1    vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ copy of m1, one unit

* ---------------------------------------------------------------------
* Current setter
* ---------------------------------------------------------------------
xm1    n1    n1    vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ weak inversion at one unit, 18 um^2 for matching
xm2c   gp    h     x2c   vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cascode: without it the line sensitivity is 1.3 %/V
xm2    x2c   n1    x3    vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 nf=1 m=8 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 8x m1: VX about 70 mV

xm3a   x3    h     x3a   vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ triode, carries legs R and H and sets the current
xm3b   x3a   h     vss   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=19 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt half: its lower threshold lifts the fixed part of the overdrive, so the current rises less with temperature
xm4a   h     h     x4a   vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ diode stack, 45 um, on x3: m3's gate sits VX above the diodes' VGS
xm4b   x4a   h     x4b   vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4c   x4b   h     x3    vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------
* Follower slew assist
* ---------------------------------------------------------------------
* The stack's follower carries a fixed sink current. When the loop
* current rises faster than leg A can charge the follower gate a across
* the compensation capacitors, the follower starves and vptat overshoots.
* The follower's drain current is mirrored against about half its bias,
* and a starved follower switches two mirror units into a.
xfd    fd    fd    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ the follower's drain
xfm    z     fd    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xzn    z     n1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about half the follower's bias
xbsu   bs    gp    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two mirror units: the assist doubles or triples leg A's slew but cannot hold a against the stack
xbst   lboost z     bs    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vref_mirror
