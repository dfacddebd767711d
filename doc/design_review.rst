==========================
suwa-vref design review
==========================

1. Review result
================

The architecture was reviewed once before design work. The table below
keeps each finding with its failing case, its severity, the fix and the
test or run that now covers it. Figures in the last column of sections 1
and 2 come from the first cut's full sign-off run (schematic netlists),
except DR10 to DR12, which come from ``signoff sim`` runs of the idd, psrr
and line benches on the drawn core's extracted leaves.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR1
     - One body-tied pair with n_eff near 1.4 and a buildable size ratio of
       30 gives about -600 ppm/C at tt.
     - high
     - K is a size ratio times a current ratio; the CTAT device may move
       towards moderate inversion.
     - line bench at tt prints the vptat and CTAT slopes and n_eff: vptat +495 uV/K, CTAT voltage -507 uV/K, n_eff 1.36 for the design K of 87.2 (91/12 in size times 11.5 in current).
       tc bench at tt: 44.1 ppm/C after trim.
   * - DR2
     - With every loop device in weak inversion the loop fixes ratios but
       not the current.
     - high
     - The current is set by a device in moderate inversion.
     - bias bench: leg A current ratio from 0 to 70 C of 1.19, 1.20 and 1.19 at tt, slow_cold and fast_hot; 13.27 nA at tt; both initial states end within 0.001 %. The fix changed (section 2): the current
       setter is the substrate stack m1 to m4, not the body-tied lower
       device.
   * - DR3
     - A start-up that cuts its own sense path keeps state and can fail to
       re-arm after a dip; minimum-length off devices leak nanoamperes.
     - high
     - A stateless start-up; off devices across the supply stacked with
       L of 1 um or more.
     - startup bench at both ramps and every corner, with the dip's
       restart time (startup.restart_us): 72.1 and 0 us at tt, 78.0 and 0 us at slow_cold, 67.7 and 0 us at fast_hot; restart 97.2, 122.5 (open) and 73.3 us; static current under 0.001 nA.
   * - DR4
     - Binary fingers give a span of only about +2.6 %.
     - high
     - Thermometer decoding to 31 geometric fingers on the upper device.
     - trim_range bench: span -9.05 % to +8.27 % at tt, steps 0.463 % to 0.648 %; +7.35 % at slow_cold is open.
   * - DR5
     - A x8 buffer leg on the self-biased gate line kicks it at test entry.
     - medium
     - One unit leg switched at its drain; the x8 mirror sits in the
       buffer.
     - system bench counts a vref_raw move of 0.1 % or more at entry or
       exit as an error: moves of 0.001 % at tt and 0.0004 % at fast_hot; 0.32 % at slow_cold is open.
   * - DR6
     - A PMOS pair with an NMOS mirror load cannot follow inputs near 0.1 V.
     - medium
     - lvt first-stage load; inputs from 0.1 to 0.9 V.
     - buffer bench, follower errors at 0.1 V and 0.9 V: 0.40 and 0.26 mV at tt, 0.45 mV at most over the three corners.
   * - DR7
     - A long pfet_01v8 leaves no headroom for a cascode mirror at
       slow_cold.
     - medium
     - pfet_01v8_lvt mirror, cascode and bias legs with at least 100 mV of
       margin, stated in vref_mirror.sp.
     - line bench at slow_cold: 0.141 %/V at slow_cold; the whole-macro run works at 1.6 V. At code 31 and
       slow_cold the leg C cascode keeps 89 mV of margin, short of the
       100 mV aimed for (stated in vref_mirror.sp). The crossings run down to
       1.5 V is not built yet.
   * - DR8
     - The system bench and the faults could take most of the CI time.
     - medium
     - 4-bit commands, reltol=1e-4 only where needed, faults on short
       benches, a CPU table in the README.
     - README's CPU table from the last full sign-off run: the system bench took
       13.9 CPU-minutes for three corners, the whole run 43 CPU-minutes.
   * - DR9
     - At slow_cold the pin never reaches 1.6 V, so a measure on that
       crossing fails.
     - medium
     - The time origin comes from the source's parameters.
     - settle and startup benches at slow_cold compute t0 from ramp and
       vdd: settle 70.6 us and startup 78.0 us at slow_cold with a 10 us ramp.
   * - DR10
     - The current budget did not add up.
     - low
     - Table redone.
     - idd bench at tt: 185.8 nA for the whole macro (extracted core
       leaves), against the plan's 137 nA and the
       limit of 300 nA.
   * - DR11
     - At fast_hot the filter alone gives about 47 dB at 10 kHz with
       1 GOhm.
     - low
     - Pseudo-resistor of at least 1.5 GOhm at fast_hot.
     - psrr bench prints the filter pole at code 16 at every corner
       (extracted leaves): 12.2 Hz at tt, 9.2 Hz at slow_cold and 16.4 Hz
       at fast_hot, and the rejection at 10 kHz is 71.8 dB or more.
   * - DR12
     - Estimates of the untrimmed shift at ss differ between reviewers.
     - low
     - CTAT device L of 2 um or more; the untrimmed VREF is reported at
       each corner.
     - line bench vref_mv at code 16 (extracted leaves): 757.6 mV at tt,
       778.7 mV at slow_cold (+2.8 %) and 737.1 mV at fast_hot (-2.7 %),
       inside the +-3.5 % that 150 ppm/C allows after a 27 C trim.

