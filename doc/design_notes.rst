==========================
suwa-vref design notes
==========================

Each note records a design failure met while building the first cut at
typical (notes 1 to 11), while closing the corners (notes 12 to 20),
while replacing the current setter and the start-up (notes 21 to 25) and
while closing supply dips, settling and CI time (notes 26 on), with its
cause and its fix. Figures are from schematic simulations with the kit's
models (sky130A, combined library) unless a note says otherwise.

1. Body-tied stack in moderate inversion
========================================

The plan's lower stack device was to run in moderate inversion (IC 1 to 3)
and set the loop current. With its body tied to its gate, that puts the
source junction about 0.45 to 0.55 V into forward bias. The kit's
nfet_01v8 junction model (jss 2.75e-3 A/m^2, jsws 6e-10 A/m, njs 1.29)
makes the body current of a 1 um long device 0.5 % of its channel current
at 27 C and 5 to 7 % at 70 C, and 10 um long devices reached 20 to 48 %
at 70 C. At nanoampere currents a moderate-inversion device is narrow and
long, so its body current approaches its channel current, and the node
that feeds the gate cannot supply it.

Fix: both stack devices run in weak inversion (gate near 0.36 V at tt),
where vptat = n_eff UT ln K still holds. A follower (xf in vref_ptat)
drives the common gate and well, so the body currents never come out of
leg A. The loop current is set by a separate all-substrate current setter
in vref_mirror (note 2).

2. Loops built only from body-tied devices
==========================================

Two first loops used a body-tied diode to drive the stack's gate. With
the diode and the lower device of the same kind at the same gate
voltage, the open-loop gain stayed between 1.3 and 2.0 from 0.1 to 20 nA
a unit, so the current was set by nothing but second-order effects. A
variant with a substrate diode was worse: its loop gain rose from 0.9 to
9.7 with current, and the circuit ran away to 45 uA with the mirror in
triode.

Fix: the current setter m1 to m4 in vref_mirror uses substrate devices
only. m1 and m2 (1 : 8) in weak inversion put VX = n UT ln 8 across the
triode stack m3, whose gate is the moderate-inversion diode stack m4.
The leg current then follows mu Cox UT^2. The leg A current rises by a
factor of 1.19 from 0 to 70 C at tt (bias bench).

3. Line sensitivity of the current setter
=========================================

The first current setter gave 1.34 %/V at the filtered output. m2's
drain sat on the mirror's gate line, which follows vdd, and m2's output
conductance moved VX and so the current.

Fix: the cascode m2c (gate on the m4 diode) holds m2's drain. Line
sensitivity fell to 0.03 %/V at tt.

4. Multi-finger devices in the wrong model bin
==============================================

Fingers written as one instance with nf = 14 of 0.5 um each made ngspice
pick the kit's wide-device bin and stop with "Pclm = -3.1 is not
positive", after which the operating point went on with a broken device.

Fix: a finger is m copies of the 0.5/2 um unit with mult equal to m, so
that every finger falls in the narrow bin and carries the mismatch of its
whole area. Multi-unit mirror legs use the same form.

5. P-well to deep n-well diode model
====================================

Adding the kit's pw2dn diode between the stack's well and vdd moved the
operating point to a false state (gate 0.73 V, follower off), although
the diode alone leaks only 13 fA at 1 V reverse. The model conducts
nothing in forward bias and prints "IKR too small".

Fix: the junction is carried as its capacitance (0.4 pF for an estimated
1200 um^2 well) and its leakage is neglected.

6. Start-up that compared a leg copy with a leakage pull-down
=============================================================

The first start-up compared a mirror copy with an off-state pull-down.
During a 1 ms supply ramp the copy's picoampere current beat the
pull-down, the injector never acted, and the core crept up by itself in
2.4 ms. A second version pulled the cascode bias down directly, which
starved its own sense inverter (supplied from the cascode bias) and
stalled at slow_cold with the injector gate at 0.41 V.

Fix: an inverter supplied from the cascode bias senses vref_raw. While
the core is off it pulls the mirror's gate line down and lifts n1
through a follower, which turns the cascode bias on. Once vref_raw is up,
the inverter's pull-up is cut off by two mirror VSG, so no static current
flows.

7. Fast-settle switch at slow_cold
==================================

Power-up settling took 203 us at slow_cold with a 10 us ramp. The settle
switch sat in the substrate, where its threshold rose with vref_raw, and
it barely conducted above 0.78 V.

Fix: the switch shares the filter's p-well, whose body is vref_raw.
Settling fell to 188 us. Charge injection at release rises by about 14 %
at fast_hot.

8. Start-up settling of the current setter
==========================================

The core current took 110 us at tt to come within 10 % of its final
value, because the current setter's gate node n1 carried 1.4 pF (m2 was
eight 4/4 um devices) and relaxed slowly from the start-up overshoot.

Fix: m1, m2 and their copies are 1/4 um. A first try with 2/2 um devices
doubled the leg current's rise from 0 to 70 C (a factor of 2.2), so the
length stayed at 4 um. Start-up then took 80 us at tt (71 us after the
changes of note 10).

9. Test logic counting on both clock edges
==========================================

In the first system run the key was never accepted. The kit's dfrtp
flip-flops in the synthesised netlist toggled on the falling clock edge as
well as on the rising one, so the bit counter ran twice as fast. With
reltol at 1e-4 the same netlist counts only on rising edges, so the double
count was an artefact of ngspice's step control at the default tolerance.

Fix: the system bench runs at reltol = 1e-4 (3.5 CPU-minutes at tt). The
idd and trim_range benches do not clock the logic and keep the default.

10. Untrimmed spread over mismatch
==================================

The first 30-sample trim run gave an untrimmed VREF from 0.657 to
0.822 V (sigma 35 mV, 4.6 %) against a trim span of about -8.9 % to
+8.2 %, so one sample stayed 6.4 % low after trim. A core-only run showed
where it came from: VGS of the CTAT device varied by 32 mV sigma and
vptat by 4 mV, and the supply current ranged from 17 to 300 nA. The
current setter's VX (75 mV) is set by the ratio of two mirror legs and of
m1 and m2, and the current follows VX to about the third power (one more
unit in m2, +5.9 % in VX, raised the current by 17.5 %).

Attempts, in order:

- m1, m2 and their copies at four times the area (2/8 um): no change in
  the spread, so m1 and m2 were not the cause.
- 32 units in m2 (VX near 130 mV): the VREF range fell from 165 to 97 mV,
  but the supply current rose to 495 nA. A 152 um triode stack to bring
  it back made a second, low-current equilibrium that the start-up takes
  for a running core. Reverted.
