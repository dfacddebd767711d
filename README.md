# suwa-vref

suwa-vref is a sub-microamp, all-MOSFET voltage reference hard macro on
SKY130 (sky130A) for the power-management chip of a wireless sensor node.
It stays on beside the node's logic, so its main figures are supply
rejection (at least 50 dB from 10 kHz to 10 MHz) and supply current (at
most 300 nA), held from 1.6 to 1.98 V and 0 to 70 C.

A cascode PMOS mirror, self-biased by a resistor-less current setter,
feeds a PTAT stack of two unequal nfet_01v8 whose bodies are tied to their
common gate in an isolated p-well inside deep n-well. A follower drives
that gate, and a capacitor across it keeps the loop stable at every trim
code. A diode-connected CTAT device on the stack's middle node adds VGS,
a MOS pseudo-resistor into a MIM capacitor filters the result, and a
five-bit thermometer trim switches fingers of the stack's upper device.
A start-up that senses the loop current injects into the mirror and
closes a switch across the pseudo-resistor while it does. A test buffer,
entered by a serial key, reads the core's nodes for production trim.

The core (start-up, mirror, PTAT stack, CTAT device and filter) is drawn
in Magic (doc/layout.png, made from the built GDS by `make pictures`),
and every bench simulates its extracted leaves. The mux, buffer and test
logic stay schematic. A Verilog-A model of the output (model/vref.va)
takes its parameters from block runs at each corner, and the trim
procedure runs on it as on transistors. doc/datasheet.rst is the
macro's datasheet.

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

## 2. Pins

The macro's pins are listed below. Digital inputs swing between vss and
vdd.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.6 to 1.98 V |
| vss | ground | |
| vref | output | filtered reference, CMOS gate loads only |
| trim4 to trim0 | input | trim code, static; code 16 is untrimmed and VREF rises with the code |
| fast_settle | input | active high, closes the switch across the pseudo-resistor |
| rst_n | input | asynchronous reset of the test logic, active low |
| test_clk, test_data | input | serial test interface, data sampled on the rising edge, 10 MHz at most |
| test_out | output | buffer output in test mode, pulled to vss otherwise |

Test mode is entered by the 16-bit key 16'hC6A5, most significant bit
first, sent as the first frame after reset. Any other first frame locks
the logic out until rst_n is asserted. In test mode each 4-bit frame is a
command: bits 1 and 0 select the mux input (00 vref_raw, 01 vptat, 10 CTAT
replica, 11 no change) and bit 3 leaves test mode.

## 3. Results at the corners

Every figure below comes from one run of `.ci/run` in a fresh clone of
commit 0266793 (both sign-off configurations). The drawn core's leaves
(start-up, mirror, PTAT stack, CTAT device, filter) are simulated from
their extracted layouts, and the core's wiring, the mux, the buffer and the
test logic from their schematics. The last column says which. The corners
are tt (1.8 V, 27 C), slow_cold (ss, 1.6 V, 0 C) and fast_hot (ff,
1.98 V, 70 C). Rows marked open are missed and listed in signoff/pending.
doc/datasheet.rst gives the same figures as a datasheet, with the curves
drawn from the same run.