2. Findings made during the first cut
=====================================

Two findings from the first cut changed the architecture. The second
review round (section 3) worked through the design that they produced.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR13
     - The plan's body-tied lower device in moderate inversion forward
       biases its source junction by about 0.5 V. With the kit's junction
       model its body current reaches 5 to 48 % of its channel current at
       70 C (design notes, note 1), which the gate node cannot supply.
       The review's "checked and cleared" estimate of about 1 % does not
       hold for this kit.
     - high
     - The stack runs in weak inversion and a follower drives its gate and
       well; a substrate current setter (m1 to m4) sets the loop current.
     - bias bench (two initial states, 0 to 70 C ratio); line bench
       (n_eff, slopes).
   * - DR14
     - A loop built only from body-tied devices has no defined current, and
       a mixed one ran away to 45 uA (design notes, note 2).
     - high
     - As DR13.
     - bias bench: both initial states end at the same current.

3. Second review round: the first cut as built
==============================================

One reviewer who had no part in the first cut read the specification,
the plan and the netlists and worked the cases below with short ngspice
runs. The table gives each finding with the figure before and after its
fix. The after figures come from ``signoff sim`` runs of the benches
named, on the extracted leaves unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it, before and after
   * - DR15
     - Brown-out with fast_settle held: the filter capacitor holds vref up,
       the start-up that sensed vref_raw never fires, and VREF is within
       1 % only 880 to 1080 us after the supply passes 1.6 V.
     - high
     - The start-up senses the loop current through a copy of m1
       (design notes, note 13).
     - settle and startup benches add a brown-out (0 V for 200 us) and
       print the worse case: settle 124 us at slow_cold (was 880 to
       1080 us); the startup row itself is open (DR20).
   * - DR16
     - Brown-out with fast_settle low: vref keeps the overshoot of
       vref_raw, +6.4 % at slow_cold for about 25 ms.
     - high
     - The start-up closes xhold across the pseudo-resistor while it
       injects and for a hold after (note 14).
     - brownout bench, row brownout_settle (at most 200 us, first power-up
       and brown-out, both ramps): 124 us at slow_cold, met at every
       corner.
   * - DR17
     - Supply rejection at code 31: 53.2 dB at 158 kHz at fast_hot. With
       the deep n-well on vref_raw it fell to 37.7 dB at 126 kHz, and the
       follower loop's phase margin was -0.2 deg (fast_hot) and -19 deg
       (slow_cold) at code 31.
     - medium
     - Deep n-well on vref_raw, and 3 pF across the follower (note 12).
     - psrr bench takes the least over codes 0, 16 and 31: 69.7 dB or
       more. loop bench, row follower_stability (at least 45 deg): 48.4
       deg or more.
   * - DR18
     - Leg P's cascode had 2 to 8 mV at slow_cold.
     - low
     - A narrow 0.42/6 um cascode on leg P; every leg's headroom at
       slow_cold, code 31, is stated in vref_mirror.sp.
     - The mirror's header table from a core operating point at
       slow_cold, code 31 (schematic): leg P keeps 123 mV (main) and
       115 mV (cascode) over the model's VDSsat, every other device
       195 mV or more.
   * - DR19
     - Supply current over 30 mismatch samples at tt: 138 to 324 nA, two
       samples above 300 nA.
     - medium
     - Enlarged current setter with k r = 2.3 and larger matched legs
       (note 16).
     - idd bench over 30 samples, row idd_mismatch (every sample at most
       300 nA): 148.5 to 260.0 nA (schematic).

