====================================================
suwa-vref: sub-microamp voltage reference for SKY130
====================================================

1. Description
==============

suwa-vref is an all-MOSFET voltage reference hard macro on SKY130
(sky130A) for the power-management chip of a wireless sensor node. It
stays on beside the node's logic and draws under 300 nA at tt, and its
output rejects supply noise by at least 50 dB from 10 kHz to 10 MHz.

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

The whole macro is drawn in Magic and delivered as a hard macro with
its GDS and LEF abstract. The test logic inside it is routed by the
stock OpenROAD flow.

Unless a figure names another run, every figure in this datasheet comes
from one run of the project's CI in a fresh clone of commit dea00c4, and
every curve is drawn from that run's folders by scripts/datasheet_plots.py
(``make plots``). The noise figures come from ``signoff sim`` of the
noise bench at the same commit, since no row judges them and a sign-off
run leaves that bench out.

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
     - filtered reference for an nfet gate of about 10 um^2 with its
       source and body on vss. Capacitance from vref to vdd, such as a
       pfet gate whose channel sits on vdd, couples the supply into vref,
       and the supply rejection figures do not cover it.
   * - trim4 to trim0
     - input
     - trim code, static; code 16 is untrimmed and VREF rises with the code
   * - fast_settle
     - input
     - active high, closes the switch across the pseudo-resistor
   * - rst_n
     - input
     - asynchronous reset of the test logic, active low; held low while
       the supply comes up (the chip's power-on reset)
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
     - an nfet gate of about 10 um^2 with its source and body on vss
     -
     -
   * - test_clk frequency (MHz)
     -
     -
     - 10

Capacitance from vref to vdd, such as a pfet gate whose channel sits on
vdd, couples the supply into vref, and the supply rejection figures do
not cover it.

4. Electrical characteristics
=============================

The table below gives every figure at the three corners. Figures come
from one run of the project's CI in a fresh clone of commit dea00c4
(``signoff run`` on all five configurations; each ended SIGNOFF PASS),
except the noise figures (``signoff sim`` of the noise bench at the
same commit). The drawn leaves, the mux and the buffer are simulated
from their extracted layouts, and the test logic from its schematic.
Every limit is met; no row judges the noise figures.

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
     - 782.6
     - 800.0
     - 766.7
     - extracted leaves
   * - TC after trim, box 0 to 70 C (ppm/C)
     - at most 150 (stretch 60)
     - 39.7
     - 73.5
     - 38.2
     - extracted leaves, schematic mux and buffer
   * - Code picked by the trim at the corner
     -
     - 16
     - 12
     - 20
     - as above
   * - Line sensitivity, 1.6 to 1.98 V (%/V)
     - at most 1
     - 0.0085
     - 0.010
     - 0.0042
     - extracted leaves
   * - Least supply rejection, 10 kHz to 10 MHz, codes 0, 16, 31 (dB)
     - at least 50
     - 69.7
     - 69.3
     - 70.0
     - extracted leaves
   * - Supply rejection at 10 kHz (dB)
     - stretch, 70
     - 73.8
     - 71.6
     - 75.0
     - extracted leaves
   * - Supply current, normal mode (nA)
     - at most 300 at tt
     - 223.1
     -
     -
     - extracted leaves, schematic rest
   * - Settling to 1 %, fast_settle held, 10 us and 1 ms ramps (us)
     - at most 200
     - 59.8
     - 131.2
     - 22.3
     - extracted leaves
   * - Settling to 1 %, fast_settle low, ramps of 10 us to 5 ms, plain or paused (us)
     - at most 200
     - 79.0
     - 134.9
     - 70.4
     - extracted leaves
   * - Overshoot after the supply passes 1.6 V, fast_settle held / low (%)
     - at most 5
     - 2.44 / 0.47
     - 2.66 / 2.49
     - 2.87 / 0.49
     - extracted leaves
   * - Core current within 10 % after power-up (us)
     - at most 100
     - 27.4
     - 38.1
     - 23.1
     - extracted leaves
   * - Restart after a dip to 0.6 V (us)
     - at most 100
     - 19.4
     - 19.2
     - 20.7
     - extracted leaves
   * - Settling after dips to 0.6 or 0.9 V of 50 or 500 us (us)
     - at most 200
     - 0
     - 0
     - 0
     - extracted leaves
   * - Largest rise of VREF after those dips (%)
     - at most 5
     - 0.14
     - 0.80
     - 0.037
     - extracted leaves
   * - Move of VREF after a 1.6 to 1.98 V step in 1 us (%)
     - at most 0.38
     - 0.0115
     - 0.0105
     - 0.0123
     - extracted leaves
   * - Start-up current once running (nA)
     - at most 1
     - 0.10
     - 0.22
     - 0.35
     - extracted leaves
   * - Start-up current once running, 8 mismatch samples at ff, 1.98 V, 0 and 70 C (nA)
     - at most 1
     -
     -
     - 0.009 to 0.35
     - extracted leaves
   * - Trim span at code 0 and 31 (%)
     - beyond -7.5 and +7.5
     - -8.87, +8.42
     - -8.01, +7.53
     - -9.29, +9.59
     - extracted leaves, schematic logic
   * - Largest and smallest trim step (%)
     - at most 0.75, at least 0.25
     - 0.635, 0.453
     - 0.580, 0.412
     - 0.661, 0.453
     - extracted leaves, schematic logic
   * - Follower loop phase margin, codes 0 and 31 (deg)
     - at least 45
     - 49.2
     - 46.6
     - 51.6
     - extracted leaves
   * - Buffer phase margin into 10 pF (deg)
     - at least 60
     - 67.7
     - 70.2
     - 64.4
     - extracted mux and buffer
   * - Buffer and mux current, test mode off (nA)
     - at most 1
     - 0.023
     - 0.022
     - 0.038
     - extracted mux and buffer
   * - Buffer follower error at 0.1 V and 0.9 V (mV)
     - within 2
     - 0.37, 0.20
     - 0.43, 0.27
     - 0.30, 0.12
     - extracted mux and buffer
   * - Buffer settling to 0.05 % into 10 pF (us)
     - at most 200
     - 70.9
     - 84.3
     - 60.1
     - extracted mux and buffer
   * - Leg A current (nA)
     - 9.69 to 14.53 at tt
     - 11.21
     -
     -
     - extracted leaves
   * - Leg A current, 70 C against 0 C
     - 1.0 to 1.2
     - 1.084
     - 1.099
     - 1.074
     - extracted leaves
   * - Errors in the whole-macro run
     - 0
     - 0
     - 0
     - 0
     - extracted leaves, schematic rest
   * - Gap between the model's VREF and the core's, codes 0, 16, 31 and the picked code (mV)
     - at most 1.5
     - 0.79
     - 0.85
     - 0.62
     - model against extracted leaves
   * - Output noise density at 10 Hz, 1 kHz, 100 kHz (nV/sqrt(Hz))
     - none
     - 6228, 75.3, 1.36
     - 5691, 59.0, 1.19
     - 6763, 97.3, 1.80
     - extracted leaves, noise bench
   * - Integrated output noise, 0.1 to 10 Hz and 10 Hz to 10 MHz (uV rms)
     - none
     - 35.4, 23.5
     - 35.4, 19.7
     - 36.2, 28.1
     - extracted leaves, noise bench

The supply current is specified at tt. At the ss corner it is far
higher, because the kit's ss model gives the test logic's delay cells
(sky130_fd_sc_hd__dlygate4sd3_1) a large off-state leakage.

The settling and start-up figures with a 1 ms ramp are 0 at every
corner, because VREF and the core current are already within their
bands when the supply passes 1.6 V. Over 30 mismatch samples at tt the
supply current lies from 197.4 to 261.7 nA (every sample within
300 nA) and the VREF error after trim from -0.36 % to +0.37 % (sigma
0.20 %, every sample within 1 %). Over 10 mismatch samples at slow_cold
with a 10 us ramp, settling takes 121.6 to 145.3 us and the overshoot
is 1.79 to 3.63 %. In 8 mismatch samples at ff, 1.98 V, 0 and 70 C the
start-up's supply check latches in every sample. Rows marked tt alone
are judged at tt. ``make dips`` (doc/dips.rst) and ``make crossings`` (doc/crossings.rst) record the
wider cases; the crossings miss four rows, listed in section 9.

Below 13.6 Hz, the filter's pole at tt, the pseudo-resistor's own
noise dominates: the 0.1 to 10 Hz figure is of the order of the kT/C
of the 4.7 pF filter capacitor (30 uV rms at 27 C). Above the pole the filter
removes vref_raw's noise at 20 dB a decade.

.. figure:: plots/vref_temperature.png

   VREF against temperature at the code picked at 27 C, tc bench.

.. figure:: plots/vref_codes.png

   VREF against temperature at fixed codes 0, 16 and 31 at tt, from the
   model bench's sweeps of the extracted core.

.. figure:: plots/psrr.png

   Supply rejection at VREF, the least of codes 0, 16 and 31, psrr bench.

.. figure:: plots/noise.png

   Output noise density of VREF at code 16, fast_settle low, noise bench.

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
15.69 ns setup and 0.182 ns hold.

5.2 Trim procedure
------------------

The trim target is 782.62 mV, the extracted core's VREF in normal mode
at code 16, tt, 1.8 V and 27 C (spice/vref_target.sp). The core is
centred so that its zero TC at tt falls at code 16 (0.8/3.9 um CTAT
device, design notes, note 34), so a typical part trims to code 16. The
procedure reads test_out (mux on vref_raw, buffer into 10 pF) at 27 C
and finds the code by successive approximation over the five bits, then
takes the nearer of the two codes that bracket the target. It needs
five or six readings a part.

Over the CI run's 30 mismatch samples at tt (trim bench, transistors)
the error before trim lies from -0.94 % to +1.53 % (sigma 0.60 %), the
codes picked from 13 to 17, and the error after trim from -0.36 % to
+0.37 % (sigma 0.20 %). The TC after trim over 30 samples (``make
mismatch``) and the trim of 300 parts on the model (``make trim-model``,
doc/trim_model.rst) were not run again on this design; the record in
doc/trim_model.rst describes the design of commit 84d98dc.

.. figure:: plots/trim_transfer.png

   VREF against the trim code, trim_range bench.

6. Start-up and settling
========================

A current-sensing start-up injects into the mirror through bounded
injectors until the loop conducts. While the core settles, a hold
switch ties VREF to vref_raw across the pseudo-resistor; it closes once
a supply check has latched and opens after a count on a fraction of the
loop current, 175, 248 and 108 us after a 10 us ramp at tt, slow_cold
and fast_hot, and the start-up then draws nothing but leakage. With
fast_settle held, VREF is within 1 % of its final value 60, 131 and
22 us after the supply passes 1.6 V at tt, slow_cold and fast_hot;
with fast_settle low, 79, 135 and 70 us over
ramps of 10 us to 5 ms, plain or paused at 1.0 V. The core current is
within 10 % 23 to 38 us after the supply passes 1.6 V.

Supply dips while the core runs, to 0.6, 0.9 or 1.2 V for 10, 50 or
500 us or to 0.3 V for 10 or 50 us, with fast_settle low, leave VREF
within 1 % of its value before the dip within 69 us of the supply
passing 1.6 V again, and raise it by at most 0.801 % (``make dips`` at
commit 9cdab9a, extracted leaves, doc/dips.rst). After a dip to 0.3 V
for 500 us the supply check latches again while vref_raw is still
coming down from its overshoot, and VREF follows part of it: at tt it
rose 1.51 % and was within 1 % after 127.3 us in that run. The same
case with vref_raw and the hold written out (a probe, not a row) shows
vref_raw 22 % above its settled value at its peak and still 4 % above
when the hold closes, 94 us after the supply's return. No row
bounds this case; how far VREF rises depends on how far vref_raw has
come down when the check latches, so with another load on vref or
another time of the dip it can rise by several percent (such cases
were not run here). A supply step
from 1.6 to 1.98 V in 1 us, 300 us to 1.5 ms after a power-up, moves
VREF by at most 0.013 %.

.. figure:: plots/startup.png

   Power-up with fast_settle held and a 10 us supply ramp, settle bench.

7. Behavioural model
====================

model/vref.va is a Verilog-A model of the normal-mode output and the
buffered test reading, compiled with OpenVAF. With x = ln(S(code) /
S(16)), S the upper device's unit count, and dT = T - 27 C, its
equations are

* vptat = UT (n ln_k16 + n x + k2 x^2 + k3 x^3): the stack's law
  n ln K, bent by k2 and k3 as a smaller upper device nears moderate
  inversion,
* VCTAT = vgs_ct + eta dp + eta2 dp^2, with dp = vptat - vptat(16)
  the move that raises the CTAT device's threshold through its body,
* each of n, n ln_k16, k2, k3, vgs_ct, eta and eta2 a parabola in dT,
* vref_raw = (VCTAT + vptat)(1 + line (vdd - vdd_nom)),
* VREF = vref_raw through a single pole at f_lpf.

The model bench fits the parameters at each corner to short runs of the
extracted leaves (operating points at codes 0, 8, 16, 24 and 31, each at
0, 35 and 70 C, both supply ends, a test-mode reading and an .ac run),
runs the trim procedure on the core, and compares the compiled model's
VREF with the extracted core's at codes 0, 16, 31 and the picked code,
at 10 to 60 C by 10 C, temperatures that the fit did not use. The table
below gives the fitted terms at 27 C and the gaps of the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - n_eff
     - 1.169
     - 1.157
     - 1.179
   * - ln_k16
     - 5.119
     - 5.217
     - 5.037
   * - k2, k3
     - -0.0062, -0.00075
     - -0.0033, -0.0016
     - -0.0079, -0.00027
   * - eta
     - 0.220
     - 0.220
     - 0.219
   * - vgs_ct (mV)
     - 627.7
     - 642.1
     - 612.6
   * - line (ppm/V)
     - -87
     - -119
     - -48
   * - f_lpf (Hz)
     - 13.6
     - 10.5
     - 17.7
   * - Gap at codes 0, 16, 31 (mV)
     - 0.79, 0.12, 0.02
     - 0.85, 0.21, 0.04
     - 0.62, 0.03, 0.07
   * - Picked code and its gap (mV)
     - 16, 0.12
     - 12, 0.38
     - 20, 0.03

8. Layout and views
===================

The macro measures 219.9 x 415.4 um (91,351 um^2). Each cell is drawn
by a short Magic Tcl script on the kit's device generators, on
procedures that the scripts share (layout/), with placement and wiring
by coordinates. The PTAT stack's units are interleaved common-centroid
with dummy columns at both ends, in one p-well in deep n-well, and the
mirror legs and the current setter are common-centroid rows with
dummies. The buffer's input pair (four 15/20 um units a side, ABBA over
BAAB) and its load mirror (ABBAABBA) are common-centroid with dummies,
and its Miller capacitor stands over 9 um from any supply wire. The
filter's MIM capacitor sits over a vss shield away from vdd wiring.
vref_top places the core, the mux, the buffer and the routed test
logic, whose pins the flow places over the core's thermometer lines.
Every cell and the macro pass DRC (the kit's KLayout deck and Magic's
full rules) and LVS; the macro's LVS takes the routed netlist of the
logic.