| Row | Figure | Limit | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|---|
| tc | TC after trim at the corner, box 0 to 70 C | at most 150 ppm/C | 70.6 | 90.0 | 28.9 | extracted leaves, schematic buffer |
| line | line sensitivity, 1.6 to 1.98 V | at most 1 %/V | 0.0062 | 0.092 | 0.013 | extracted leaves |
| vref_min | VREF at code 16, corner supply | at least 400 mV | 757.6 | 778.7 | 737.1 | extracted leaves |
| psrr | least rejection, 10 kHz to 10 MHz, codes 0, 16, 31 | at least 50 dB | 73.2 | 69.9 | 72.3 | extracted leaves |
| core_psrr | the same on the whole extracted core, code 16 | at least 50 dB | 72.8 | 69.5 | 71.9 | extracted core |
| psrr_10k_stretch | rejection at 10 kHz | stretch, 70 dB | 76.1 | 71.9 | 76.3 | extracted leaves |
| idd | supply current, whole macro, normal mode | at most 300 nA | 185.8 | | | extracted leaves, schematic logic |
| settle | fast_settle held, worse of power-up and brown-out, 10 us and 1 ms ramps | at most 200 us | 121.5, 0 | 124.0, 0 | 120.7, 0 | extracted leaves |
| trim | VREF error after trim, 30 samples | within 1 % | -0.50 to +0.57 | | | extracted leaves, schematic buffer |
| trim_span_low, _high | VREF at code 0 and 31 against code 16 | -7.5 %, +7.5 % | -9.16, +8.69 | -8.17, +7.71 | -9.74, +9.99 | extracted leaves, schematic logic |
| trim_step_max, _min | largest and smallest step | 0.75 %, 0.25 % | 0.655, 0.468 | 0.585, 0.419 | 0.693, 0.477 | as above |
| function_typical, function | errors in the whole-macro run | 0 | 1 (open) | 2 (open) | 3 (open) | extracted leaves, schematic rest |
| startup | core current within 10 %, 10 us and 1 ms ramps | at most 100 us | 155.9, 0 (open) | 166.4, 0 (open) | 138.4, 0 (open) | extracted leaves |
| startup_static | start-up current once running | at most 1 nA | 0.11 | 0.15 | 0.33 | extracted leaves |
| model | gap between the model's VREF and the extracted core's, 0 to 70 C | at most 1.5 mV | 0.29 | 0.44 | 0.22 | model against extracted leaves |
| logic_bench | failed checks of the logic's self-checking bench | 0 | 0 | | | RTL in Icarus |
| logic_reset | outputs unknown after reset | 0 | 0 | | | RTL in Icarus |
| flow_route | route violations, stock OpenROAD flow | 0 | 0 | | | routed logic |
| flow_setup, flow_hold | worst slack, slow and fast Liberty, 5 % derate | at least 0 ns | 15.81, 0.195 | | | routed logic |
| buffer_stability | buffer phase margin into 10 pF | at least 60 deg | 67.3 | 69.9 | 63.8 | schematic |
| bias_ratio (own) | leg A current, 70 C against 0 C | 1.0 to 1.2 | 1.154 | 1.175 | 1.145 | extracted leaves |
| bias_current (own) | leg A current | 9.69 to 14.53 nA at tt | 10.06 | | | extracted leaves |
| bias_unique (own) | gap between two start states | at most 1 % | 0.0005 | 0 | 0.17 | extracted leaves |
| startup_dip (own) | restart after a dip to 0.6 V | at most 100 us | 158.3 (open) | 174.5 (open) | 129.1 (open) | extracted leaves |
| brownout_settle (own) | fast_settle low, worse of power-up and brown-out, both ramps | at most 200 us | 121.6, 0 | 124.0, 0 | 120.9, 0 | extracted leaves |
| follower_stability (own) | follower loop phase margin, codes 0 and 31 | at least 45 deg | 48.8 | 48.4 | 48.4 | extracted leaves |
| idd_mismatch (own) | supply current, every one of 30 samples | at most 300 nA | 138.4 to 225.0 | | | extracted leaves, schematic logic |
| buffer_follow_low, _high (own) | follower error at 0.1 V and 0.9 V | within 2 mV | 0.40, 0.26 | 0.45, 0.32 | 0.35, 0.19 | schematic |
| buffer_settle (own) | buffer settling to 0.05 % | at most 200 us | 67.6 | 80.9 | 65.7 | schematic |
| buffer_off (own) | buffer and mux current, test mode off | at most 1 nA | 0.012 | 0.013 | 0.022 | schematic |

The drawn core passes DRC (the kit's KLayout deck and Magic's full rules)
and LVS for every leaf and for vref_core, and its area is 43,391 um^2.
The stretch row tc_stretch (60 ppm/C) is missed at tt and slow_cold.

### 3.1 Mismatch at tt

The same run drew 30 mismatch samples at tt. The trim procedure is a
successive approximation over the five bits, which reads test_out at
five codes for each sample. The untrimmed VREF at code 16 lies from
-3.92 % to -0.50 % of the trim target (mean -1.86 %, sigma 0.83 %),
because the target was set on the first cut's schematic and the
extracted core sits 1.9 % lower. The procedure picked codes 16 to 23,
and every sample ends within -0.50 % to +0.57 % of the target (sigma
0.24 %). The supply current of the 30 samples lies from 138.4 to
225.0 nA (mean 186.2 nA, sigma 19.1 nA).

On the model, `make trim-model` at commit 84d98dc trimmed 300 mismatch
parts at tt (doc/trim_model.rst), each with its parameters fitted to its
own block runs on the extracted leaves. They end from -0.51 % to
+0.45 % of the target (sigma 0.19 %) with codes 15 to 23, and the
model's TC after trim lies from 32.7 to 117.1 ppm/C. Of the 30 samples
that CI draws, 29 pick the same code on the model as on transistors
(compared with the trim bench of the CI run of commit 79d8eb9, whose
codes are those of this run). Sample 23 picks code 19 on the model and
20 on transistors.

The TC after trim over the same 30 samples comes from `make mismatch`
at commit 2b01599, on the extracted leaves with the schematic mux and
buffer. Every sample picked the same code as in the trim bench, and the
TC lies from 25.3 to 116.2 ppm/C (mean 69.5, sigma 21.5), every sample
within 150 ppm/C.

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