4. Review of the current-sensing start-up
=========================================

The new start-up changed the architecture, so one reviewer who did not
design it worked the cold ramp, the brown-out and the 0.6 V dip at
slow_cold and fast_hot, a paused ramp, the crossings and six mismatch
samples, on the schematic. The table keeps each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - SR1
     - A supply that pauses at 1.0 V for 1 ms with fast_settle low: the
       hold runs out during the pause and does not re-close, and 200 us
       after the supply passes 1.6 V VREF is 13.0 % low at slow_cold and
       3.5 % low at fast_hot.
     - medium
     - The hold waits for a supply check (vdd above vref_raw by an lvt
       threshold, then a delay of tens of microseconds) before it closes
       and counts (design notes, note 24).
     - brownout bench with ramps of 10 us, 1 ms and 5 ms, each plain or
       pausing 1 ms at 1.0 V, rows brownout_settle and brownout_overshoot
       at every corner.
   * - SR2
     - A fast supply step while running re-closes the hold at fast_hot,
       so vref follows vref_raw's line transient: +13.8 mV for 1.6 to
       1.98 V in 1 us, and +3.1 mV (0.41 %) left after 1.6 to 1.8 V.
     - medium
     - The hold's pull-up is a plain pfet_01v8, which hd's lag after a
       0.38 V step does not turn on, and the supply check's node follows
       vdd through its capacitor (note 24).
     - supply_step bench, row supply_step (at most 0.38 %) at every
       corner.
   * - SR3
     - Static current above 1 nA: 1.57 nA at ss, 70 C, 1.98 V during a
       long hold, and 1.31 nA in one fast_hot mismatch sample, 0.53 nA of
       it through the hold inverter's lvt pull-up.
     - medium
     - The pull-up is 4 um long, and the bench reads the static current
       after the hold, from 900 to 1000 us, and prints the hold's length.
     - startup_static at the three corners: 0.33 nA or less. The
       crossings record (doc/crossings.rst) holds the ss, 70 C figure.
   * - SR4
     - Start-up and restart over six mismatch samples exceed 100 us
       (118 and 127 us at slow_cold, 106 us at fast_hot).
     - medium
     - Part of DR20.
     - None beyond the startup rows, which are open.
   * - SR5
     - With the enlarged current setter the start-up takes 153 us at
       slow_cold and 130 us at fast_hot; vcas climbs back over about
       150 us after injection.
     - high
     - Three attempts did not bring it under 100 us (note 15). Clamping
       vcas was tested as a probe first: with vcas held by a source at its
       final level the core took 163 us, against 149 us without, so vcas
       is not the slow node (note 18). The slow node is gp.
     - startup and startup_dip rows, open (DR20).
   * - SR6
     - At ss, 0 C, 1.5 V (below the range) the restart after the dip takes
       119 us.
     - low
     - As DR20.
     - crossings record.

