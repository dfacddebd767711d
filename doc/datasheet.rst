====================================================
suwa-vref: sub-microamp voltage reference for SKY130
====================================================

1. Description
==============

suwa-vref is an all-MOSFET voltage reference hard macro on SKY130
(sky130A) for the power-management chip of a wireless sensor node. It
stays on beside the node's logic and draws under 300 nA, and its output
rejects supply noise by at least 50 dB from 10 kHz to 10 MHz.

A cascode PMOS mirror, biased by a resistor-less current setter, feeds a
PTAT stack of two unequal nfet_01v8 in one isolated p-well in deep
n-well, each with its body tied to the common gate. A diode-connected
nfet_01v8 on the stack's middle node adds its VGS, and the sum
(vref_raw) reaches the output through a MOS pseudo-resistor into a MIM
capacitor. A five-bit trim switches fingers of the stack's upper device
in steps of about 0.5 % of VREF. A current-sensing start-up injects into
the mirror until the loop conducts and then draws under 1 nA. A test
buffer, powered only in test mode and entered by a serial key, reads
vref_raw, vptat or a CTAT replica for production trim.

The core (start-up, mirror, PTAT stack, CTAT device and filter) is drawn
in Magic. The mux, buffer and test logic are delivered as schematics and
RTL.

Unless a figure names another run, every figure in this datasheet comes
from one run of the project's CI in a fresh clone of commit 0266793, and
every curve is drawn from that run's folders by scripts/datasheet_plots.py.

2. Pins
=======

The pins are listed below. Digital inputs swing between vss and vdd.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.6 to 1.98 V
   * - vss
     - ground
     -
   * - vref
     - output
     - filtered reference, for CMOS gate loads only
   * - trim4 to trim0
     - input
     - trim code, static; code 16 is untrimmed and VREF rises with the code
   * - fast_settle
     - input
     - active high, closes the switch across the pseudo-resistor
   * - rst_n
     - input
     - asynchronous reset of the test logic, active low
   * - test_clk, test_data
     - input
     - serial test interface, data sampled on the rising edge, 10 MHz at most
   * - test_out
     - output
     - buffer output in test mode (up to 10 pF), pulled to vss otherwise

3. Operating conditions
=======================

The macro is specified over the conditions below. The three sign-off
corners are tt (1.8 V, 27 C), slow_cold (ss, 1.6 V, 0 C) and fast_hot
(ff, 1.98 V, 70 C).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply vdd (V)
     - 1.6
     - 1.8
     - 1.98
   * - Temperature (C)
     - 0
     - 27
     - 70
   * - Load on vref
     - gate of about 10 um^2
     -
     -
   * - test_clk frequency (MHz)
     -
     -
     - 10

4. Electrical characteristics
=============================