- every mirror unit at four times the area (2/16 um): VREF sigma 2.3 %,
  but start-up took 169 us and settling 161 us at tt, from the gate
  line's larger capacitance.

Fix: only the legs that set VX (R and N) and m4's leg H use 2/16 um
devices, which gives the same 2.3 % sigma (0.747 to 0.817 V over 30
samples). The triode stack was shortened to 85 um to raise the unit
current to about 13 nA, which brought start-up back to 71 us at tt. The
supply current is now 218 nA at tt. The CTAT device was widened to
0.8/2.2 um to restore the temperature balance at the higher current, and
leg P was halved so that the filter replica keeps the current it was
sized for.

11. Current readings at the default integration method
======================================================

Leg A's current, read by a 0 V source in transient, settled at 13.3,
16.5 or 17.6 nA for maximum steps of 2, 1 and 0.2 us, while every node
voltage stayed the same to 0.1 mV. The trapezoidal rule left a ringing
component in the source's current that did not average out.

Fix: the benches that read currents in transient (startup, bias, idd) use
method=gear, which gives 13.27 nA at every step size, equal to the
operating point.

12. Follower loop at code 31
============================

The psrr bench, once it read codes 0, 16 and 31, gave 37.7 dB at 126 kHz
at code 31 and fast_hot, with the PTAT well's deep n-well moved from vdd
to vref_raw. The loop bench (broken at the follower gate) showed why: the
loop through node a, the follower and g had a phase margin of -0.2 deg at
fast_hot and -19 deg at slow_cold at code 31, and 15 to 18 deg at code 0.
Its second pole sits near 30 kHz, so the loop's crossing near 130 kHz had
no margin. A larger follower bias made it worse, and 4 pF from a to vss
still left 20 deg.

Fix: two 1.5 pF MIM capacitors from a to g (xcomp1 and xcomp2 in
vref_ptat) take the crossing down to 10 to 22 kHz, with 56 deg or more
at codes 0 and 31 at every corner. The least rejection rose to 80.6 dB,
and the slow_cold move of vref_raw at test entry (0.32 %) fell to
0.001 %, since the loop no longer rings when the test legs switch.

13. Start-up sensing vref_raw after a brown-out
===============================================

The first-cut start-up sensed vref_raw. After a brown-out the filter
capacitor held vref near 0.79 V, the closed settle switch lifted vref_raw,
and the start-up took the dead core for a running one.

Fix: the start-up senses the loop current through xsen, a copy of m1.
The attempts on the way each failed as follows.

- A pull-up gated by vcas alone leaked 1.6 nA at fast_hot, where vcas
  sits at 1.42 V with the core running. It is now gated by n1 as well,
  through six stacked 0.42/20 um lvt devices behind a 4 um follower.
- A pull-up gated by node a never fired on a 10 us ramp at slow_cold,
  because a floated to 0.55 V with the core dead. Dropped.
- After a dip or a brown-out the loop could creep at 1 to 4 % of its
  current, below what any supply-referenced gate could tell from a
  running core at both slow_cold and fast_hot. A capacitor (xkick) now
  couples every supply rise into the enable node.
- xkick first had its gate on vdd, where it sat in accumulation and
  coupled nothing. Its gate is now on t.
- PMOS injectors driven from the first buffer could not pull gp below one
  threshold at low supply on a 1 ms ramp, so the start-up released at
  about 5 % of the current and the core crept for 170 to 400 us. NMOS
  injectors behind a second buffer replaced them.
- nfet_01v8 at 0.42/20 um failed the operating point at ss (singular
  matrix). Such lengths are built from 10 um devices in series.

14. Filter hold after injection
===============================

The start-up closes a switch (xhold in vref_lpf) across the
pseudo-resistor while it injects and for a hold after, so that vref
cannot keep an overshoot of vref_raw.

- A hold timed from the start of injection used its count during the
  overshoot and left vref at 0.80 to 0.90 V. The count now starts when
  injection ends, and a fixed-length hold that then released too early on
  1 ms ramps was replaced by a release threshold that tracks vdd.
- A PMOS hold switch with an active-low gate conducted during the 0 V
  brown-out, because its gate fell with the supply, and drained vref to
  0.3 V. The switch is an nfet_01v8_lvt.
- The hold draws 1.9 nA at tt and 2.8 nA at fast_hot from the start-up's
  supply while hd passes the hold inverter's threshold, and on the
  extracted start-up the hold lasts 550 to 700 us after a 10 us ramp. The
  startup bench therefore keeps the supply up for 1 ms, reads the static
  current from 900 to 1000 us, prints the hold's length as hold_us and
  the current during the hold as hold_na.
- The hold inverter's lvt pull-up leaked 0.38 nA at fast_hot and 0.53 nA
  in one mismatch sample, which with the dead-core chain took that sample
  to 1.31 nA. Its two devices are now 4 um long, and the static current
  is 0.33 nA or less at the three corners (extracted).

15. Start-up time with the enlarged current setter
==================================================

The current setter was enlarged to bring the supply current's spread
over mismatch down (note 16). With it the core takes 166 us at slow_cold
(10 us ramp, extracted leaves) to come within 10 % of its current, against
100 us, and 129 to 175 us to restart after the 0.6 V dip. Injection
leaves the loop current 10 to 90 times too high, and the loop relaxes
slowly from there: n1 and vcas climb back over about 150 us, because the
setter's loop gain near its operating point is close to one. Adding
capacitance to gp, h or n1 made it slower (+31, +16 and +7 us for 0.5 pF).

Attempts, all at slow_cold with a 10 us ramp, schematic unless stated:

- The setter of the first cut (two units in leg H, 85 and 70 um stacks)
  with the larger legs and longer m1 and m2 kept: 108 us, and leg A at
  12.8 nA, so the spread that note 16 removed would come back.
- Legs R, N and H back at 2/16 um with the enlarged setter: 139 us.
- Injectors four and sixteen times longer, so that they pull gp and vcas
  down more slowly: 152 and 154 us.
- With the start-up of the first cut, which lifted n1, the same mirror
  took 124 to 145 us at the three corners.

The rows startup and startup_dip stay open with these figures. The
start-up's review (design review, section 4) proposes clamping vcas to a
level instead of pulling it to vss. With vcas held by a source at its
final level throughout, the core took 163 us against 149 us in the same
case (schematic leaves), so the clamp was not built. Note 18 places the
slow settling on gp.

16. Supply current spread over mismatch
=======================================