5. Findings made while closing the corners
==========================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - DR20
     - The enlarged current setter (DR19) relaxes slowly after injection:
       the core current is within 10 % only 166 us after the supply
       passes 1.6 V at slow_cold (10 us ramp), and 129 to 175 us after the
       0.6 V dip.
     - high, binding
     - A new setter whose loop gain is 0.30 to 0.36 (m4 returned into
       x3, legs R, N and H as mirror units), analysed in vref_mirror.sp
       (note 21).
     - bias bench rows setter_relax (at most 25 us; about 10 us on the
       schematic) and bias_ratio; startup, startup_dip,
       function_typical and function at every corner.
   * - DR21
     - Injection drove leg A to 13 to 37 times its final current and VREF
       45 to 78 % above its final value after the supply passed 1.6 V.
     - high
     - Bounded injectors and a follower slew assist (notes 22 and 23).
     - rows startup_overshoot (settle bench) and brownout_overshoot, at
       most 5 %, every corner.
   * - DR22
     - A 3 or 5 ms supply ramp with fast_settle low left VREF 6 to 9.5 %
       low 400 us after the ramp.
     - high
     - As SR1.
     - brownout bench at 5 ms, plain and paused.
   * - DR23
     - The model was checked at code 16 only.
     - high
     - The model's PTAT law bends with the trim code (k2, k3) and every
       term drifts as a parabola, fitted from operating points at codes
       0, 8, 16, 24 and 31 at 0, 35 and 70 C (design notes, note 35).
     - model row: the worst gap at codes 0, 16, 31 and the picked code,
       10 to 60 C: 0.79, 0.85 and 0.62 mV (CI run of 2906fc8); the fault
       model_base_units is caught. The 300-part trim on the model is not
       run on this design.
   * - DR24
     - Zero TC of the drawn core fell near code 24.
     - medium
     - CTAT device 0.8/3.9 um, zero TC at code 16 at tt on the extracted
       core, and the target set to its VREF there, 782.62 mV (note 34).
     - tc row (CI run of 2906fc8): 39.7, 73.5 and 38.2 ppm/C at codes 16,
       12 and 20; tc_stretch missed at slow_cold. ``make mismatch`` not
       run on this design.

6. Review of the new current setter and start-up
=================================================

The current setter, the bounded start-up, the supply-checked hold and the
follower assist changed the architecture, so one reviewer who did not
design them worked dips, steps, slow and paused ramps, the three corners
and 14 mismatch draws of the settle case at slow_cold, on the schematic.
The extracted layout and the crossings were not part of that review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - SR7
     - A supply dip while the core runs (to 0.6 V at every corner, to
       0.9 V at slow_cold, 50 us at the bottom): the mirror stays on at
       the low supply with the stack off, vref_raw overshoots on the
       return, the injection and the supply check do not re-arm, and the
       pseudo-resistor copies the overshoot into VREF: 21 to 43 % high,
       at slow_cold still 21 % after 1.3 ms. The design before this
       change gave 56 to 67 % at tt in the same case.
     - high
     - As DR25: the follower in the stack's p-well keeps the stack on at
       0.9 V, a slow pbias and a vptat clamp keep the pseudo-resistor
       from copying vref_raw's overshoot, and the count cannot be
       drained (design notes, notes 26, 28 and 29).
     - As DR25: rows dip_settle and dip_excess, and ``make dips``
       (doc/dips.rst).
   * - SR8
     - Settle at slow_cold, 10 us ramp, over 14 mismatch draws: 169.8 to
       231.9 us, two above 200 us, because the follower starves for up to
       150 us after injection. A four times stronger assist did not help.
     - medium
     - As DR26: the lvt follower in the stack's p-well (note 26), and
       the hold's kick removed from n1 (note 32).
     - As DR26: row settle_mismatch (10 samples at slow_cold, 10 us
       ramp, at most 200 us).
   * - SR9
     - The mirror's comments and the bias_current row's reason quoted
       figures of earlier versions.
     - low
     - Restated from the bias bench runs of this change.
     - vref_mirror.sp header; signoff/vref.toml.

7. Findings on dips, settling and CI time
=========================================

