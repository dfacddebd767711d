#!/usr/bin/env python3
# ----------------------------------------------------------------------
# vref_model.py    Model parameters, model check and trim on the model
# ----------------------------------------------------------------------
"""Fit the Verilog-A model of suwa-vref to block runs, and use it.

The parameters of model/vref.va come from two short runs of the core's
leaves at the corner: a temperature sweep at code 16 (0, 35 and 70 C)
and five operating points at 27 C (codes 16 and 31, both ends of the
supply range, and the buffered reading in test mode). The filter pole
comes from an .ac run of the core.

Modes, run as sign-off command benches from the project's root:
  check  fits the model, sweeps it and the core over 0 to 70 C at code
         16 and prints vref_error_mv, the largest gap between them
  trim   fits the model of one mismatch part, runs the trim procedure
         of vref_trim.py on the model and prints the code it picks, the
         errors against the target and the model's TC after trim
"""

import math
import os
import sys

import vref_trim
from vref_trim import TrimError

OSDI = "build/model/vref.osdi"
TNOM = 27.0
FIT_TEMPS = (0.0, 35.0, 70.0)
VDD_LOW, VDD_HIGH = 1.6, 1.98
BOLTZMANN_OVER_Q = 8.617333262e-5

# upper device of the stack in 0.5/2 um units: base, then fingers 1 to 31
UPPER_UNITS = (14, 2, 2, 2, 2, 3, 3, 4, 4, 4, 5, 6, 6, 7, 8, 9, 10,
               12, 13, 15, 17, 19, 21, 24, 28, 30, 35, 40, 44, 50, 56, 64)


def upper_units(code):
    return sum(UPPER_UNITS[:code + 1])


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# ----------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------

def fit_quadratic(xs, ys):
    """Least-squares c1, c2 of y = c1 x + c2 x^2 (the curve passes 0, 0)."""
    s11 = sum(x * x for x in xs)
    s12 = sum(x ** 3 for x in xs)
    s22 = sum(x ** 4 for x in xs)
    b1 = sum(x * y for x, y in zip(xs, ys))
    b2 = sum(x * x * y for x, y in zip(xs, ys))
    det = s11 * s22 - s12 * s12
    if len(xs) < 2 or abs(det) < 1e-12 * s11 * s22:
        raise TrimError("a quadratic needs two distinct nonzero points")
    return (b1 * s22 - b2 * s12) / det, (s11 * b2 - s12 * b1) / det


def fit_parameters(sweep, points, vdd_nom):
    """Model parameters from the block runs.

    sweep is {temp_c: (vptat, vref_raw)} at code 16; points holds
    (vptat, vref_raw) for 'normal16' and 'normal31', vref_raw for
    'vdd_low' and 'vdd_high', and (test_out, vref_raw) for 'test16',
    all at 27 C.
    """
    vp16, raw16 = points["normal16"]
    vp31, raw31 = points["normal31"]
    if not vp31 > vp16 > 0:
        raise TrimError(f"vptat {vp16} V at code 16 and {vp31} V at code 31 do not rise")
    ut = thermal_voltage(TNOM)
    n_eff = (vp31 - vp16) / (ut * math.log(upper_units(31) / upper_units(16)))
    ln_k16 = vp16 / (n_eff * ut)
    eta = (raw31 - raw16) / (vp31 - vp16) - 1.0
    vgs_ct = raw16 - vp16

    temps = sorted(sweep)
    dts = [t - TNOM for t in temps]
    n_ratio = [sweep[t][0] / (thermal_voltage(t) * ln_k16 * n_eff) - 1.0 for t in temps]
    vct = [sweep[t][1] - sweep[t][0] - vgs_ct for t in temps]
    tc_n1, tc_n2 = fit_quadratic(dts, n_ratio)
    tc_c1, tc_c2 = fit_quadratic(dts, vct)

    line = (points["vdd_high"] - points["vdd_low"]) / (VDD_HIGH - VDD_LOW) / raw16
    test_out, test_raw = points["test16"]
    return {"t_ref": TNOM, "n_eff": n_eff, "tc_n1": tc_n1, "tc_n2": tc_n2,
            "ln_k16": ln_k16, "vgs_ct": vgs_ct, "tc_c1": tc_c1, "tc_c2": tc_c2,
            "eta": eta, "vdd_nom": vdd_nom, "line": line,
            "read_offset": test_out - test_raw}


