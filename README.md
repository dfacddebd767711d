# suwa-vref

suwa-vref is a sub-microamp, all-MOSFET voltage reference hard macro on
SKY130 (sky130A) for the power-management chip of a wireless sensor node.
It stays on beside the node's logic, so its main figures are supply
rejection (at least 50 dB from 10 kHz to 10 MHz, held from 1.6 to
1.98 V and 0 to 70 C) and supply current (at most 300 nA at tt, 1.8 V,
27 C).

A cascode PMOS mirror, self-biased by a resistor-less current setter,
feeds a PTAT stack of two unequal nfet_01v8 whose bodies are tied to their
common gate in an isolated p-well inside deep n-well. A wide lvt follower
in the same p-well drives that gate, and a capacitor across it keeps the
loop stable at every trim code. A diode-connected CTAT device on the
stack's middle node adds VGS, a MOS pseudo-resistor with a slowly biased
gate filters the result into a MIM capacitor, and a five-bit thermometer
trim switches fingers of the stack's upper device. A start-up that senses
the loop current injects a bounded current into the mirror. After a
supply check that latches, it closes a switch across the pseudo-resistor
for a count of 70 to 150 us, and no supply dip can reopen that count. A
clamp pulls vptat down whenever vref_raw stands an lvt threshold above
vref, so a dip's return cannot pump the filter. A test buffer, entered by
a serial key, reads the core's nodes for production trim.

The whole macro is drawn in Magic, one short script a cell on shared
procedures (layout/), and assembled in vref_top with the test logic
routed by the stock OpenROAD flow (doc/layout.png, made from the built
GDS by `make pictures`). Every bench simulates the extracted core
leaves, mux and buffer; the test logic and the wiring between the
blocks stay schematic there, and the whole extracted macro, logic cells
included, is checked by its own configuration. A Verilog-A model of the
output (model/vref.va) takes its parameters from block runs at each
corner, and the trim procedure runs on it as on transistors.
doc/datasheet.rst is the macro's datasheet.

## 1. Block diagram

```
 vdd ──┬──────────────┬──────────────────────────────────┬─────────────┐
   ┌───┴───────┐  ┌───┴────────────────────┐               │  ┌──────────┴──┐
   │ startup   │─▶│ mirror: lvt cascode    │ legs A B C P   │  │ vref_logic  │◀─ rst_n, test_clk,
   │ senses    │  │ mirror, current setter │──┬──┬──┬──┐    │  │ testctl and │   test_data,
   │ n1, holds │  │ m1 to m4 (substrate)   │  │  │  │  │    │  │ trimdec on  │   fast_settle,
   └───────────┘  └────────────────────────┘  │  │  │  │    │  │ hd cells    │◀─ trim[4:0]
                                             │  │  │  │    │  └┬───┬───┬───┬┘
          therm[30:0] ┌───────────────────┐  │  │  │  │    │   │   │   │ settle
          ───────────▶│ ptat: body-tied   │◀─┘  │  │  │    │   │   │   ▼
                      │ stack in DNW,     │◀────┘  │  │    │   │  ┌──────────────────┐
                      │ follower on gate  │        │  └────┼───┼─▶│ lpf: pseudo-R ∥  │──▶ vref
                      └────────┬──────────┘  ┌────┐│       │   │  │ switch, MIM cap  │
                         vptat ├────────────▶│ctat│◀┘       │   │  └────────▲─────────┘
                               │   vref_raw  └─┬──┘         │   │           │
                               │             ├────────────┼───┼───────────┘
                               ▼             ▼            │   │ test_mode, sel
                         ┌──────────────────────────┐     │   │
                         │ mux: vref_raw, vptat,    │◀────┴───┘
                         │ CTAT replica             │
                         └────────────┬─────────────┘
                                      ▼
                         ┌──────────────────────────┐
                         │ buffer: two-stage Miller │──▶ test_out (10 pF)
                         └──────────────────────────┘
```