The table below gives every figure at the three corners. Figures come
from one run of the project's CI in a fresh clone of commit 0266793
(``signoff run`` on both configurations), except where the source
column names another run. The drawn leaves are simulated from their
extracted layouts; the mux, buffer and test logic from their schematics.
A figure marked open misses its limit and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 28 16 10 10 10 26

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - VREF at code 16 (mV)
     - at least 400
     - 757.6
     - 778.7
     - 737.1
     - extracted leaves
   * - TC after trim, box 0 to 70 C (ppm/C)
     - at most 150 (stretch 60)
     - 70.6
     - 90.0
     - 28.9
     - extracted leaves, schematic mux and buffer
   * - Line sensitivity, 1.6 to 1.98 V (%/V)
     - at most 1
     - 0.0062
     - 0.092
     - 0.013
     - extracted leaves
   * - Least supply rejection, 10 kHz to 10 MHz, codes 0, 16, 31 (dB)
     - at least 50
     - 73.2
     - 69.9
     - 72.3
     - extracted leaves
   * - The same on the whole extracted core, code 16 (dB)
     - at least 50
     - 72.8
     - 69.5
     - 71.9
     - extracted core
   * - Supply rejection at 10 kHz (dB)
     - stretch, 70
     - 76.1
     - 71.9
     - 76.3
     - extracted leaves
   * - Supply current, normal mode (nA)
     - at most 300 at tt
     - 185.8
     -
     -
     - extracted leaves, schematic rest
   * - Settling to 1 %, fast_settle held, 10 us ramp (us)
     - at most 200
     - 121.5
     - 124.0
     - 120.7
     - extracted leaves
   * - Settling to 1 %, fast_settle low, 10 us ramp (us)
     - at most 200
     - 121.6
     - 124.0
     - 120.9
     - extracted leaves
   * - Core current within 10 % after power-up, 10 us ramp (us)
     - at most 100
     - 155.9 (open)
     - 166.4 (open)
     - 138.4 (open)
     - extracted leaves
   * - Restart after a dip to 0.6 V (us)
     - at most 100
     - 158.3 (open)
     - 174.5 (open)
     - 129.1 (open)
     - extracted leaves
   * - Start-up current once running (nA)
     - at most 1
     - 0.11
     - 0.15
     - 0.33
     - extracted leaves
   * - Trim span at code 0 and 31 (%)
     - beyond -7.5 and +7.5
     - -9.15, +8.69
     - -8.17, +7.71
     - -9.74, +9.99
     - extracted leaves, schematic logic
   * - Largest and smallest trim step (%)
     - at most 0.75, at least 0.25
     - 0.655, 0.468
     - 0.585, 0.419
     - 0.693, 0.477
     - extracted leaves, schematic logic
   * - Follower loop phase margin, codes 0 and 31 (deg)
     - at least 45
     - 48.8
     - 48.4
     - 48.4
     - extracted leaves
   * - Buffer phase margin into 10 pF (deg)
     - at least 60
     - 67.3
     - 69.9
     - 63.8
     - schematic
   * - Buffer and mux current, test mode off (nA)
     - at most 1
     - 0.012
     - 0.013
     - 0.022
     - schematic
   * - Buffer follower error at 0.1 V and 0.9 V (mV)
     - within 2
     - 0.40, 0.26
     - 0.45, 0.32
     - 0.35, 0.19
     - schematic
   * - Buffer settling to 0.05 % into 10 pF (us)
     - at most 200
     - 67.6
     - 80.9
     - 65.7
     - schematic
   * - Leg A current (nA)
     - 9.69 to 14.53 at tt
     - 10.06
     -
     -
     - extracted leaves
   * - Leg A current, 70 C against 0 C
     - 1.0 to 1.2
     - 1.154
     - 1.175
     - 1.145
     - extracted leaves
   * - Gap between two start states (%)
     - at most 1
     - 0.0005
     - 0
     - 0.17
     - extracted leaves
   * - Errors in the whole-macro run
     - 0
     - 1 (open)
     - 2 (open)
     - 3 (open)
     - extracted leaves, schematic rest
   * - Gap between the model's VREF and the core's, 0 to 70 C (mV)
     - at most 1.5
     - 0.29
     - 0.44
     - 0.22
     - model against extracted leaves

The settling and start-up figures with a 1 ms ramp are 0 at every
corner, because VREF and the core current are already within their
bands when the supply passes 1.6 V. Over 30 mismatch samples at tt the
supply current lies from 138.4 to 225.0 nA (every sample within
300 nA) and the VREF error after trim from -0.50 % to +0.57 % (every
sample within 1 %). Rows marked tt alone are judged at tt.

.. figure:: plots/vref_temperature.png

   VREF against temperature at the code picked at 27 C, tc bench.

.. figure:: plots/psrr.png

   Supply rejection at VREF, the least of codes 0, 16 and 31, psrr bench.

5. Trim and test mode
=====================

5.1 Test mode
-------------

Test mode is entered by the 16-bit key 16'hC6A5, most significant bit
first, sent as the first frame after reset. Any other first frame locks
the logic out until rst_n is asserted. In test mode each 4-bit frame is
a command, as the table below gives. Test mode powers the buffer and the
replica, enables the mux and asserts the settle switch.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Bit 3
     - Bits 1, 0
     - Action
   * - 0
     - 00
     - select vref_raw (also the selection on entry)
   * - 0
     - 01
     - select vptat
   * - 0
     - 10
     - select the CTAT replica
   * - 0
     - 11
     - keep the selection
   * - 1
     - any
     - leave test mode

Bit 2 is ignored. The logic's self-checking bench (Icarus) tries the key, all 65,535 wrong
keys, partial frames, every command and every trim code against a
reference model in the bench: 0 failures. Its reset test finds no
unknown output after reset. The stock OpenROAD flow on sky130hd routes
it with no violation, and its worst slacks with a 5 % derate over the
slow (ss, 100 C, 1.6 V) and fast (ff, -40 C, 1.95 V) Liberty corners are
15.81 ns setup and 0.195 ns hold.

5.2 Trim procedure
------------------

The trim target is 772.5 mV, the typical VREF at code 16 of the first
cut's schematic. The procedure reads test_out (mux on vref_raw, buffer
into 10 pF) at 27 C and finds the code by successive approximation over
the five bits, then takes the nearer of the two codes that bracket the
target. It needs five readings a part.