Over 30 mismatch samples at tt the supply current ranged from 138 to
324 nA. Running mismatch on one device at a time showed that leg R's
offset carried about 16 of the 19 % current sigma: it shifts every other
leg, so its sensitivity is the sum of theirs. The setter also sat near
its bound k r = 1 (k the leg H to leg R current ratio, r the W/L of m3
over m4), where the current follows k and r steeply.

- A scratch netlist with mult but no m on leg H put k r below 1, and the
  loop settled at 0.55 nA, the second equilibrium of note 10.
- Legs R, N and H each as two 3/12 um halves raised the 0 to 70 C ratio
  to 1.258 at slow_cold. Single 2.5/20 um devices give 1.19.
- m1 and m2 at L = 4 um gave a ratio of 1.29, against 1.19 at 8 um.
- Leg P without a cascode left a false pass: at slow_cold on a 1 ms ramp
  gp was pulled low but vcas sat near vdd, so every cascoded leg was off,
  while leg P still fed pbias and the replica lifted vref_raw to 0.95 V.

Fix: k = 3 (three units in leg H), a 198 um triode stack and a 153 um
diode stack (k r = 2.3), legs R, N and H as single 2.5/20 um devices,
m1, m2 and the copy xnk as 1.5/12 um units, one 0.42/60 um diode for the
cascode bias, and a narrow 0.42/6 um cascode on leg P. The supply
current over 30 samples at tt is 148.5 to 260.0 nA (schematic), and
every mirror and cascode device keeps 100 mV or more at slow_cold,
code 31.

17. Layout
==========

- Magic put the bodies of the nfets inside a deep n-well on the deep
  n-well net until pwell was painted there explicitly.
- Magic's load read stale .mag files from disk into a new drawing. The
  script uses unique cell names and writes GDS only.
- The generator's gate contact metal came within 0.05 um of the m1
  straps, so long devices are drawn with viagate 50.
- The MIM capacitors need 1.2 to 1.34 um to unrelated m3 (capm.11,
  capm.2b), and Magic's latch-up rules want every diffusion within 15 um
  of a tap, so tap rows stand between device rows.
- A filter turned by 180 degrees was offset the wrong way and overlapped
  the stack. The core's script now checks that no two leaves overlap.

18. Drift after the fast_settle release
=======================================

The whole-macro run on the extracted leaves counts 1 error at tt, 2 at
slow_cold and 3 at fast_hot. At every corner vref still moves 0.67 to
0.88 mV between 240 and 295 us, across the fast_settle release at
250 us, against the bench's 0.5 mV. vref_raw also moves 0.14 % at test
entry and 0.12 % at test exit at fast_hot (against 0.1 %), and vref
ends 1.05 mV from its value at 295 us at slow_cold (against 1 mV). The
fast_hot moves were not separated from the drift in this run.

The drift is the current setter's final approach after injection. In
a copy of the startup bench's cold start (slow_cold, 10 us ramp,
schematic leaves) the core current's excess over its final value falls
by a factor of 2.6 to 3 every 50 us from 50 to 250 us, a time constant
of about 47 us, and vref_raw falls 0.70 mV from 240 to 295 us. The
attempts, on the same case, give the time to come within 10 % of the
final current and the fall of vref_raw from 240 to 295 us:

- k = 4 with a 13-piece triode stack, which keeps the current at
  9.65 nA: 160 us and 0.86 mV. At equal current a larger k r gains
  nothing.
- The hold counter (xdp1 to xdp10) moved off gp, to measure the 0.15 pF
  it adds there: 141 us and 0.59 mV.
- Legs R, N and H at 1.5/12 um, a third of their gate area: 128 us and
  0.41 mV, with leg A at 10.69 nA at tt and a 0 to 70 C ratio of 1.18
  at slow_cold. The supply current over 30 mismatch samples at tt then
  spreads from 106.0 to 278.1 nA, against 148.5 to 260.0 nA.

Two probes place the cause. A negative 0.8 pF on gp gives 108 us and
0.19 mV, while vcas held by a source at its final level gives 163 us,
so the slow node is gp and not vcas. The time constant is the gate
capacitance on gp (about 1 pF at zero bias, 55 % of it in legs R, N
and H) over the transconductance of leg R at one unit of current.
Faster settling needs less gate area on gp, which brings back the
spread of note 16, or more current in leg R, which the supply current
budget does not leave. The rows function_typical and function stay in
signoff/pending with the figures above.


19. Trim readings at the corner temperature
===========================================

The trim procedure reads several operating points in one ngspice deck,
with a reset between them to load each point's code. The reset brings
back the header's corner temperature, so every reading after the first
ran at 0 C at slow_cold and at 70 C at fast_hot instead of 27 C. While
the procedure scanned all 32 codes in one deck, the tc bench picked its
code at slow_cold from readings at 0 C and gave 99.2 ppm/C. Since the
successive approximation reads each test code in a deck of its own, the
picked codes came from 27 C readings, and the clean-clone CI run of
commit 576ed56 gives 89.97 ppm/C at slow_cold (code 15); only the normal-mode reading of code 16 still
ran at the corner temperature. The tt figures were never affected,
because tt is 27 C. The deck now sets 27 C after every reset, and the
procedure fails when its log shows an analysis at any other temperature.

20. Input edges of the test logic
=================================

The test logic's inputs arrived through about 1 kOhm with 5 ns edges,
and the routed block's timing in the stock OpenROAD flow reported a
max-transition violation on every input pin, because sky130_fd_sc_hd's
Liberty allows 1.5 ns. Standard cells cannot sharpen an edge before the
first cell that sees it.

Fix: the pins' input transition is 1 ns, stated in the datasheet and set
in the SDC, and the whole-macro run drives its inputs with 1 ns edges.
The flow script prints the routed block's slew, capacitance and fanout
violations (the SDC sets a fanout limit of 10, since the Liberty has
none), and rows hold each at 0. The synthesis for the analog runs keeps
its clock buffer after test_clk.

21. Loop gain of the current setter
===================================

The drawn core relaxed after injection with a time constant of 40 to
90 us, because the current setter's loop gain was 0.76 to 0.78 (design
review, DR20). The probes and attempts below ran on the schematic
leaves with a 0.2 nA step drawn from gp (loop gain T and relaxation
time constant at tt unless stated).

- Triode stack m3 as nfet_01v8_lvt: T = 0.70, but the leg current fell
  from 0 to 70 C (ratio 0.96).
- m2 at 32 units (VX about 118 mV): T = 0.72.
- Probe: m3's gate held by a source at its operating point: T = 0.45,
  11 us. The current's path into m3's conductance through h was the
  cause, as the analysis in vref_mirror.sp gives.