## 2. Results at the corners

Every figure below comes from one run of `.ci/run` in a fresh clone of
commit dea00c4 with an empty HOME, which ended SIGNOFF PASS on all five
configurations (vref, vref_core, vref_mux, vref_buffer, vref_top) in
37.2 minutes. The
drawn core's leaves (start-up, mirror, PTAT stack, CTAT device, filter)
are simulated from their extracted layouts, and the core's wiring, the
mux, the buffer and the test logic from their schematics. The last column
says which. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.6 V, 0 C)
and fast_hot (ff, 1.98 V, 70 C). A row over several ramps, cases or
samples shows its worst figure (or its range) at each corner.
doc/datasheet.rst gives the same run's figures with its curves.

| Row | Figure | Limit | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|---|
 | tc | TC after trim at the corner, box 0 to 70 C | at most 150 ppm/C | 39.67 | 73.46 | 38.19 | extracted leaves, mux and buffer | 
 | line | line sensitivity, 1.6 to 1.98 V | at most 1 %/V | 0.008474 | 0.0101 | 0.004153 | extracted leaves | 
 | vref_min | VREF at code 16, corner supply | at least 400 mV | 782.6 | 800 | 766.7 | extracted leaves | 
 | psrr | least rejection, 10 kHz to 10 MHz, codes 0, 16, 31 | at least 50 dB | 69.7 | 69.27 | 70 | extracted leaves | 
 | psrr_10k_stretch | rejection at 10 kHz | stretch, 70 dB | 73.78 | 71.57 | 75 | extracted leaves | 
 | idd | supply current, whole macro, normal mode | at most 300 nA | 223.1 | | | extracted leaves, mux and buffer, schematic logic | 
 | settle | fast_settle held, worse of power-up and brown-out, 10 us and 1 ms ramps | at most 200 us | 59.79 | 131.2 | 22.33 | extracted leaves | 
 | trim | VREF error after trim, 30 samples | within 1 % | -0.3551 to 0.37 | | | extracted leaves, mux and buffer | 
 | trim_span_low | VREF at code 0 against code 16 | -7.5 % | -8.872 | -8.013 | -9.289 | extracted leaves, schematic logic | 
 | trim_span_high | VREF at code 31 against code 16 | +7.5 % | 8.424 | 7.526 | 9.585 | extracted leaves, schematic logic | 
 | trim_step_max | largest step | 0.75 % | 0.635 | 0.5795 | 0.6607 | as above | 
 | trim_step_min | smallest step | 0.25 % | 0.4533 | 0.412 | 0.4533 | as above | 
 | function_typical | errors in the whole-macro run at tt | 0 | 0 | | | extracted leaves, schematic rest | 
 | function | errors in the whole-macro run | 0 | 0 | 0 | 0 | extracted leaves, schematic rest | 
 | startup | core current within 10 %, 10 us and 1 ms ramps | at most 100 us | 27.39 | 38.1 | 23.06 | extracted leaves | 
 | startup_static | start-up current once running | at most 1 nA | 0.09559 | 0.2199 | 0.3478 | extracted leaves | 
 | model | worst gap between the model's VREF and the extracted core's, codes 0, 16, 31 and the picked code, 10 to 60 C | at most 1.5 mV | 0.7936 | 0.8512 | 0.6158 | model against extracted leaves | 
 | logic_bench | failed checks of the logic's self-checking bench | 0 | 0 | | | RTL in Icarus | 
 | logic_reset | outputs unknown after reset | 0 | 0 | | | RTL in Icarus | 
 | flow_route | route violations, stock OpenROAD flow | 0 | 0 | | | routed logic | 
 | flow_setup | worst setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 15.69 | | | routed logic | 
 | flow_hold | worst hold slack, same | at least 0 ns | 0.182 | | | routed logic | 
 | buffer_stability | buffer phase margin into 10 pF | at least 60 deg | 67.73 | 70.24 | 64.43 | extracted mux and buffer | 
 | flow_slew (own) | max-transition violations of the routed logic, 1 ns input edges | 0 | 0 | | | routed logic | 
 | flow_cap (own) | max-capacitance violations | 0 | 0 | | | routed logic | 
 | flow_fanout (own) | max-fanout violations (SDC limit 10) | 0 | 0 | | | routed logic | 
 | setter_relax (own) | time constant of leg A after a 0.2 nA step into gp | at most 25 us | 11 | 11.53 | 10.93 | extracted leaves | 
 | startup_overshoot (own) | VREF's largest excess after the supply passes 1.6 V, fast_settle held | at most 5 % | 2.44 | 2.661 | 2.865 | extracted leaves | 
 | settle_mismatch (own) | settle, 10 us ramp, 10 mismatch samples | at most 200 us | | 121.6 to 145.3 | | extracted leaves | 
 | overshoot_mismatch (own) | startup_overshoot over the same samples | at most 5 % | | 1.789 to 3.628 | | extracted leaves | 
 | brownout_overshoot (own) | the same with fast_settle low, ramps of 10 us, 1 ms, 5 ms, plain or paused at 1.0 V | at most 5 % | 0.4746 | 2.489 | 0.4852 | extracted leaves | 
 | brownout_settle (own) | fast_settle low, settling to 1 %, the same ramps | at most 200 us | 79.03 | 134.9 | 70.38 | extracted leaves | 
 | supply_step (own) | VREF's move within 500 us of steps across 1.6 to 1.98 V in 1 us, 300 us, 700 us and 1.5 ms after a power-up | at most 0.38 % | 0.01148 | 0.01054 | 0.0123 | extracted leaves | 
 | dip_settle (own) | settling after a dip to 0.6 or 0.9 V of 50 or 500 us, fast_settle low | at most 200 us | 0 | 0 | 0 | extracted leaves | 
 | dip_excess (own) | VREF's largest rise after the same dips | at most 5 % | 0.1394 | 0.8012 | 0.0365 | extracted leaves | 
 | startup_dip (own) | restart after a dip to 0.6 V | at most 100 us | 19.41 | 19.16 | 20.72 | extracted leaves | 
 | startup_static_mismatch (own) | start-up current 1.3 to 1.5 ms after a 10 us ramp, 8 mismatch samples at ff, 1.98 V, 0 and 70 C | at most 1 nA | | | 0.009128 to 0.353 | extracted leaves | 
 | startup_latch_mismatch (own) | supply check latched in the same samples (1 latched) | 1 | | | 1 in every sample | extracted leaves | 
 | bias_ratio (own) | leg A current, 70 C against 0 C | 1.0 to 1.2 | 1.084 | 1.099 | 1.074 | extracted leaves | 
 | bias_current (own) | leg A current | 9.69 to 14.53 nA at tt | 11.21 | | | extracted leaves | 
 | bias_unique (own) | gap between two start states | at most 1 % | 0.000446 | 0.004563 | 0.001325 | extracted leaves | 
 | follower_stability (own) | follower loop phase margin, codes 0 and 31 | at least 45 deg | 49.18 | 46.56 | 51.61 | extracted leaves | 
 | idd_mismatch (own) | supply current, worst of 30 samples | at most 300 nA | 197.4 to 261.7 | | | extracted leaves, mux and buffer, schematic logic | 
 | buffer_follow_low (own) | follower error at 0.1 V | within 2 mV | 0.3659 | 0.4285 | 0.3026 | extracted mux and buffer | 
 | buffer_follow_high (own) | follower error at 0.9 V | within 2 mV | 0.1972 | 0.2679 | 0.1206 | extracted mux and buffer | 
 | buffer_settle (own) | buffer settling to 0.05 % | at most 200 us | 70.94 | 84.32 | 60.07 | extracted mux and buffer | 
 | buffer_off (own) | buffer and mux current, test mode off | at most 1 nA | 0.02291 | 0.02154 | 0.03759 | extracted mux and buffer | 
 | decoder_lines (own) | thermometer lines of the decoder that read wrong, 32 codes | 0 | 0 | 0 | 0 | logic on transistors (schematic) | 
 | decoder_mode (own) | codes at which the decoder leaves normal mode | 0 | 0 | 0 | 0 | logic on transistors (schematic) | 