`make all` builds the test logic's netlist and the drawn core's GDS
(build/layout). The targets below run the checks and the records that
are too long for CI.

| Target | What it runs |
|---|---|
| `make test` | the unit tests of the trim procedure, the model fit, the crossings record, the flow script and the logic bench's summaries |
| `make logic-bench` | the test logic's self-checking bench and reset test in Icarus |
| `make signoff` | `signoff run signoff/vref.toml` |
| `make sim BENCH=line CORNER=tt` | one bench at one corner |
| `make crossings` | each block's shortest bench at the crossings of the ranges, written to doc/crossings.rst |
| `make mismatch` | the tc bench over 30 mismatch samples at tt, on the extracted leaves |
| `make trim-model` | the trim procedure on the model for 300 mismatch parts at tt, written to doc/trim_model.rst |
| `make pictures` | doc/layout.png from the built GDS (needs the klayout Python module, $PYTHON_EXE) |
| `make plots` | the datasheet's curves in doc/plots from the run folders of a sign-off run (PLOT_SPEC, PLOT_RUN) |
| `make flow` | the test logic through the stock OpenROAD flow on sky130hd (build/flow), printing the route violations and the worst setup and hold slack over the slow and fast Liberty corners |

`.ci/run` installs the Python packages, builds, runs `make test` and
`signoff run` on signoff/vref.toml and signoff/vref_core.toml, and
prints signoff/pending.

### 4.1 Benches and CPU time

The table below gives each bench's runs and CPU-minutes in the same CI
run, from the times of its run folders (every ngspice run is one
thread). The whole of `.ci/run` took 26.6 minutes on 8 cores. The vref
configuration's spec check reported 1,251 s and its fault check 232 s
(the stack fault reruns the tc bench at the three corners), and
vref_core's checks about 2 minutes. The system bench's runs may take up
to 60 minutes each.

| Bench | Runs | CPU-minutes |
|---|---|---|
| system | 3 | 39.5 |
| trim | 30 | 28.1 |
| idd | 31 | 17.9 |
| trim_range | 3 | 15.8 |
| startup | 9 | 8.4 |
| bias | 3 | 7.1 |
| model | 3 | 6.6 |
| tc | 3 | 6.0 |
| brownout | 6 | 4.5 |
| settle | 6 | 4.0 |
| psrr | 3 | 3.3 |
| loop | 3 | 1.9 |
| line | 3 | 1.6 |
| flow | 1 | 1.4 |
| logic | 1 | 0.5 |
| buffer | 3 | 0.1 |

## 5. Open items

signoff/pending lists every row that is not met yet and every part that
is not built yet, each with its reason and figure.

- The startup and startup_dip rows are missed at every corner, and the
  whole-macro run (function_typical, function) counts 1 to 3 errors,
  because the core still drifts after the fast_settle release and the
  start-up's filter hold opens inside the test sequence. The
  enlarged current setter that brought the supply current's spread down
  relaxes slowly after injection, with a time constant of about 47 us
  set by the gate capacitance on gp (design notes, notes 15 and 18, each
  with three attempts). The start-up review's proposal, clamping vcas to
  a level, was tested as a probe first: with vcas held at its final
  level the start-up takes longer, so it was not drawn.
- The start-up review's findings SR1 (a ramp that pauses at 1.0 V leaves
  VREF up to 13 % low with fast_settle low) and SR2 (a fast supply step
  re-closes the filter hold at fast_hot) have no fix and no row yet.
- At the crossings (doc/crossings.rst) the start-up draws 1.65 nA once
  running at ss, 70 C, 1.98 V, and the follower loop keeps 44.996 deg at
  the same crossing, both against the limits of the sign-off corners.
- The layout script is about 990 lines, more than the one short script
  that the plan asks for. Its placement and wiring are given by
  coordinates and tables (the mirror's and start-up's channel tracks and
  the stack's columns); it computes only the positions that follow from
  them.
- The test logic's inputs keep their 5 ns edges up to the first cells,
  beyond the 1.5 ns transition limit of the cells' Liberty, so the routed
  timing reports them as slew violations. The flow rows judge slack and
  route violations only.

## 6. Documents

- doc/datasheet.rst: the macro's datasheet, with the curves in doc/plots
  (`make plots`).
- doc/trim_model.rst: the trim of 300 mismatch parts on the model
  (`make trim-model`).
- doc/design_review.rst: the review findings and what covers each.
- doc/design_notes.rst: design failures met so far, with cause and fix.
- doc/crossings.rst: every figure of the last `make crossings` run.
- doc/layout.png: the drawn core (`make pictures`).