- m4 returned into vptat, so that h carries the PTAT voltage: T = 0.53,
  12.5 us at all corners, but it tied the setter to the stack. At power-up
  vptat ran to the supply before the follower caught up, pulled h and the
  current up with it, and vref_raw sat at 1.8 V for 20 us.
- m4 returned into x3 (adopted): T = 0.31 to 0.43, 9 to 11 us, since m3's
  overdrive then holds VX and a threshold gap that do not follow the
  current.

With legs R, N and H reduced to single 1/8 um units, 30 mismatch samples
at tt spread the supply current from 173 to 313 nA (two above 300 nA).
Four units each, two in parallel twice in series, give 197 to 274 nA and
keep the unit's current. The leg current's rise from 0 to 70 C was then
1.17 to 1.20, at the bias_ratio row's edge; an lvt half in m3 brings it
to 1.07 to 1.10.

22. Bounded injection
=====================

Pulling gp and vcas to vss drove leg A to 13 to 37 times its final
current and VREF 45 to 78 % over its final value (DR21). Attempts,
schematic:

- The injectors gated by t directly, t clamped by a diode so that they
  mirror the pull-up current: on a 1 ms ramp t reached only 0.31 V, the
  injection was too weak and the core crept up 100 us after the ramp.
- The dead-core chain feeding n1 instead of pulling gp: m2's cascode,
  whose gate is h, stays off in a dead core, so nothing pulls gp, and the
  chain drew 490 nA.
- Injectors that mirror a local bias drawn only while injecting
  (adopted). The mirror legs then carry a few units, and xsen, eight
  times the first cut's, ends the injection below the final current.
  The stronger limiter (0.42/1 um) raised the overshoot at fast_hot to
  6.2 %; 0.42/2 um keeps it at 2.2 %.

23. Follower slew during start-up
=================================

With the injection bounded, the rest of VREF's overshoot came from the
stack's follower loop: when the filter has charged and leg C's current
turns into vptat, the common gate g must rise, and the follower's gate a
can climb the 3 pF compensation capacitors only with leg A's current.
vptat ran 22 % high at slow_cold for about 100 us.

- The second compensation capacitor from a to vptat instead of g: the
  loop kept 49 deg or more, but the overshoot at tt rose to 16 %.
- Three times the follower's bias: 27 to 32 deg of phase margin.
- A pull-up on a while injecting (xia), so that g starts high: 2.9 % at
  tt, still 22 % at slow_cold.
- The follower's drain current sensed against about half its bias, with
  a pull-up on a while it starves (adopted). A pull-up of unbounded
  strength held g above its final value at slow_cold for 40 us after the
  filter had charged, because a follower cut off by a high g looks
  starved too; two mirror units switched into a cannot hold a against
  the stack. Without xia the overshoot was 12 to 20 % again, so both
  stay.

The assist feeds net a through its own mirror port, so that the startup
and bias benches read leg A's current alone.

24. Filter hold on slow and paused ramps
========================================

The hold's count ran as soon as injection ended, often at a supply near
0.9 V where the lvt switch could not pull vref up, so a 5 ms ramp left
VREF 7.6 % low 400 us after the ramp (DR22), a ramp pausing at 1.0 V did
the same (SR1), and a supply step re-closed the hold (SR2). Attempts,
schematic:

- The count's current source gated by a pfet whose gate is vref_raw: its
  leakage at zero VSG still ran the count, and the hold opened at 1.0 V.
- hd's capacitor returned to vdd: a supply step no longer re-closed the
  hold, but a reset at a low supply left the capacitor too little charge
  and the hold opened at 1.0 V again.
- A supply check s that clears the count until vdd clears vref_raw by an
  lvt threshold with loop current flowing, delayed by a capacitor, and
  gating the hold (adopted). At fast_hot on a 5 ms ramp the core starts
  without injection, and the check's inverters, built from plain pfets,
  did not work below 0.8 V, so the count ran from power-up; lvt
  pull-ups in those inverters, hd's capacitor back on vss and a plain
  pfet in the hold's pull-up (so that a 0.38 V lag of hd does not turn
  it on) fixed both.