The drawn core passes DRC (the kit's KLayout deck and Magic's full rules)
and LVS for every leaf and for vref_core, and its area is 47,183 um^2.
The stretch row tc_stretch (60 ppm/C) is met at tt (39.7 ppm/C at code
16) and fast_hot (38.2 at code 20) and missed at slow_cold by 13.5 ppm/C
(73.5 at code 12): the ss process raises VREF, the trim takes it down to
code 12, and there the box over 0 to 70 C holds more curvature (design
notes, note 34).

### 2.0 Centring and TC at fixed codes

The core is centred so that zero TC at tt falls at code 16 (CTAT device
0.8/3.9 um, note 34), and the trim target is the extracted core's VREF
at code 16, tt, 27 C: 782.62 mV. The model bench of the same run swept
the extracted core at fixed codes (10 C steps, 0 to 70 C): box TC of
157.6, 39.7 and 197.9 ppm/C at codes 0, 16 and 31 at tt (230.5, 63.6 and
194.7 at slow_cold, 203.1, 38.6 and 191.1 at fast_hot). The datasheet
draws the three tt curves. Its model
gaps at codes 0, 16 and 31 are 0.79, 0.12 and 0.02 mV at tt, 0.85, 0.21
and 0.04 at slow_cold and 0.62, 0.03 and 0.07 at fast_hot, and 0.12,
0.38 and 0.03 mV at the codes that the trim picked on the core (16, 12
and 20).

