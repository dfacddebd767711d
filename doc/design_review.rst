==========================
suwa-vref design review
==========================

1. Review result
================

The architecture was reviewed once before design work. The table below
keeps each finding with its failing case, its severity, the fix and the
test or run that now covers it. Figures in the last column come from the full
sign-off run named in the README (``signoff run signoff/vref.toml``, schematic
netlists).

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
     - idd bench at tt: vptat +495 uV/K, CTAT voltage -507 uV/K, n_eff 1.36 for the design K of 87.2 (91/12 in size times 11.5 in current)0.
   * - DR11
     - At fast_hot the filter alone gives about 47 dB at 10 kHz with
       1 GOhm.
     - low
     - Pseudo-resistor of at least 1.5 GOhm at fast_hot.
     - psrr bench prints the filter pole at code 16 at every corner:
       16.9 Hz at tt, 12.4 Hz at slow_cold and 22.9 Hz at fast_hot, and
       the rejection at 10 kHz is 81.6 dB or more at every corner.
   * - DR12
     - Estimates of the untrimmed shift at ss differ between reviewers.
     - low
     - CTAT device L of 2 um or more; the untrimmed VREF is reported at
       each corner.
     - line bench vref_mv at code 16: 772.5 mV at tt, 791.6 mV at
       slow_cold (+2.5 %) and 755.2 mV at fast_hot (-2.2 %), inside the
       +-3.5 % that 150 ppm/C allows after a 27 C trim.

2. Findings made during the first cut
=====================================

Two findings from the first cut changed the architecture. They have not
had an independent review yet.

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