With the paused ramp the core runs at 1.0 V with vptat and vref_raw
about 20 % high (the follower's gate cannot rise above the supply); the
check keeps the hold open until the supply has risen and the delay has
passed, so vref never follows that state.

25. The new start-up on the extracted leaves
============================================

The clean-clone CI run of commit a19e8e8 simulated the redrawn leaves
extracted. Two rows met on the schematic failed there.

- startup_static: 7.4 to 15.5 nA against 1 nA (0.3 to 0.5 nA on the
  schematic). On the extracted start-up at fast_hot the count node hd
  reaches 1.56 V only 900 us after the ramp, and the detector's enable
  hdn, an lvt inverter starved by a copy of n1, stays high until hd is
  within about 0.2 V of vdd. The detector then still draws xoks's mirror
  unit through xok2 while the bench reads the static current. The
  enable should follow the hold's end itself, or the count must end
  earlier; neither was tried.
- function at slow_cold: vref moves 1.60 mV across the fast_settle
  release at 250 us against 0.5 mV. The core settles in 195 us at
  slow_cold (settle and brownout_settle rows), the follower starving after
  injection as the review found (SR8). No attempt yet.


26. Follower starved after injection and at a low supply
========================================================

The stack's follower was a substrate nfet_01v8 that needed a to stand
0.59 V above g at slow_cold. Injection left a only about 0.2 V above g,
so after it the follower was off and leg A alone charged the 3 pF across
it: at slow_cold (10 us ramp, fast_settle held) a climbed from 0.56 to
1.0 V between 35 and 150 us, vptat stayed low and then overshot, and
VREF was within 1 % only after 181 us. The same gap made the stack fail
at a low supply. In a 500 us dip to 0.9 V a sat at the rail, g fell to
0.32 V against 0.415 V, the stack turned off and legs B and C ran vptat
and vref_raw to the supply (DR25).

Attempts, at slow_cold:

- The assist's two mirror units raised to four: no change (143 us).
- The assist removed: 34.6 % overshoot. It stays.
- An lvt follower of 1/1 um in the stack's p-well: 133 us.
- An lvt follower of 4/0.5 um in the stack's p-well (adopted): 117 us,
  and a 500 us dip to 0.9 V moves VREF by 0.0003 % or less at the three
  corners.
- Compensation of 4.2 pF (32 um MIM squares): 54.8 deg of phase margin
  but 161 us.

Fix: xf is an nfet_01v8_lvt of 4/0.5 um inside the stack's own p-well, so
its body sits on its source g and a stands only 0.36 V above g at
slow_cold. Over 10 mismatch samples at slow_cold the settling spreads
from 106 to 130 us.

27. Deep n-well of the stack on vref_raw
========================================

The extracted layout carries about 0.44 pF from the stack's p-well (g)
to its deep n-well, which sat on vref_raw. With that capacitance added
to the schematic the follower loop's phase margin fell from 48.4 to
45.9 deg at slow_cold and from 56.5 to 49.0 deg at fast_hot, close to
the 5 and 14 deg that extraction had cost. vref_raw is a high-impedance
node that feeds vptat through the CTAT device, so g was fed back into
the loop by a second path.

- Deep n-well on pbias: no loss of margin, but pbias now rises slowly at
  power-up (note 28) while g is already at 0.45 V, which would forward
  bias the p-well junction. Dropped.
- Deep n-well on a (adopted): 48.9, 51.6 and 57.3 deg at slow_cold, tt
  and fast_hot with the capacitance added. a stays above g, and the
  capacitance lies across the follower like the compensation.

28. Pseudo-resistor pumped on a dip's return
============================================

With the new follower, a 50 us dip to 0.6 V at tt still left VREF
15.3 % high even with the hold disabled. At 0.6 V the mirror is nearly
off and vptat rises to 0.4 V, and when the supply returns vptat and
vref_raw stay high (1.2 V) for about 10 us while g recovers. pbias
follows vref_raw through the replica and reached 1.49 V, so the
pseudo-resistor's gate stood 0.7 V above vref and the filter copied the
overshoot.

Fix: a MOS capacitor of 0.55 pF on pbias (xpcap), which leg P charges at
about 10 mV/us. During the dip pbias falls with the supply, and on the
return it is still below vref when vref_raw overshoots, so the
pseudo-resistor stays off. With the hold disabled the same dip leaves
0.03 % or less at the three corners. A first capacitor of 1.7 pF kept
pbias below the replica's conduction point for about 300 us after a
power-up, so leg P's current was missing from the CTAT device and the
hold tied vref to a vref_raw 0.6 % low. 0.55 pF brings pbias up within
the hold.

The slow pbias was not enough at the trim ends (design review, RV1). At
code 31 and slow_cold a 50 us dip to 0.6 V drove vptat to 0.8 V and
vref_raw to 1.48 V on the return, 0.63 V above vref. vref_raw is the
p-well of the pseudo-resistor, so the forward-biased well pumped vref
7.1 % high through the channel and the junctions, and it stayed there
(code 0 at tt, 500 us: 3.1 %).

- A pull-down on pbias driven by a detector of vref_raw above vref:
  with a weak mirror pbias was still pumped up by the well's junctions
  (3.9 % left); with an 80 times mirror the fault was gone, but the
  detector's leakage, multiplied, shut the pseudo-resistor off at
  fast_hot (filter pole 1.8 Hz and lower).
- A clamp of vref_raw itself to an lvt threshold above vref: vref_raw
  cannot fall below vptat plus the CTAT device's drop, so 1.9 % was
  left.
- The same detector pulling vptat down through a 1 : 4 mirror
  (adopted): 0.82 % at code 31, slow_cold and 0.05 % at code 0, tt. The
  detector's leakage lowers VREF by 0.8 mV at fast_hot, and its gate on
  vref costs about 1 dB of rejection near 7 MHz.

29. Hold count drained by a dip
===============================

The hold's count node hd was charged by a pfet chain from vdd. In a dip
the chain and the p+ drain on hd conducted back into the falling supply:
hd fell from 1.69 to 0.68 V in a 50 us dip to 0.6 V, and on the return
the hold closed again with vref_raw still overshooting, so VREF rose
28 % at tt. The hold then opened some 100 us later, wherever hd's
recovery put it.

Fix: the count reaches hd through an lvt nfet diode (xdd), so only gates
and n+ drains sit on hd and a finished count survives any dip. The hold
closes again only after an injection, which resets the count. Two
inverters (hdn, he) end the hold and the supply check's pull-down once
hd passes an nfet threshold, so nothing is drawn after the count
(DR28). The count now runs on 1/19 of a mirror unit for 70 to 150 us
after the supply check, and the check's delay is about 20 us, so the
hold ends 90 to 190 us after a 10 us ramp and a supply step after that
reaches vref only through the filter (DR27).

A first version drew the hold gate's pull-ups as 0.42/1 um lvt pfets.
With the count over and its gate at vdd, one of them leaked 1.14 nA at
fast_hot through the closed pull-down. Plain pfet_01v8 of 0.42/4 um
leak picoamperes. The inverter that gives he crowbarred about 9 uA for
a few microseconds while hdn crossed, 470 nA over the 40 us around the
hold's end at fast_hot; it is starved by a copy of n1 like the first
one, which leaves 6 to 29 nA.

Three more faults came from the design review (RV2, RV3):

- After a dip to 0.2 or 0.3 V whose supply returned over 10 to 20 us,
  the loop restarted without injection at fast_hot, a climbed from
  0.25 V for about 100 us, and the hold closed on a vptat 40 % high
  (VREF +5.3 to +8.7 %). xkick at twice its area fires the injection on
  such returns (at four times the injection overshot 5.6 % after a
  brown-out at fast_hot). A pfet in the supply check that copied the
  follower's current, so that the hold waited for the follower, left
  4.2 % and lengthened the settling at slow_cold from 117 to 170 us.
  Dropped.
- s followed vdd through its capacitor, so below about 0.6 V it looked
  passed, the count ran at a supply where sb could not hold it, and on
  a 5 ms ramp at fast_hot the count ended before the hold could close
  (VREF 1.2 % low for 1.4 ms). s's capacitor is now on vss and the count
  runs through xdg, which only sb opens, so the count cannot start
  before the check. A switch between the count's diode and hd instead
  stored the chain's charge and dumped it into hd when it closed.
- With that, the hold closed during a 1 ms pause at 1.0 V at fast_hot,
  where the lvt hold switch barely conducts, and opened with VREF 5 %
  short. On the extracted leaves s also leaked up below 0.6 V, where the
  pull-down enabled by hdn was off, and the count ran out on a 5 ms
  ramp at fast_hot (VREF 6 % low). The check now has a plain pfet with
  its gate on vss (xokp), so nothing reaches s below about 0.7 V, two
  long lvt devices in series on vref_raw and a pull-down of two thirds
  of a unit, so it passes at about 1.35 V at slow_cold but not at the
  1.0 V pause at fast_hot, and its pull-down is enabled by sb, so that
  the check latches once it passes and draws nothing after. xdr slows
  the count while vdd barely clears vref_raw. A smaller delay capacitor
  let the check pass during the ramp to the 1.0 V pause, before
  vref_raw had risen, so xokc stays at 4/3 um. With the later check the
  hold closes at about 155 us at fast_hot on the extracted leaves, and
  the closing kicks vref_raw by 1.2 % for about 20 us, so the settling
  there is about 160 us.

With these changes ramps of 10 and 20 ms with fast_settle low also
settle at fast_hot (0.08 and 0.04 % on the schematic), which the
review had found 3.5 and 1.5 % low.

30. Trapezoidal ringing on vref_raw
===================================

With the hold switch closed, the trapezoidal rule left vref_raw ringing
by about +-10 mV from one time point to the next at 1 us steps, while
vref stayed smooth. The brownout bench takes vref_raw at one time point
as its reference, and a dip probe read VREF 5.5 mV below vref_raw after
the hold had ended. The settle, brownout, dip and supply_step benches
integrate with gear, which gives the same settling times within 1 us
and overshoots within 0.02 % where the trapezoidal run was clean.

31. CPU time of the whole-macro run
===================================

The system bench took 21 to 22 CPU-minutes a corner on the extracted
leaves in the CI run of 8610562 (12.5 minutes here alone), against the
10 minutes that the plan allows, because reltol 1e-4 (note 9) held its
steps near 0.14 us for the whole 1.45 ms. With gear at the default
tolerance the run took 3.2 CPU-minutes at tt on the schematic and 4.6
on the extracted leaves at slow_cold, with every check within 0.01 mV of
the trapezoidal run, but in the CI run of 8bb2be4 the key was not taken
at fast_hot (5 errors): the flip-flops' artefact returned. Gear at
reltol 3e-4 takes the key at every corner, at about 8 CPU-minutes a
corner on the extracted leaves.

32. VREF moving across the fast_settle release
==============================================

In the CI run of 8bb2be4 the whole-macro run counted 2 errors at tt:
VREF moved 0.82 mV between 240 and 295 us, across the fast_settle
release at 250 us, against 0.5 mV (0.78 mV at fast_hot, 0.16 mV at
slow_cold), and 1.06 mV by the end. In the CI run of 123adbb (reltol
3e-4) it counted 1 error at each corner: 1.25 mV across the release at
tt, 0.78 mV at fast_hot, and at slow_cold vref_raw moved 0.17 % at test
entry against 0.1 %. On the extracted leaves the hold's
own edges kick the core. At fast_hot, when the hold closes at about
140 us, n1 jumps 13.5 mV within a microsecond and vref_raw rises 1.2 %;
when it opens (190 us at tt, 200 us at fast_hot) vref_raw falls 0.85 %
and recovers over about 50 us, so the core is still moving at 240 us.
The schematic shows neither kick. Attempts, each on the extracted
leaves with the settle bench at fast_hot and a copy of the system bench
at tt:

- The hold's pull-down starved by a copy of n1, so that the hold opens
  over about 10 us: the same 0.85 % dip at the opening.
- The hold's track in the core moved from beside pbias and fd to
  beside the rails: 1.19 % at the closing, settling 218 us at fast_hot.
- The count chain at a quarter of its gate area on gp (0.42/7 um units
  for 1/8 of a unit, with hd's capacitor scaled up): 1.19 %, the kick
  unchanged, so the chain is not its path.
- xok2 placed under its switch xok3, so that its source no longer
  swings against n1: 0.99 % at the closing, settling 188 us.

None removed the kick, so none was kept.

The fifth attempt changed the drawing after a probe of the cause. The
extracted start-up's coupling capacitors show that hold and n1 ran on
neighbouring m3 spines down the cell's height, 0.4 um apart: 8.0 fF from
a net that swings the whole supply into the mirror's gate, against a few
hundred femtofarads on n1, which is the 13.5 mV jump. No other switching
net couples more than 2.3 fF into n1. The spines now run vdd, gp, n1,
vss, hold, so n1 lies between two quiet nets and vss shields it from
hold; the extracted start-up then shows no capacitor between hold and
n1. With `signoff sim` on the extracted leaves the whole-macro run
counts no error at any corner (release 0.17, 0.18 and 0.11 mV at tt,
fast_hot and slow_cold, entry 0.002 % at slow_cold), and settle at
fast_hot falls from 156 to 21 us, since the 1.2 % kick at the hold's
closing was what set it.

33. CI time
===========

The clean-clone CI run of 64dd7d6 took 33.6 minutes on 8 cores, with all
eight cores busy through its 1540 s spec check, then 236 s of fault
check and the drawn core's configuration after that. Most of the CPU
went into operating points: trim_range's 96, the trim command's 6 runs
a sample over 30 samples, tc, model and psrr. Each of them fell from
the direct Newton attempt to gmin stepping down to the benches' gmin of
1e-15, about 1,100 to 1,600 iterations and 4.5 s on the extracted core.
Attempts, with ngspice run as signoff runs it:

- One DC sweep of the code in trim_range instead of 32 operating
  points: each point still needed gmin stepping (some the slower true
  gmin stepping), and the run took 10 minutes against about 8.
- Smooth thermometer steps (eight sweep points a code): gmin stepping
  at most points, slower again.
- Nodesets of the core's nodes: two of four codes converged without
  stepping, but code 3 landed 63 uV from the stepped answer, which the
  step rows would read. Not kept.
- gminfactor 30, 100 and 1000, and 400 Newton iterations: no faster.
- trtol = 1 or reltol 5e-4 in the whole-macro run in place of reltol
  3e-4: no faster at fast_hot.

Kept: the operating-point decks (trim_range, psrr, line, loop, buffer,
and the decks of the trim, tc and model commands) skip the direct
Newton attempt with noopiter, which never converged on these circuits
from zero: four trim_range codes took 22.3 s instead of 27.3 s with the
same values to the last digit printed. .ci/run starts both sign-off runs
together and prints each run's output when it ends. The clean-clone CI
run of 3a0b321 took 22.5 minutes, with a 1173 s spec check.

34. Zero TC at code 24 on the extracted core
============================================

On the extracted core the CTAT device (0.8/2.2 um) balanced the stack's
vptat slope only near code 24 (design review, DR24): at tt VREF fell by
115 uV/K at code 16 and 33 uV/K at code 24 over 0 to 70 C, so a typical
part trimmed to code 20 and a part trimmed to code 12 or below exceeded
150 ppm/C. The trim target had come from the first-cut schematic.

Analysis: the CTAT device runs near the onset of moderate inversion,
where a longer device (higher inversion level) loses less VGS with
temperature; halving W/L in weak inversion moves its slope by about
n (k/q) ln 2, +80 uV/K. A probe on the extracted leaves with the CTAT
device as a schematic device of 0.8 um by L, at tt, codes 16 and 24:

- L = 2.2 um: -115 and -33 uV/K (box TC 152 and 49 ppm/C).
- L = 3.3 um: -28.5 and +52 uV/K (60 and 66 ppm/C).
- L = 4.4 um: +25 and +106 uV/K (53 and 128 ppm/C).
- L = 5.5 um: +60 and +141 uV/K (82 and 169 ppm/C).

Zero slope at code 16 falls at L = 3.9 um. Drawn at 0.8/3.9 um (LVS and
DRC clean, the core's area unchanged), the extracted core at code 16
gives +4.5 uV/K and 39.7 ppm/C at tt, VREF 782.5 mV at 30 C. At the
other corners the zero moves with the process: at slow_cold the slope
is +26.7 uV/K at code 16 and about +11 uV/K at codes 8 and 12, at
fast_hot -18.6 uV/K at code 16 and +25 at code 20. The target in
spice/vref_target.sp is now the extracted core's VREF at code 16, tt,
1.8 V, 27 C in normal mode, 782.62 mV, from the trim command's normal
reading. The tc command then picks codes 16, 12 and 20 and gives 39.7,
73.5 and 38.2 ppm/C at tt, slow_cold and fast_hot (`signoff sim`, this
design). tc_stretch (60 ppm/C) is missed at slow_cold by 13.5 ppm/C:
the ss process raises VREF, the trim takes it down to code 12, and
there the curvature of the box over 0 to 70 C is larger than at code 16.

35. Model off at codes away from 16
===================================

The model carried the trim only through ln K, with one slope factor and
one CTAT coupling fitted at code 16, so away from code 16 it was off by
up to 10.2 mV (design review, DR23). A first refit over codes 0, 8, 16,
24 and 31 at 0, 27 and 70 C, with a slope factor linear in x = ln of
the upper device's size and drifts linear in x, left 3 to 4.8 mV at
0 and 70 C: at 70 C vptat / UT bends against x (by 0.034 x^2), and at
code 0 it stands 8.7 % above the weak-inversion law, as the smallest
upper device runs nearest moderate inversion. A cubic in x at each fit
temperature leaves under 0.1 mV over the five codes, and each of its
coefficients (and those of the CTAT device's VGS against vptat's move)
drifts as a parabola through the three fit temperatures. On the tt
block runs of this design that form stays within 1.2 mV of the core at
codes 0, 16 and 31 over 0 to 70 C with the fit at 0, 27 and 70 C. The
fit temperatures are now 0, 35 and 70 C, and the model bench compares
model and core at codes 0, 16, 31 and the code that the trim procedure
picks on the core, at 10, 20, 30, 40, 50 and 60 C, none of which the fit
used. With a 5 C grid (`signoff sim`, this design) the worst gaps were
0.86, 0.93 and 0.65 mV at tt, slow_cold and fast_hot, each at code 0,
and 0.03 to 0.41 mV at the picked codes 16, 12 and 20. The check's
sweeps run on a 10 C grid and side by side, since on the 5 C grid they
took four of its eight minutes a corner.

36. CI time after the model check
=================================

The centring change (notes 34 and 35) added a model check that fits 15
operating points and sweeps the core at four codes, and a planted fault
that runs it again at every corner. Run one step after another, the
check took about 7 minutes a corner and ended both the spec check and
the fault check: the clean-clone CI run of 2906fc8 took 32.5 minutes
(spec check 1462 s, fault check 444 s). The check's block runs, its
trim on the core and its sweeps now run side by side (2.2 minutes a
corner alone), but the clean-clone CI run of feed5f7 took 34.5 minutes,
with every bench, trim_range and the whole-macro run among them, about
40 % slower than in the run of 3a0b321. CI time stands open in
signoff/pending.

37. Where CI's time goes, and runs that parse once
=================================================

CI's sign-off runs every deck with the kit's HSPICE compatibility
(ngbehavior hsa). Timed on this machine under it, one ngspice run of the
extracted core, mux and buffer spends 12 s parsing the netlist when a
mismatch sample is drawn (2 s at a corner without mismatch), about 2.5 s
on each operating point from zero (gmin stepping, about a thousand
iterations), and about 0.1 s on each transient step.

- The trim procedure ran one ngspice run a reading, 6 to 7 runs a part,
  so 30 mismatch parts spent most of their 36 CPU-minutes parsing. A
  part's readings now go to one interactive ngspice session, set by
  alter with no reset (vref_trim.Session): about 50 s a part against
  75 s. The tc command sweeps in the same session.
- The model check ran its fit, its points, its pole, its trim and four
  sweeps as eight runs, four side by side, each sweep point a full
  operating point. Its points now run in one block run set by alter,
  without the picked code's points at 0 and 70 C, which the check does
  not compare, and the check runs on one core:
  5.5 minutes a corner alone, against about 13 CPU-minutes.
- trim_range took 32 operating points with the test logic on
  transistors, each about 14 s, since the logic adds about as many
  transistors as the extracted core. It now drives the core's
  thermometer lines, 262 s at tt against 516 s, and a new decoder bench
  runs the logic alone on transistors through all 32 codes in a 64 us
  transient and counts the thermometer lines that read wrong (rows
  decoder_lines and decoder_mode), 30 s a corner.
- ngspice's KLU solver in place of the default sparse solver: the idd
  run at tt took 37 s against 61 s, and an operating point of the trim
  deck 1.5 s against 2.4 s, with idd 223.29 nA against 223.17 nA. Only
  the transient benches take it (idd, system, brownout, settle, dip,
  supply_step, startup, bias and decoder). With KLU, the tc command's
  temperature sweep and the model check's block run (operating points
  from 0 to 70 C) each ran for over 15 minutes without an end, where
  they take 2 and 4 minutes, and in the clean-clone CI run of 47be0b8
  trim_range's operating points from zero landed on the core's
  zero-current state (VREF near 0.1 V) at 18 of 32 codes at tt, so the
  operating-point decks keep the default solver. KLU breaks .noise too.
- As in note 33, a DC sweep of the code (under the HSPICE compatibility
  ngspice takes a full operating point at every sweep point) and
  nodesets from the code-16 solution (gmin stepping still ran) did not
  shorten the operating points, and gminsteps 10 or 20 in place of the
  dynamic stepping landed code 7 on a dead state.

38. The whole macro drawn
=========================

The layout script was split into one script a cell on the procedures of
layout/common.tcl. Built before and after the split, every cell's GDS
(the five leaves and vref_core) gave an empty XOR on every layer
(scripts/gds_xor.py, at e42d3f7).

- vref_mux and vref_buffer are drawn with the rows procedure of the
  core. The buffer's input pair is four 15/20 um units a side in two
  rows, ABBA over BAAB, its load mirror one ABBAABBA row of 3.5/16 um
  units, each row closed by shorted dummies, and its Miller capacitor
  stands below the rows, over 9 um from the nearest supply wire. Their
  schematics lost the estimated wire loads, which sign-off's LVS
  refuses as ideal elements. On the extracted buffer and mux the
  buffer's phase margin is 64.4 to 70.2 deg over the corners.
- The core's ports stood inside its wiring channel. They now leave at
  its edges: the thermometer lines rise on m4 over the free area right
  of the stack, the other ports climb through gaps in the stack's m4,
  and vref leaves on the right.
- The stock flow places the logic's pins over the core's thermometer
  lines (flow/vref_logic_io.tcl), so that vref_top joins each with a
  straight line.
- The first DRC of vref_top found nsdm.2, psdm.2 and hvtp.2 slivers in
  the kit's cells, where none is in the flow's own GDS: Magic had
  regenerated the implants of the cells that it read. The logic's GDS
  is now read with gds readonly, which writes the cells back as they
  were. Magic's full rules still found licon.8a 92 times inside
  clkdlybuf4s15_1, the hold fixer's delay cell, so the clkdlybuf4s
  family is on the flow's don't-use list; the hold slack stays at
  0.18 ns.
- The macro's LVS compares the extracted vref_top with spice/vref_top.sp
  and the routed netlist of the logic (build/logic/vref_logic_routed.sp,
  written from the flow's 6_final.v), since the netlist that the
  benches simulate comes from Yosys alone and has no hold buffers.

39. A dead operating point in the TC sweep
==========================================

`make mismatch` at 4a3e3a4 (30 samples at tt, extracted leaves) gave
13718 and 13574 ppm/C for samples 18 and 28: at 5 C and at 15 C
respectively one point of the sweep stood at 78 and 85 mV. Under the
kit's HSPICE compatibility every point of a DC temperature sweep is an
operating point from zero, and gmin stepping can end on the core's
zero-current state, which the start-up leaves at once in a transient
but which is a DC solution. The tc command now fails a sweep with any
point under 0.3 V instead of reporting its box TC. The two samples are
listed as misses of that run; the other 28 stay within 37.3 to
62.9 ppm/C. Not fixed yet: a sweep that reaches each temperature from
the running state.

40. Supply check that did not latch at the fast corner
======================================================

In 2 of 8 mismatch samples at ff, 1.98 V (0 and 70 C) the start-up drew
13.0 to 23.5 nA long after the count, against 1 nA (startup_check bench,
extracted leaves, at dc9eacc). s stood at 0.65 to 1.50 V with sb high,
so the hold never closed and xoks's unit flowed through xok2 for good.
With fast_settle low, VREF would then charge only through the
pseudo-resistor.

Cause: s was charged by one mirror unit (xoks) and discharged by xok2, a
0.42/5 um nfet on n1. Replicas of both beside the running core (no
mismatch, drains held at 0.65 V from their rails) gave xok2 0.55, 0.67
and 0.80 of xoks's current at slow_cold, tt and fast_hot: the narrow
device gains on m1's width at the fast corner, and the margin of 1.25
left there was within the samples' spread (sigma about 8 % of the
ratio). Where the two saturated currents meet, s stops between the
rails, where the starved sb inverter does not switch. The same small
net current made the check slow at ff even where it latched: 115 to
130 us after the ramp (nominal), up to 362 us over mismatch.

Attempts, with the start-up as a schematic among the extracted leaves:

- xok2 drawn at m1's width (1.5/18 um, two thirds of a unit, or three
  1/8 um nfets in series, a third): its share of the unit held within
  0.70 to 0.73 (0.33 to 0.36) over the corners and every sample
  latched, but the check's pass voltage on a 5 ms ramp rose from 1.555
  to 1.586 V at slow_cold, close to the 1.6 V supply. The narrow xok2's
  drift had partly offset that of the long lvt pair on vref_raw, which
  sets the pass voltage against it. Dropped.
- xoks as two mirror units, with xok2 unchanged (adopted): the latch at
  full supply is xoks against xok2, now with a margin of 2.5 or more,
  while the pass voltage is still set by xok2 against the lvt pair. The
  net current that charges s is four times larger at tt, so xokc grows
  from 4/3 to 6/8 um to keep the check's delay.

Extracted leaves, this design: every one of the 16 samples latches, and
the start-up draws 0.009 to 0.35 nA 1.3 to 1.5 ms after the ramp. The
check passes 30 to 53 us after a 10 us ramp at fast_hot. On a 5 ms ramp
sb falls at a supply of 1.436, 1.563 and 1.296 V at tt, slow_cold and
fast_hot (1.458, 1.568 and 1.356 V before), and with a 1 ms pause at
1.0 V at fast_hot the check passes only after the pause. Because the
check no longer passes late at ff, brownout_settle at fast_hot (10 us
ramp) falls from 165.6 to 70.4 us.

At ss, 70 C, 1.98 V (ss_hot_passives_low, a crossing) the startup bench
still reads 3.1 nA from 500 to 600 us after the ramp, while in 8
mismatch samples there the check latches and the start-up draws 0.02 nA
1.3 to 1.5 ms after the ramp; what decays in between was not probed
(design review, RV7).

41. Dead points of the TC sweep solved again
============================================

In the clean-clone CI run of 66f0940 the planted fault ptat_lower_units
was not caught: at slow_cold the faulted core's sweep point at 15 C
stood at 21 mV, so the tc command failed (note 39) and gave the row no
value, where the other corners kept within 150 ppm/C. That point was not
the zero-current state: the loop ran at 682 nA with the start-up still
injecting and the filtered node off, a second DC solution that gmin
stepping reached from zero. Source stepping and other gmin step counts
landed on the same state.

Fix: the dead sweep points are solved again in a second deck whose
nodesets are the whole solution at the live point nearest the first of
them, so that the solver starts on the running state. On the faulted copy the point at
15 C then reads 810.35 mV between 810.18 mV at 10 C and 810.71 mV at
20 C, and the tc row reads 465.3 ppm/C at slow_cold (`signoff sim`). A
point that stays dead still fails the sweep. Sweeps that need no second
deck are unchanged.