def pole_frequency(freqs, gains):
    """-3 dB frequency of a low-pass gain.

    The two points that bracket -3 dB each give f / sqrt(1/g^2 - 1),
    which is the pole itself for a single pole; their geometric mean is
    returned.
    """
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise TrimError("an .ac run needs two or more paired points")
    if not 0.95 < gains[0] < 1.05:
        raise TrimError(f"gain {gains[0]} at {freqs[0]} Hz is not the pass band")
    level = 1.0 / math.sqrt(2.0)
    for (f1, g1), (f2, g2) in zip(zip(freqs, gains), zip(freqs[1:], gains[1:])):
        if g1 >= level > g2 and g1 < 1.0:
            pole1 = f1 / math.sqrt(1.0 / g1 ** 2 - 1.0)
            pole2 = f2 / math.sqrt(1.0 / g2 ** 2 - 1.0)
            return math.sqrt(pole1 * pole2)
    raise TrimError("the filter gain never falls to -3 dB in the .ac run")


# ----------------------------------------------------------------------
# Block runs of the core
# ----------------------------------------------------------------------

def read_columns(path, columns):
    """Rows of floats from ngspice's wrdata: x, then (x, value) pairs."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise TrimError(f"unparsed line in {path}: {line.strip()!r}")
            values = [float(f) for f in fields]
            if not all(math.isfinite(v) for v in values):
                raise TrimError(f"non-finite value in {path}")
            rows.append([values[0]] + values[1::2])
    return rows


def run_sweep(header, netlist, workdir):
    deck = (vref_trim.deck_head(header, netlist, "suwa-vref model fit sweep")
            + vref_trim.bench_circuit(16, 0) + f"""
.control
set num_threads=1
dc temp {FIT_TEMPS[0]} {FIT_TEMPS[2]} {FIT_TEMPS[1] - FIT_TEMPS[0]}
wrdata fit_sweep.txt v(vptat) v(vref_raw)
.endc
.end
""")
    vref_trim.run_ngspice(deck, "fit_sweep", workdir)
    rows = read_columns(os.path.join(workdir, "fit_sweep.txt"), 2)
    sweep = {round(row[0], 6): (row[1], row[2]) for row in rows}
    if sorted(sweep) != list(FIT_TEMPS):
        raise TrimError(f"fit sweep at {sorted(sweep)} C instead of {list(FIT_TEMPS)}")
    return sweep


def run_points(header, netlist, workdir, vdd_nom):
    steps = [
        ("normal16", {"code": 16, "mode": 0, "vdd": vdd_nom}, "vptat"),
        ("normal31", {"code": 31}, "vptat"),
        ("vdd_low", {"code": 16, "vdd": VDD_LOW}, None),
        ("vdd_high", {"vdd": VDD_HIGH}, None),
        ("test16", {"vdd": vdd_nom, "mode": 1}, "test_out"),
    ]
    lines = ["set num_threads=1", "option temp=27"]
    for index, (tag, changes, probe) in enumerate(steps):
        if index:
            lines += [f"alterparam {name}={value}" for name, value in changes.items()]
            lines += ["reset", "option temp=27"]
        values = "$&v(vref_raw)" if probe is None else f"$&v({probe}) $&v(vref_raw)"
        lines += ["op", f'echo "point {tag} {values}"']
    deck = (vref_trim.deck_head(header, netlist, "suwa-vref model fit points")
            + vref_trim.bench_circuit(16, 0)
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    log = vref_trim.run_ngspice(deck, "fit_points", workdir)
    vref_trim.check_temperatures(log, len(steps))
    return parse_points(log, [tag for tag, _, _ in steps])


def parse_points(text, tags):
    points = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 3 or fields[0] != "point":
            continue
        try:
            values = tuple(float(f) for f in fields[2:])
        except ValueError:
            raise TrimError(f"unparsed point line: {line.strip()!r}")
        if not all(math.isfinite(v) for v in values) or fields[1] in points:
            raise TrimError(f"bad or repeated point line: {line.strip()!r}")
        points[fields[1]] = values if len(values) > 1 else values[0]
    missing = [tag for tag in tags if tag not in points]
    if missing:
        raise TrimError(f"no point lines for {missing}")
    return points


def run_pole(header, netlist, workdir):
    circuit = vref_trim.bench_circuit(16, 0).replace(
        "vsup   vs  0 {vdd}", "vsup   vs  0 {vdd} ac 1")
    deck = (vref_trim.deck_head(header, netlist, "suwa-vref model filter pole")
            + circuit + """
