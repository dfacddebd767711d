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
* While t is high, ti closes two bounded injectors on gp and vcas. Their
* limiters mirror a local bias (xqp1, xqp2 into xqd) that draws current
* only while injecting, so the mirror legs carry a few units during
* injection instead of the tens of units that a switch to vss gave, and
* xsen, eight times the first cut's, ends the injection before the loop
* current reaches its final value. xia lifts a at the same time, so the
* stack's common gate starts above its final value and the follower is
* never left to climb the compensation capacitors from below.
*
* The filter hold closes the switch across the pseudo-resistor while the
* core settles, so that vref follows vref_raw. Three conditions order it.
* While injecting, s and hd are cleared and the hold is open, so vref
* keeps its charge through a brown-out. Once the loop runs, s charges
* through two mirror units only while vdd clears vref_raw by two long lvt
* devices' threshold, the headroom that the cascodes need, and xokc
* delays it by tens of microseconds. s's capacitor is on vss, so s
* starts low on the slowest ramp, and once s passes, sb ends its
* pull-down, so the check latches until the next injection. While s is
* low, sb keeps the count from running and the hold open. Then the hold closes, and hd counts up on a fractional
* copy of the loop current (xdp1 to xdp4) for 70 to 150 us, long enough
* for the core to settle and short enough that the hold has ended before
* a sequencer loads the supply. xdr slows the count while vdd barely
* clears vref_raw, where the hold switch conducts poorly. The count
* reaches hd through the diode xdd, so no p+ junction sits on hd: a
* supply dip cannot drain a finished count, and the hold never closes
* again until the next injection. he, two starved inverters on from hd,
* releases the hold and ends the supply check's pull-down, so nothing is
* drawn once the count is over.

.subckt vref_startup vdd vss gp vcas n1 a vref_raw hold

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
xkick  vdd   t     vdd   vdd  sky130_fd_pr__pfet_01v8     w=12   l=4   nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58  $ about 0.4 pF: also fires on a supply that returns over 10 to 20 us from a dip to 0.3 V
xsen   t     n1    vss   vss  sky130_fd_pr__nfet_01v8     w=3    l=3   nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ eight times m1's W/L: releases t while the loop current is still a fraction of its final value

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
* Bounded injectors
* ---------------------------------------------------------------------
xqp1   q1    tb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ local bias, on only while injecting
xqp2   q     tb    q1    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqd    q     q     vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=1   nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
xig1   gp    ti    ig    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xig2   ig    q     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ limiter: a fraction of the local bias
xic1   vcas  ti    ic    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xic2   ic    q     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xia    a     tb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lifts the follower gate, so g starts above its final value

* ---------------------------------------------------------------------
* Filter hold
* ---------------------------------------------------------------------
xdn2   hd    ti    dn    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ resets the count while injecting
xdn1   dn    ti    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdg    dp0   sb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ no count until the supply check passes; not lvt, its leakage would outrun the count
xdr    dpr   vref_raw dp0 vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xok1: the count crawls while vdd barely clears vref_raw
xdp1   dp1   gp    dpr   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 1/19 of a mirror unit: sets the count
xdp2   dp2   gp    dp1   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp3   dp3   gp    dp2   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp4   hc    gp    dp3   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdd    hc    hc    hd    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hd has no p+ junction, so a dip cannot drain a finished count
xdc    vss   hd    vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=5   nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ sets the count

xhdl   hl    gp    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ under half a unit: hd trips near an nfet threshold
xhdp   hdn   hd    hl    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=4   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhdn   hdn   hd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhep   he    hdn   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ he high once the count has ended
xhen   he    hdn   hel   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhel   hel   n1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hdn moves slowly, so this inverter is starved too

xhp1   hp    he    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=4   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ not lvt: off leakage in pA at fast_hot
xhp2   hold  sb    hp    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=4   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn1   hold  he    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn2   hold  sb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------
* Supply check
* ---------------------------------------------------------------------
* s charges once vdd clears vref_raw by an lvt threshold with loop current
* flowing. Its capacitor delays the hold by tens of microseconds, so that
* vref_raw has recovered from a low supply before vref is tied to it.
* The pass voltage is set where the long lvt pair's current meets xok2's,
* and the latch at full supply by xoks against xok2. The narrow xok2
* carries 0.55 to 0.80 of a unit from ss to ff, so xoks carries two
* units and leaves at least 2.5 times xok2's current to charge s. Where
* the two currents meet, s stops between the rails and never latches.
xoksa  xs1   gp    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ two mirror units charge s
xoksb  xs1   gp    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xokp   xs2   vss   xs1   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ not lvt: s cannot leak up below about 0.7 V
xok1   xs3   vref_raw xs2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two long lvt: on a 5 ms ramp the check passes at 1.56 V at slow_cold and 1.30 V at fast_hot, never in a 1.0 V pause
xok1b  s     vref_raw xs3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xok2   s     n1    ok2   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=5   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about two thirds of a unit: sets the pass voltage against xok1
xok3   ok2   sb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ draws only until the check passes, which then latches
xok4   s     ti    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cleared while injecting
xokc   vss   s     vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=8   nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58  $ to vss, so that s starts low however slowly the supply rises; four times the area for four times the net charging current
xsbp   sb    s     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt: holds the count at zero from a supply of 0.5 V
xsbn   sb    s     sbl   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbl   sbl   n1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ s moves slowly, so both inverters are starved

.ends vref_startup
