* ----------------------------------------------------------------------
* vref_mirror.sp    Self-biased cascode PMOS mirror and its legs
* ----------------------------------------------------------------------
* The mirror unit is a 1/8 um pfet_01v8_lvt at about 12 nA (tt). A long
* pfet_01v8 has |VTH| of 1.06 to 1.10 V at ss and 0 C, which leaves no
* room for a cascode at 1.6 V, so every mirror device is lvt.
* Kit lvt |VTH| at ss, 0 C, L = 8 um is about 0.58 V; the unit runs at
* VSG = 0.59 V (VDSsat about 4 UT = 95 mV). The cascode bias replicates
* one main and one cascode in series, so every main sits near VSD = VSG
* (leg C: 0.56 V, 0.47 V above VDSsat). The leg C cascode keeps only
* 0.19 V (89 mV of margin, short of the 100 mV aimed for) with vref_raw
* at 0.85 V at code 31 and slow_cold, an operating point of this
* schematic at 1.6 V.
*
* The loop current is set by m1 to m4, an all-substrate resistor-less
* reference: m1 and m2 in weak inversion make VX = n UT ln 8 across the
* triode stack m3, whose gate rides on the moderate-inversion diode m4.
* The current then follows mu Cox UT^2, not a threshold. It rises with
* VX to about the third power, so the legs that set VX (R and N) and m4's
* leg H use 2/16 um devices: with 1/8 um units their current mismatch
* (about 11 % sigma) gave an untrimmed VREF sigma of 4.6 %. The other
* legs keep the small unit so that the gate line stays fast enough for
* start-up.

.subckt vref_mirror vdd vss gp vcas n1 la lb lc lp lbuf lrep test_mode_n

* ---------------------------------------------------------------------
* Reference leg R (diode)
* ---------------------------------------------------------------------
xpr    xr   gp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 2/16 um: four times the unit's area, for VX matching
xcr    gp   vcas xr  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ cascode at 4x W/L, small VSG

* ---------------------------------------------------------------------
* Bias legs
* ---------------------------------------------------------------------
xpn    xn   gp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ one unit into m1, large as leg R
xcn    n1   vcas xn  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph    xh   gp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two units into m4
xch    h    vcas xh  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------
* Output legs
* ---------------------------------------------------------------------
xpa    xa   gp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ leg A: one unit into the upper stack device
xca    la   vcas xa  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb    xb   gp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leg B: two units into vptat
xcb    lb   vcas xb  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc    xc   gp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leg C: eight units, charges the filter at power-up
xcc    lc   vcas xc  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp    xp   gp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ leg P: half a unit (about 6.5 nA), as the filter replica was sized for
xcp    lp   vcas xp  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------
* Test legs, switched at the drain
* ---------------------------------------------------------------------
* Each test leg is switched after its cascode so that the gate lines
* never see the load step at test entry.
xpbuf  xbuf gp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ buffer bias unit
xcbuf  ybuf vcas xbuf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbuf  lbuf test_mode_n ybuf vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L = 1 um keeps the off leakage low
xprep  xrep gp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ ctat replica unit
xcrep  yrep vcas xrep vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrep  lrep test_mode_n yrep vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------
xpk1   k1   k1   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ replica of a main
xpk2   vcas vcas k1  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ replica of a cascode
xnk    vcas n1   vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ copy of m1, one unit

* ---------------------------------------------------------------------
* Current setter
* ---------------------------------------------------------------------
xm1    n1   n1   vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ weak inversion at one unit
xm2c   gp   h    x2c vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ cascode: without it the line sensitivity is 1.3 %/V
xm2    x2c  n1   x3  vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 8x m1: VX = n UT ln 8, about 75 mV
xm3a   x3   h    x3a vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode stack, 85 um in all: sets the current
xm3b   x3a  h    x3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3c   x3b  h    x3c vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3d   x3c  h    x3d vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3e   x3d  h    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4a   h    h    x4a vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ diode stack, 70 um: moderate inversion, IC near 2
xm4b   x4a  h    x4b vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4c   x4b  h    x4c vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4d   x4c  h    x4d vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4e   x4d  h    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vref_mirror
