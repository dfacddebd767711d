* ----------------------------------------------------------------------
* vref_ptat.sp    Body-tied PTAT stack with geometric trim fingers
* ----------------------------------------------------------------------
* The upper device (xu0 plus the switched fingers xu1 to xu31) and the
* lower device xl sit in one isolated p-well inside deep n-well, and the
* well is their common gate g, so each body is tied to its gate. Both run
* in weak inversion, so
*   vptat = n_eff UT ln(K),  K = (S_upper / S_lower) (I_lower / I_A),
* with n_eff about 1.1 for nfet_01v8 with its body on its gate. The lower
* device carries leg A, leg B, leg C and leg P (11.5 units), the upper one
* leg A (1 unit).
*
* The body junctions are forward biased by g (0.35 V). With the kit's
* jss and jsws they pass several percent of the channel current at 70 C,
* far more than leg A could feed, so the follower xf drives g and the
* upper device's current stays exactly leg A. The follower is a wide lvt
* device in the stack's own p-well, so its body sits on its source and
* a stands only about 0.36 V above g at slow_cold (0.59 V for the
* substrate nfet_01v8 used before). a then has less to climb across the
* compensation capacitors after injection, and the follower still holds
* g with the supply at 0.9 V, where the stack used to turn off and let
* vptat and vref_raw run to the rail.
*
* Every finger is built of 0.5/2 um units so that all of them fall in
* one model bin. A finger is m copies of the unit with mult equal to m:
* nf on such narrow fingers makes ngspice pick a wide-device bin (Pclm
* goes negative), and mult gives the finger the mismatch of its whole
* area. Code c enables fingers 1 to c; the unit count grows by about
* 12.4 % a code up to code 16 and 12.9 % a code above it, because the
* span above code 16 shrinks with UT at 0 C.
*
* The follower's gate af is a port only so that a bench can break the
* loop through a, the follower and g. The core ties it to a, and ties
* the deep n-well (port well) to a as well. The
* follower's drain fd goes to vdd through the mirror's sense diode, which
* watches the follower's current during start-up.

.subckt vref_ptat fd vss a vptat n1 af well therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30

* ---------------------------------------------------------------------
* Lower device
* ---------------------------------------------------------------------
xl     vptat g vss g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=12 mult=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 12 units: S ratio 7.6 to the upper device at code 16

* ---------------------------------------------------------------------
* Upper device and trim fingers
* ---------------------------------------------------------------------
xu0    a g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=14 mult=14 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ base: 14 unit fingers (0.5/2), code 0
xu1    d1 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 2 units, 16 at code 1
xu2    d2 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 2 units, 18 at code 2
xu3    d3 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 2 units, 20 at code 3
xu4    d4 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 2 units, 22 at code 4
xu5    d5 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 3 units, 25 at code 5
xu6    d6 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 3 units, 28 at code 6
xu7    d7 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 4 units, 32 at code 7
xu8    d8 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 4 units, 36 at code 8
xu9    d9 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 4 units, 40 at code 9
xu10   d10 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=5 mult=5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 5 units, 45 at code 10
xu11   d11 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=6 mult=6 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 6 units, 51 at code 11
xu12   d12 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=6 mult=6 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 6 units, 57 at code 12
xu13   d13 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=7 mult=7 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 7 units, 64 at code 13
xu14   d14 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 8 units, 72 at code 14
xu15   d15 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=9 mult=9 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 9 units, 81 at code 15
xu16   d16 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=10 mult=10 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 10 units, 91 at code 16
xu17   d17 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=12 mult=12 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 12 units, 103 at code 17
xu18   d18 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=13 mult=13 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 13 units, 116 at code 18
xu19   d19 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=15 mult=15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 15 units, 131 at code 19
xu20   d20 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=17 mult=17 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 17 units, 148 at code 20
xu21   d21 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=19 mult=19 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 19 units, 167 at code 21
xu22   d22 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=21 mult=21 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 21 units, 188 at code 22
xu23   d23 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=24 mult=24 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 24 units, 212 at code 23
xu24   d24 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=28 mult=28 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 28 units, 240 at code 24
xu25   d25 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=30 mult=30 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 30 units, 270 at code 25
xu26   d26 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=35 mult=35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 35 units, 305 at code 26
xu27   d27 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=40 mult=40 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 40 units, 345 at code 27
xu28   d28 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=44 mult=44 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 44 units, 389 at code 28
xu29   d29 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=50 mult=50 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 50 units, 439 at code 29
xu30   d30 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=56 mult=56 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 56 units, 495 at code 30
xu31   d31 g vptat g sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 64 units, 559 at code 31

* ---------------------------------------------------------------------
* Finger switches
* ---------------------------------------------------------------------
* Switches sit at the finger drains, where their small VDS does not
* disturb vptat. An off finger's drain settles on vptat.
xs1    a therm0 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ carries nA only; L = 0.5 um for low off leakage
xs2    a therm1 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3    a therm2 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4    a therm3 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5    a therm4 d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6    a therm5 d6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7    a therm6 d7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8    a therm7 d8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9    a therm8 d9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10   a therm9 d10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs11   a therm10 d11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs12   a therm11 d12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs13   a therm12 d13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs14   a therm13 d14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs15   a therm14 d15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs16   a therm15 d16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs17   a therm16 d17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs18   a therm17 d18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs19   a therm18 d19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs20   a therm19 d20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs21   a therm20 d21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs22   a therm21 d22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs23   a therm22 d23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs24   a therm23 d24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs25   a therm24 d25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs26   a therm25 d26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs27   a therm26 d27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs28   a therm27 d28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs29   a therm28 d29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs30   a therm29 d30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs31   a therm30 d31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------
* Gate drive
* ---------------------------------------------------------------------
xf     fd af g g sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ follower in the stack's p-well: W/L = 8 and no body effect keep a - g small; its drain current is sensed in the mirror
xsink  g n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ copy of m1: one unit keeps the follower on

* ---------------------------------------------------------------------
* Loop compensation
* ---------------------------------------------------------------------
* The loop through a, the follower and g has its second pole near 30 kHz,
* which left no phase margin at code 31. The capacitor across the
* follower takes the loop's crossing down to 10 to 20 kHz.
xcomp1 a g sky130_fd_pr__cap_mim_m3_1 w=27 l=27  $ 1.5 pF each: 54 deg or more at codes 0 and 31
xcomp2 a g sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* ---------------------------------------------------------------------
* Well junctions
* ---------------------------------------------------------------------
* The deep n-well goes to the port well, which the core ties to a. On
* vdd its 0.4 pF drove g from the supply, and on vref_raw it coupled g
* into the high-impedance vref_raw and took about 5 deg of the follower
* loop's phase margin (7 to 14 deg extracted). On a, the p-well to deep
* n-well capacitance lies across the follower like the compensation
* capacitors, and the deep n-well's capacitance to the substrate loads
* only a. a stays above g, so the junction is never forward biased. It
* is left to the extracted layout, which carries it as a capacitance
* (about 0.44 pF). The kit's pw2dn diode model conducts nothing forward
* and pulled this node's operating point to a false state, so it is not
* used. Its leakage (13 fA) is neglected.

.ends vref_ptat
