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
* schematic (vref_raw 0.846 V, pbias 1.229 V, h 0.871 V). The margin is
* VSD less the model's VDSsat. Leg P is the tightest, at 88 mV (cascode)
* and 95 mV (main) above 4 UT (94 mV).
*
*   Leg   Main VSD   VDSsat   Margin   Cascode VSD   VDSsat   Margin
*   R     0.261 V    0.057    0.204    0.319 V       0.042    0.277
*   N     0.264 V    0.057    0.207    0.811 V       0.041    0.770
*   H     0.262 V    0.057    0.205    0.467 V       0.042    0.425
*   A     0.261 V    0.066    0.195    0.346 V       0.046    0.300
*   B     0.270 V    0.066    0.204    1.134 V       0.044    1.090
*   C     0.263 V    0.066    0.197    0.491 V       0.045    0.446
*   P     0.189 V    0.066    0.123    0.182 V       0.067    0.115
*
* The loop current is set by m1 to m4, an all-substrate resistor-less
* reference: m1 and m2 in weak inversion make VX = n UT ln 8 across the
* triode stack m3, whose gate rides on the diode stack m4. The current
* follows mu Cox UT^2. With k the current of leg H over leg R and r the
* W/L of m3 over m4, a solution exists only for k r above 1, and near
* that bound the current follows k and r steeply: at k = 2 and r = 0.82
* the supply current spread from 138 to 324 nA over 30 mismatch samples.
* k = 3 and r = 0.77 keep clear of it. Leg R's offset moves every other
* leg against the setter, so it counts most; legs R, N and H share one
* 2.5/20 um device, because a leg R stacked from two halves to gain area
* raised the leg A ratio from 0 to 70 C to 1.26 at slow_cold. The other
* legs keep the small unit so that the gate line stays fast.

.subckt vref_mirror vdd vss gp vcas n1 la lb lc lp lbuf lrep test_mode_n

* ---------------------------------------------------------------------
* Setter legs
* ---------------------------------------------------------------------
xpr    xr    gp    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ leg R, 2.5/20 um: its offset moves every other leg, so it gets the most area the L = 20 um bin allows
xcr    gp    vcas  xr    vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cascode at 4x W/L, small VSG
xpn    xn    gp    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ one unit into m1, drawn as leg R
xcn    n1    vcas  xn    vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph    xh    gp    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 nf=1 m=3 mult=3 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ three units into m4, drawn as leg R: k r = 2.3 keeps clear of the bound at 1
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
xm2    x2c   n1    x3    vss sky130_fd_pr__nfet_01v8 w=1.5 l=12 nf=1 m=8 mult=8 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 8x m1: VX = n UT ln 8, about 70 mV
xm3a   x3    h     x3a   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ triode stack, 198 um in all: sets the current
xm3b   x3a   h     x3b   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3c   x3b   h     x3c   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3d   x3c   h     x3d   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3e   x3d   h     x3e   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3f   x3e   h     x3f   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3g   x3f   h     x3g   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3h   x3g   h     x3h   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3i   x3h   h     x3i   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3j   x3i   h     x3j   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3k   x3j   h     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4a   h     h     x4a   vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ diode stack, 153 um
xm4b   x4a   h     x4b   vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4c   x4b   h     x4c   vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4d   x4c   h     x4d   vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4e   x4d   h     x4e   vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4f   x4e   h     x4f   vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4g   x4f   h     x4g   vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4h   x4g   h     x4h   vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4i   x4h   h     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vref_mirror