The table below gives the trim of 30 mismatch samples at tt on
transistors (trim bench of the same CI run) and of 300 samples on the
model (``make trim-model`` at commit 84d98dc, doc/trim_model.rst). On
the model each part's parameters are fitted to its own block runs on the
extracted leaves, and the same procedure picks the code from the model's
buffered reading. The record compares the codes with the trim bench of
the CI run of commit 79d8eb9, which picked the same code for every
sample as this run: of the 30 samples that both drew, 29 pick the same
code on the model as on transistors, and sample 23 picks 19 on the
model and 20 on transistors.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 30 samples, transistors
     - 300 samples, model
   * - VREF error before trim (%)
     - -3.92 to -0.50 (sigma 0.83)
     - -4.16 to +0.32 (sigma 0.87)
   * - Codes picked
     - 16 to 23
     - 15 to 23
   * - VREF error after trim (%)
     - -0.50 to +0.57 (sigma 0.24)
     - -0.51 to +0.45 (sigma 0.19)
   * - TC after trim (ppm/C)
     - 25.3 to 116.2 (sigma 21.5), ``make mismatch`` at commit 2b01599
     - 32.7 to 117.1 (sigma 18.1), from the model

The extracted core sits about 1.9 % below the target at code 16, so
most parts pick a code above 16.

.. figure:: plots/trim_transfer.png

   VREF against the trim code, trim_range bench.

6. Start-up and settling
========================

With fast_settle held, VREF follows vref_raw through the closed switch
and is within 1 % of its final value about 120 us after the supply
passes 1.6 V, at every corner and after a 200 us brown-out as well.
During injection vref_raw and VREF rise well above their final value
(about 1.35 V at tt with a 10 us ramp) before the loop takes over, as
the curve below shows. With fast_settle low, the start-up closes the
same switch while it injects and holds it for a short time after, with
the same settling.

The core current comes within 10 % of its final value only 138 to
166 us after the supply passes 1.6 V, and 129 to 175 us after a dip to
0.6 V, against 100 us. The enlarged current setter settles with a time
constant of about 47 us after injection, set by the gate capacitance on
its gate line. The whole-macro run counts 1 to 3 errors for the same
reason: VREF still moves 0.67 to 0.88 mV across the fast_settle release.
Both are open, each with three recorded attempts.

.. figure:: plots/startup.png

   Power-up with fast_settle held and a 10 us supply ramp, settle bench.

7. Behavioural model
====================

model/vref.va is a Verilog-A model of the normal-mode output and the
buffered test reading, compiled with OpenVAF. Its equations are

* vptat = n_eff(T) UT ln K(code), with ln K(code) = ln_k16 +
  ln(S(code) / S(16)) and S the upper device's unit count,
* VCTAT = vgs_ct + tc_c1 dT + tc_c2 dT^2 + eta (vptat - vptat(16)),
* vref_raw = (VCTAT + vptat)(1 + line (vdd - vdd_nom)),
* VREF = vref_raw through a single pole at f_lpf.

The model bench fits the parameters at each corner to short runs of the
extracted leaves (a sweep at 0, 35 and 70 C, codes 16 and 31, both
supply ends, a test-mode reading and an .ac run), runs the compiled
model and compares its VREF from 0 to 70 C with the extracted core's.
The table below gives the fitted parameters of the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - n_eff
     - 1.152
     - 1.142
     - 1.161
   * - ln_k16
     - 5.252
     - 5.355
     - 5.162
   * - eta
     - 0.217
     - 0.217
     - 0.217
   * - vgs_ct (mV)
     - 601.1
     - 617.3
     - 584.5
   * - line (ppm/V)
     - 59
     - 193
     - 71
   * - f_lpf (Hz)
     - 12.5
     - 11.3
     - 16.4

8. Layout and views
===================

The core is drawn by one Magic Tcl script on the kit's device
generators (layout/vref_core.tcl, ``make layout``). The PTAT stack's
units are interleaved common-centroid with dummy columns at both ends,
in one p-well in deep n-well, and the trim fingers are spread
symmetrically about the array's centre. The mirror legs and the current
setter are common-centroid rows with dummies. The MIM capacitor sits
over a vss shield away from vdd wiring. The core passes DRC (the kit's
KLayout deck and Magic's rules) and LVS for every leaf and for
vref_core, and measures 43,391 um^2.

.. figure:: layout.png

   The drawn core (``make pictures``, from the built GDS).

The views below are built from the sources by ``make all``; none of them
is committed.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - View
     - Built file
   * - Layout of the core and its leaves
     - build/layout/vref_*.gds
   * - Test logic as kit cells, for simulation
     - build/logic/vref_logic.sp
   * - Compiled behavioural model
     - build/model/vref.osdi

9. Rows not met
===============

The rows below are missed and stand in signoff/pending with their best
figures. Each has three recorded attempts in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Row
     - Limit
     - Best figure
   * - startup
     - 100 us
     - 166.4 us at slow_cold, 10 us ramp (extracted leaves)
   * - startup_dip
     - 100 us
     - 174.5 us at slow_cold (129.1 to 174.5 us over the corners)
   * - function_typical
     - 0 errors
     - 1 error at tt
   * - function
     - 0 errors
     - 3 errors at fast_hot (1 to 3 over the corners)

The stretch row tc_stretch (60 ppm/C) is missed at tt (70.6) and
slow_cold (90.0).