.control
set num_threads=1
ac dec 5 1e-4 1e4
let gain = abs(v(vref) / v(vref_raw))
wrdata fit_pole.txt gain
.endc
.end
""")
    vref_trim.run_ngspice(deck, "fit_pole", workdir)
    rows = read_columns(os.path.join(workdir, "fit_pole.txt"), 1)
    return pole_frequency([r[0] for r in rows], [r[1] for r in rows])


def fit_part(header, netlist, workdir, vdd_nom, with_pole=True):
    sweep = run_sweep(header, netlist, workdir)
    points = run_points(header, netlist, workdir, vdd_nom)
    params = fit_parameters(sweep, points, vdd_nom)
    if with_pole:
        params["f_lpf"] = run_pole(header, netlist, workdir)
    return params


# ----------------------------------------------------------------------
# Runs of the compiled model
# ----------------------------------------------------------------------

def model_circuit(params, code, mode, vdd):
    model = " ".join(f"{name}={value:.9g}" for name, value in sorted(params.items()))
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 "
                      f"{{floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)}) > 0 ? vdd : 0}}"
                      for bit in range(5))
    return f"""
.param vdd={vdd} code={code} mode={mode}
vsup    vdd       0 {{vdd}}
vtm     test_mode 0 {{mode * vdd}}
{trims}
nref    vdd 0 vref test_out test_mode trim4 trim3 trim2 trim1 trim0 vref_fit
.model  vref_fit vref_model {model}
cload   test_out 0 10p
"""


def model_deck(title, params, code, mode, vdd, control):
    osdi = os.path.abspath(OSDI)
    if not os.path.isfile(osdi):
        raise TrimError(f"no compiled model at {OSDI}; run make model")
    return (f"* {title}\n" + model_circuit(params, code, mode, vdd)
            + f".control\npre_osdi {osdi}\n" + control
            + "\n.endc\n.end\n")


def model_sweep(params, code, vdd, workdir, name):
    deck = model_deck("suwa-vref model sweep", params, code, 0, vdd,
                      f"set num_threads=1\ndc temp 0 70 5\nwrdata {name}.txt v(vref)")
    vref_trim.run_ngspice(deck, name, workdir)
    return vref_trim.read_sweep(os.path.join(workdir, name + ".txt"))


class ModelPart(vref_trim.Part):
    """A part whose readings come from the model with its own parameters."""

    def __init__(self, params, vdd, workdir):
        super().__init__(None, None, workdir)
        self.params, self.vdd = params, vdd

    def deck(self, reads):
        control, code, mode = vref_trim.reading_control(reads, second="vref")
        return model_deck("suwa-vref model readings", self.params, code, mode,
                          self.vdd, control)


# ----------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------

def check(header, netlist, workdir, vdd):
    params = fit_part(header, netlist, workdir, vdd)
    vref_trim.run_ngspice(vref_trim.sweep_deck(header, netlist, 16), "sweep", workdir)
    temps, core = vref_trim.read_sweep(os.path.join(workdir, "sweep.txt"))
    model_temps, model = model_sweep(params, 16, vdd, workdir, "model_sweep")
    if [round(t, 6) for t in temps] != [round(t, 6) for t in model_temps]:
        raise TrimError("the model and core sweeps have different temperatures")
    gap = max(abs(m - c) for m, c in zip(model, core))
    for name in ("n_eff", "ln_k16", "eta", "f_lpf"):
        print(f"{name} = {params[name]:.6g}")
    print(f"vgs_ct_mv = {params['vgs_ct'] * 1e3:.3f}")
    print(f"line_ppm_per_v = {params['line'] * 1e6:.3f}")
    print(f"vref_error_mv = {gap * 1e3:.4f}")


def trim_on_model(header, netlist, workdir, vdd):
    params = fit_part(header, netlist, workdir, vdd, with_pole=False)
    params["f_lpf"] = 1.0
    target = vref_trim.read_target()
    part = ModelPart(params, vdd, workdir)
    code = vref_trim.trim(part, target)
    temps, volts = model_sweep(params, code, vdd, workdir, "model_trimmed")
    print(f"trim_code = {code}")
    print(f"trim_error_pct = {vref_trim.error_pct(part.normal[code][0], target):.4f}")
    print(f"untrimmed_error_pct = {vref_trim.error_pct(part.normal[16][0], target):.4f}")
    print(f"tc_ppm = {vref_trim.box_tc_ppm(temps, volts):.3f}")


def main(argv):
    modes = {"check": check, "trim": trim_on_model}
    if len(argv) != 2 or argv[1] not in modes:
        print("usage: vref_model.py check|trim", file=sys.stderr)
        return 2
    try:
        header, netlist, workdir, vdd = vref_trim.signoff_environment()
    except TrimError as failure:
        print(f"vref_model.py: {failure}", file=sys.stderr)
        return 2
    try:
        modes[argv[1]](header, netlist, workdir, vdd)
    except (TrimError, OSError) as failure:
        print(f"vref_model.py: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
