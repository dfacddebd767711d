* ----------------------------------------------------------------------
* vref_startup.sp    Stateless start-up sensing the loop current
* ----------------------------------------------------------------------
* Node t enables the injectors. It is pulled down by xsen, a copy of m1
* that carries a fraction of leg N's current, so it is set by current in
* the loop and never by vref_raw, which the filter capacitor can hold up.
* It is pulled up in two ways. The chain xfol, xup1 to xup6 conducts only
* while vcas sits near vdd and n1 near vss, that is while the core is dead,
* whatever the supply does. xkick couples every supply rise into t, which
* catches the cases where the loop creeps at a few percent of its current
* (after a dip, or after a brown-out with vref_raw held up); such a core
* would otherwise take about 1 ms to recover on its own. Once the loop
* runs, xsen holds t at vss, so both pull-ups end in an off device.
*
* While t is high, ti pulls gp and vcas to vss. Node hd is pulled to vss
* at the same time and then charged by a fractional copy of the loop
* current (xdp1 to xdp10). hold stays at vdd until hd comes within an lvt
* threshold of vdd, so on a slow supply ramp, where hd cannot catch up
* with vdd, the hold lasts until the ramp ends.

.subckt vref_startup vdd vss gp vcas n1 hold

* ---------------------------------------------------------------------
* Dead-core pull-up
* ---------------------------------------------------------------------
xfol   y     vcas  vdd   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off once vcas drops; L = 4 um lowers y at fast_hot
xup1   yu1   n1    y     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 120 um in all: 0.37 nA at fast_hot with the core running
xup2   yu2   n1    yu1   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup3   yu3   n1    yu2   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4   yu4   n1    yu3   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup5   yu5   n1    yu4   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup6   t     n1    yu5   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------
* Supply-rise coupling and current sense
* ---------------------------------------------------------------------
xkick  vdd   t     vdd   vdd  sky130_fd_pr__pfet_01v8     w=6    l=4   nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58  $ about 0.2 pF in inversion, 0.85 of t's capacitance
xsen   t     n1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.21 of m1: releases t once the loop carries a few nA

* ---------------------------------------------------------------------
* Enable buffers
* ---------------------------------------------------------------------
xip1   ip    t     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stacked, L = 1 um: off leakage in pA
xip2   tb    t     ip    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin2   tb    t     in    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt: t reaches only about 0.8 V at slow_cold
xin1   in    t     vss   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjp1   jp    tb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjp2   ti    tb    jp    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjn2   ti    tb    jn    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xjn1   jn    tb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------
* Injectors
* ---------------------------------------------------------------------
xig1   gp    ti    ig    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls the mirror gate line to vss
xig2   ig    ti    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xic1   vcas  ti    ic    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ turns the cascodes on; n1 is left to the loop, since xsen reads it
xic2   ic    ti    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------
* Filter hold
* ---------------------------------------------------------------------
xdn2   hd    ti    dn    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ resets the hold while injecting
xdn1   dn    ti    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdpe   dp0   ti    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeps the injection overshoot out of the count
xdp1   dp1   gp    dp0   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 1/48 of a mirror unit: hd rises slower than a 1 ms supply ramp
xdp2   dp2   gp    dp1   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp3   dp3   gp    dp2   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp4   dp4   gp    dp3   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp5   dp5   gp    dp4   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp6   dp6   gp    dp5   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp7   dp7   gp    dp6   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp8   dp8   gp    dp7   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp9   dp9   gp    dp8   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp10  hd    gp    dp9   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc    vss   hd    vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=4   nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ sets the hold to 550 to 700 us after a 10 us ramp (extracted)
xhp1   hp    hd    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt drives hold from a supply as low as 0.7 V; L = 4 um keeps its leakage off the static current
xhp2   hold  hd    hp    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn1   hold  hd    hn1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ release path, off until hd is two thresholds up
xhn2   hn1   hn1   hn2   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn3   hn2   n1    hn3   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=10  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ limited to a copy of the loop current
xhn4   hn3   n1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=10  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vref_startup