.. figure:: layout.png

   The drawn macro, with the buffer at the top left, the mux beside it,
   the routed test logic at the top right and the core below
   (``make pictures``, from the built GDS).

The pins lie on the macro's edges as listed below, in um from its
lower-left corner (the LEF's origin).

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 52

   * - Pin
     - Layer
     - Edge
     - Position
   * - vss
     - met4
     - left
     - y 242.34 to 243.94
   * - vdd
     - met4
     - left
     - y 244.54 to 246.14
   * - test_out
     - met4
     - left
     - y 252.34 to 252.74
   * - vref
     - met4
     - right
     - y 151.24 to 151.64
   * - rst_n, test_clk, test_data, fast_settle
     - met3
     - right
     - y 287.03, 289.07, 291.11, 293.15 (0.3 um tall, from the lower edge)
   * - trim4, trim3, trim2, trim1, trim0
     - met3
     - right
     - y 295.19, 297.23, 299.27, 301.31, 303.35 (0.3 um tall)

The views below are built from the sources by ``make all``, except the
extracted netlist (``signoff extract signoff/vref_top.toml``); none of
them is committed.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - View
     - File
   * - SPICE schematic of the macro and its blocks
     - spice/vref_top.sp and spice/vref_*.sp
   * - Extracted netlist of the macro
     - build/extracted/vref_top.spice
   * - Layout
     - build/layout/vref_top.gds (and each cell's GDS)
   * - LEF abstract
     - build/layout/vref_top.lef
   * - Verilog-A model and its compiled form
     - model/vref.va, build/model/vref.osdi
   * - RTL of the test logic
     - rtl/vref_logic.sv, rtl/vref_testctl.sv, rtl/vref_trimdec.sv
   * - Routed netlist of the test logic
     - build/flow/orfs/results/sky130hd/vref_logic/base/6_final.v, and in
       SPICE build/logic/vref_logic_routed.sp

9. Rows not met
===============

Every row of the specification is met at the three sign-off corners.
The stretch row tc_stretch (60 ppm/C) is missed at slow_cold (73.5
ppm/C): the ss process raises VREF, the trim takes it down to code 12,
and there the box over 0 to 70 C holds more curvature (design notes,
note 34). ``make crossings`` at commit a9758bf (doc/crossings.rst)
missed four rows at crossings of the ranges: the follower loop's phase
margin (43.2 deg at ff, 0 C, 1.98 V), the start-up current once running
(3.6 nA at ss, 70 C, 1.98 V), the overshoot over mismatch (8.0 % at ff,
0 C, 1.98 V) and the leg A current at ss, 0 C, 1.5 V (a tt-only row
judged there for the record). They stand in signoff/pending.