That run ended SIGNOFF PASS for signoff/vref.toml, with the fault check
passing (4 of 4 faults caught, the model's model_base_units among them), and
SIGNOFF PASS for signoff/vref_core.toml (DRC, LVS, extraction, the
psrr bench on the extracted core and its layout fault). The parts not
built yet stand in signoff/pending (section 5).

settle and brownout_settle are aimed at 150 us or less at every
corner, and both stay at 134.9 us or less. The start-up's supply check
latches in every one of 8 mismatch samples at ff, 1.98 V, 0 and 70 C,
and the start-up then draws at most 0.35 nA (design notes, note 40).

`make dips` at 9cdab9a (doc/dips.rst) ran dips to 0.3, 0.6, 0.9 and
1.2 V for 10, 50 and 500 us at the three corners on the extracted
leaves: every case but one settled within 68.6 us and rose at most
0.801 %. The dip to 0.3 V for 500 us at tt rose 1.51 % and settled in
127.3 us; no row bounds that case, and the datasheet (section 6, start-up
and settling) gives its cause and says that other loads or dip times,
not run here, can raise VREF by several percent.
`make crossings` at a9758bf (doc/crossings.rst) missed four rows at
crossings of the ranges: follower_stability (43.2 deg at ff, 0 C,
1.98 V), startup_static (3.6 nA at ss, 70 C, 1.98 V), the overshoot over
mismatch (8.0 % at ff, 0 C, 1.98 V) and bias_current at ss, 0 C, 1.5 V
(a tt-only row judged there for the record).

The noise bench (benches/noise.sp, a plain .noise deck of the core at
code 16 with fast_settle low; no row judges it, so `signoff run` leaves
it out) ran by `signoff sim` at dea00c4 on the extracted leaves: the
output noise is 35.4, 35.4 and 36.2 uV rms from 0.1 to 10 Hz and 23.5,
19.7 and 28.1 uV rms from 10 Hz to 10 MHz at tt, slow_cold and
fast_hot, with 75.3 nV/sqrt(Hz) at 1 kHz at tt (datasheet, section 4).

### 2.1 Mismatch at tt

The same run drew 30 mismatch samples at tt. Before trim VREF lies from
-0.94 % to +1.53 % of the target (sigma 0.60 %); the procedure picks
codes 13 to 17, and every sample then ends from -0.36 % to +0.37 % of
the target (sigma 0.20 %). The supply current of the 30 samples lies
from 197.4 to 261.7 nA.

`make mismatch` (TC after trim over 30 samples) and `make trim-model`
(300 parts on the model, doc/trim_model.rst) were not run on this
design: the model's fit now takes 15 operating points a part, about
1.5 CPU-minutes, so the 300 parts need some 7 CPU-hours. Their records
describe the design of commits 2b01599 and 84d98dc, and the comparison
of model and transistor codes over the CI run's 30 samples is not made
yet.

## 3. Pins

The macro's pins are listed below. Digital inputs swing between vss and
vdd.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.6 to 1.98 V |
| vss | ground | |
| vref | output | filtered reference for an nfet gate of about 10 um^2 with its source and body on vss. Capacitance from vref to vdd, such as a pfet gate whose channel sits on vdd, couples the supply into vref, and the supply rejection figures do not cover it. |
| trim4 to trim0 | input | trim code, static; code 16 is untrimmed and VREF rises with the code |
| fast_settle | input | active high, closes the switch across the pseudo-resistor |
| rst_n | input | asynchronous reset of the test logic, active low; held low while the supply comes up (the chip's power-on reset) |
| test_clk, test_data | input | serial test interface, data sampled on the rising edge, 10 MHz at most |
| test_out | output | buffer output in test mode, pulled to vss otherwise |

Test mode is entered by the 16-bit key 16'hC6A5, most significant bit
first, sent as the first frame after reset. Any other first frame locks
the logic out until rst_n is asserted. In test mode each 4-bit frame is a
command: bits 1 and 0 select the mux input (00 vref_raw, 01 vptat, 10 CTAT
replica, 11 no change) and bit 3 leaves test mode.

## 4. Using the project

The sign-off tool `signoff` is required; it is installed on the project's
machines. Its last line is the verdict, and only SIGNOFF PASS is signed
off. The other tools (ngspice, Magic, Netgen, KLayout, Yosys and the
sky130A kit at $PDK_ROOT) come with the same machines.

Set-up on a fresh machine:

```
python3 -m pip install -r requirements.txt
make all
```

`make all` builds the test logic's netlist, runs the stock flow on it,
draws every cell and the macro (GDS and LEF in build/layout) and
compiles the model. The targets below run the checks and the records that
are too long for CI.

| Target | What it runs |
|---|---|
| `make test` | the unit tests of the trim procedure, the model fit, the crossings record, the flow script and the logic bench's summaries |
| `make logic-bench` | the test logic's self-checking bench and reset test in Icarus |
| `make signoff` | `signoff run` on every configuration in signoff/, as CI runs them |
| `make sim BENCH=line CORNER=tt` | one bench at one corner |
| `make crossings` | each block's shortest bench at the crossings of the ranges, written to doc/crossings.rst |
| `make dips` | the dip bench at 0.3 to 1.2 V by 10 to 500 us at the three corners, written to doc/dips.rst |
| `make mismatch` | the tc bench over 30 mismatch samples at tt, on the extracted leaves |
| `make trim-model` | the trim procedure on the model for 300 mismatch parts at tt, written to doc/trim_model.rst |
| `make pictures` | doc/layout.png from the built GDS (needs the klayout Python module, $PYTHON_EXE) |
| `make plots` | the datasheet's curves in doc/plots from the run folders of a sign-off run (PLOT_SPEC, PLOT_RUN) |
| `make flow` | the test logic through the stock OpenROAD flow on sky130hd (build/flow), printing the route violations and the worst setup and hold slack over the slow and fast Liberty corners |

`.ci/run` installs the Python packages, builds, runs `make test` and
`signoff run` on every configuration in signoff/ (vref, vref_core,
vref_mux, vref_buffer and vref_top), and prints signoff/pending.

### 4.1 Benches and CPU time

The clean-clone CI run of 8209786 took 27.4 minutes (1641 s) on 8
cores, under the 30 minutes aimed at; the clean-clone runs of dea00c4
and 9cdab9a, with the same benches and the same figures, took 37.2 and
42.7 minutes, so the time varies with the machine's load by more than
the margin. The five sign-off runs start together: in the run of
8209786, signoff/vref.toml's spec check took 1048 s and its fault check
498 s, and the other configurations ran beside it. The table below sums
the run time of each bench's runs in that run, taken from the run
folders (a command bench's folder from its first to its last file),
with up to eight runs at a time on the 8 cores, so each figure includes
the sharing.

| Bench | Runs | Minutes |
|---|---|---|
| trim (command) | 30 | 21.1 |
| brownout | 18 | 14.5 |
| model (command) | 3 | 12.7 |
| idd | 31 | 12.4 |
| system | 3 | 12.3 |
| tc (command) | 3 | 10.6 |
| settle | 16 | 8.1 |
| trim_range | 3 | 6.9 |
| psrr | 3 | 6.8 |
| startup | 9 | 6.4 |
| dip | 12 | 4.8 |
| startup_check | 16 | 4.7 |
| supply_step | 9 | 3.9 |
| bias | 3 | 3.9 |
| line | 3 | 3.7 |
| loop | 3 | 1.9 |
| flow (command) | 1 | 1.3 |
| decoder | 3 | 0.9 |
| logic (command) | 1 | 0.4 |
| buffer | 3 | 0.1 |
| psrr of vref_core | 3 | 7.4 |

## 5. Open items

signoff/pending lists every row that is not met yet and every part that
is not built yet, each with its reason and figure.

- The design review (section 8) leaves four findings open: a supply
  step inside a slow ramp at fast_hot (RV4), the follower loop's margin
  at ff, 0 C (RV5, 43.2 deg extracted), the start-up's 3.6 nA at ss,
  70 C, 1.98 V (RV7) and the overshoot over mismatch at ff, 0 C (RV8).
- `make mismatch` at 4a3e3a4: TC after trim 37.3 to 62.9 ppm/C over 28
  of 30 samples; samples 18 and 28 are listed misses, a sweep point on
  the zero-current state (design notes, note 39); the tc command now
  solves such a point again from its live neighbour (note 41), and
  `make mismatch` has not been run since. `make trim-model` has not
  been run on the new model (about 7 CPU-hours).
- CI took 27.4 minutes in the run of 8209786 but 37.2 and 42.7 minutes
  in the runs of dea00c4 and 9cdab9a with the same benches, so the
  30 minutes aimed at are not yet held; listed in signoff/pending.
- The block configurations give mux_leak 0.029, 0.0024 and 0.88 pA,
  buffer_margin 67.7, 70.2 and 64.4 deg (tt, slow_cold, fast_hot), and
  macro_idd 223.3 nA on the whole extracted macro at tt.
- The layout script is about 1,100 lines, more than the one short script
  that the plan asks for.
- Leg P's cascode keeps 90 mV over its VDSsat at slow_cold, code 31,
  short of the 100 mV that the plan asks of every mirror device.

## 6. Documents

- doc/datasheet.rst: the macro's datasheet, with the curves in doc/plots
  (`make plots`).
- doc/trim_model.rst: the trim of 300 mismatch parts on the model
  (`make trim-model`).
- doc/design_review.rst: the review findings and what covers each.
- doc/design_notes.rst: design failures met so far, with cause and fix.
- doc/crossings.rst: every figure of the last `make crossings` run.
- doc/dips.rst: every figure of the last `make dips` run.
- doc/layout.png: the drawn macro (`make pictures`).
