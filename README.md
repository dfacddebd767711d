# suwa-vref

suwa-vref is a sub-microamp, all-MOSFET voltage reference hard macro on
SKY130 (sky130A) for the power-management chip of a wireless sensor node.
It stays on beside the node's logic, so its main figures are supply
rejection (at least 50 dB from 10 kHz to 10 MHz) and supply current (at
most 300 nA), held from 1.6 to 1.98 V and 0 to 70 C.

A cascode PMOS mirror, self-biased by a resistor-less current setter,
feeds a PTAT stack of two unequal nfet_01v8 whose bodies are tied to their
common gate in an isolated p-well inside deep n-well. A diode-connected
CTAT device on the stack's middle node adds VGS, a MOS pseudo-resistor
into a MIM capacitor filters the result, and a five-bit thermometer trim
switches fingers of the stack's upper device. A test buffer, entered by a
serial key, reads the core's nodes for production trim.

This is the first cut: every block is on transistors and the whole macro
works at typical. Corners, mismatch, the drawn core, the behavioural model
and the logic's own sign-off follow (section 5).

## 1. Block diagram

```
 vdd ──┬──────────────┬──────────────────────────────────┬─────────────┐
   ┌───┴───────┐  ┌───┴────────────────────┐               │  ┌──────────┴──┐
   │ startup   │─▶│ mirror: lvt cascode    │ legs A B C P   │  │ vref_logic  │◀─ rst_n, test_clk,
   │ senses    │  │ mirror, current setter │──┬──┬──┬──┐    │  │ testctl and │   test_data,
   │ vref_raw  │  │ m1 to m4 (substrate)   │  │  │  │  │    │  │ trimdec on  │   fast_settle,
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

## 3. Results at typical

RESULTS_TABLE

## 4. Using the project

The sign-off tool `signoff` is required; it is installed on the project's
machines. Its last line is the verdict, and only SIGNOFF PASS is signed
off. The other tools (ngspice, Yosys, the sky130A kit at $PDK_ROOT) come
with the same machines.

Set-up on a fresh machine:

```
python3 -m pip install -r requirements.txt
make all
```

Sign-off and tests:

```
make signoff
make test
```

`make sim BENCH=line CORNER=tt` runs one bench at one corner. `.ci/run`
does all of the above in CI and prints signoff/pending.

### 4.1 Benches and CPU time

CPU_TABLE

## 5. Open items

signoff/pending lists every row that is not met yet and every part that
is not built yet, each with its reason and figure. The main ones are the
untrimmed spread over mismatch (design notes, note 10), the rows missed at
slow_cold and fast_hot, the behavioural model, the logic's self-checking
bench, reset test and OpenROAD flow, the drawn core and the planted faults.

## 6. Documents

- doc/design_review.rst: the review findings and what covers each.
- doc/design_notes.rst: design failures met so far, with cause and fix.