The fourth review round worked the landed setter and start-up on the
extracted leaves. The table keeps each finding with the fix made for it
and the row that now covers it. Figures after a fix come from the CI run
of 3a0b321 named in the README (extracted leaves) unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - DR25
     - A supply dip while the core runs, fast_settle low: to 0.9 V for
       500 us VREF stayed 27.9 % high at slow_cold, to 0.6 V it peaked
       at 23.6 to 42.6 %. The stack lost its gate drive at the low
       supply, vref_raw ran to the rail, the pseudo-resistor copied its
       overshoot and the hold never re-closed.
     - high
     - A wide lvt follower in the stack's own p-well, so the stack keeps
       g at 0.9 V (design notes, note 26); a slow pbias and a clamp of
       vptat while vref_raw stands above vref (note 28); a count that a
       dip cannot drain, so the hold never closes on a disturbed
       vref_raw (note 29).
     - rows dip_settle and dip_excess (0.6 and 0.9 V, 50 and 500 us,
       every corner): 0 us and at most 0.801 % (slow_cold, 0.6 V for
       500 us; CI run of dea00c4). ``make dips`` at 9cdab9a records 0.3
       to 1.2 V by 10 to 500 us, all within the rows' limits
       (doc/dips.rst); DR31.
   * - DR26
     - Settling 194.6 us at slow_cold, two of 14 mismatch draws over
       200 us: the follower gate a climbed 0.45 V across the
       compensation on leg A's current.
     - high
     - The lvt follower in the stack's p-well stands 0.36 V above g
       instead of 0.59 V (note 26); the hold's edges no longer kick n1
       (note 32).
     - settle, brownout_settle and the rows settle_mismatch and
       overshoot_mismatch (10 samples at slow_cold): settle 61.7, 130.7
       and 21.1 us at tt, slow_cold and fast_hot, brownout_settle at
       most 166.3 us (fast_hot, over the 150 us aimed at), 120.7 to
       138.1 us and at most 3.76 % over the samples.
   * - DR27
     - A supply step 300 us after a power-up moved VREF 3 %, because the
       hold stayed closed for 500 us and more.
     - medium
     - A count of 70 to 150 us on 1/19 of a unit after a latched supply
       check (note 29). The hold now ends 100 to 200 us after a 10 us
       ramp on the extracted leaves.
     - row supply_step at ts = 300 us, 700 us and 1.5 ms: 0.0122 % or less at every corner.
   * - DR28
     - Static start-up current 7.4 to 15.5 nA on the extracted leaves:
       the supply check's pull-down stayed enabled until hd neared vdd.
     - medium
     - The check's pull-down ends when the check passes, and the hold's
       inverters are starved (note 29).
     - startup_static: 0.10, 0.25 and 0.43 nA; the fault startup_pullup_gates is
       caught again.
   * - DR29
     - CI took 43.6 minutes, the whole-macro run 21 to 22 CPU-minutes a
       corner.
     - medium
     - The whole-macro run integrates with gear at reltol 3e-4 (note
       31); the brownout bench's step cap follows its ramp; the
       operating-point decks skip the direct Newton attempt and CI
       starts both sign-off runs together (note 33).
     - The clean-clone CI run of 3a0b321: 22.5 minutes, the whole-macro
       run 6.6 minutes a corner. After the model check over four codes
       and its planted fault were added, the run of feed5f7 took 34.5
       minutes (README's CPU table), with every bench about 40 % slower
       than in the run of 3a0b321; open again in signoff/pending.
   * - DR30
     - ff, 1.98 V: the supply check never latched in 2 of 8 mismatch
       samples, drawing 13 to 24 nA.
     - medium, binding
     - xoks doubled against xok2 (note 40).
     - startup_static_mismatch: 0.009 to 0.35 nA; startup_latch_mismatch:
       every sample latched (CI run of dea00c4).
   * - DR31
     - Since DR30 the check latches sooner: after 0.3 V for 500 us at tt
       it latches while vref_raw still overshoots, and VREF rises 1.51 %.
     - low
     - None; the datasheet states it (section 6).
     - ``make dips`` at 9cdab9a (doc/dips.rst).

8. Review of the new follower, slow pbias and count
===================================================

The follower in the stack's p-well, the slow pbias and the diode-fed
count changed the architecture, so one reviewer who did not design them
worked dips at every depth, width, edge and trim end, supply steps,
slow and paused ramps, mismatch and the loop's stability, on the
schematic. The extracted layout, the whole-macro run at slow_cold and
fast_hot and a key sent during the count were not part of that review.
The fixes after it were checked on the schematic by the cases that
found each fault and on the extracted leaves by the rows named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - RV1
     - A 50 us dip to 0.6 V at code 31, slow_cold: vref_raw reached
       1.52 V on the return, the forward-biased well of the
       pseudo-resistor pumped VREF 7.1 % high and it stayed there; code
       0 at tt, 500 us: 3.1 %.
     - high
     - A detector of vref_raw above vref that pulls vptat down through a
       1 : 4 mirror (note 28).
     - The reviewer's cases (schematic): 0.82 % at code 31, 0.05 % at
       code 0. dip_excess at code 16 on the extracted leaves.
   * - RV2
     - Dips to 0.2 and 0.3 V for 500 us whose supply returned over 10 or
       20 us, fast_hot: the loop restarted without injection, the hold
       closed while a climbed, VREF +5.3 to +8.7 %.
     - high
     - xkick at twice its area fires the injection on such returns
       (note 29).
     - The reviewer's cases (schematic): 0.03 % or less. ``make dips``
       covers 1 us edges only.
   * - RV3
     - Ramps of 10 and 20 ms at fast_hot with fast_settle low: the count
       ran at a supply too low for sb, and VREF was 1.44 % low after the
       ramp.
     - medium
     - s's capacitor on vss, a count that only sb opens, and a check that
       cannot pass or leak up at a low supply (note 29).
     - The reviewer's cases (schematic): 0.08 and 0.04 %; 0.16 and 0.07 % on the
       extracted leaves (brownout bench at 10 and 20 ms ramps, run by
       ``signoff sim``). The brownout rows stop at 5 ms.
   * - RV4
     - A supply step 150 us after a 10 us ramp at slow_cold moved VREF
       1.57 %, and a step inside a 1 ms ramp ended the count early and
       left VREF +0.53 %.
     - medium
     - None for the first: the hold must outlast the settling, about
       130 us at slow_cold, so a step inside it reaches VREF. The second
       case, rerun after the fixes of RV1 to RV3 (schematic): 0.002 %
       at tt and slow_cold, but +1.2 % at fast_hot, where the step still
       ends the count early. No fix yet.
     - supply_step at 300 us and later. Not covered: steps inside the
       hold; listed in signoff/pending.
   * - RV5
     - Follower loop phase margin at code 0 below 45 deg at ff, 0 C
       (41.0 deg), inside the temperature range.
     - medium
     - None: 4.2 pF of compensation gave 54.8 deg but 161 us of
       settling at slow_cold. ff, 0 C, 1.98 V is a crossing.
     - ``make crossings`` at a9758bf (doc/crossings.rst): 43.2 deg at
       ff_cold_passives_high on the extracted leaves, missed; 45.3 deg
       there on the schematic. Listed in signoff/pending.
   * - RV6
     - Overshoot over 10 mismatch samples at slow_cold up to 4.63 %
       against 5 %, with no row.
     - low
     - A row of the project's own.
     - overshoot_mismatch (10 samples at slow_cold): 1.77 to 4.00 %.
   * - RV7
     - ``make crossings`` at a9758bf, extracted leaves: the start-up
       draws 3.6 nA once running at ss, 70 C, 1.98 V
       (ss_hot_passives_low), against the 1 nA of startup_static.
     - medium
     - None yet; the cause is not probed.
     - doc/crossings.rst only; no sign-off corner sees it.
   * - RV8
     - ``make crossings`` at a9758bf, extracted leaves: the settle
       bench's overshoot over 10 mismatch samples reaches 8.0 % at ff,
       0 C, 1.98 V (ff_cold_passives_high, sample 6), against 5 %.
     - medium
     - None yet; the same samples keep within 4.8 % at fast_hot and
       slow_cold.
     - doc/crossings.rst only; overshoot_mismatch holds slow_cold.
