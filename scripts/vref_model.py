#!/usr/bin/env python3
# ----------------------------------------------------------------------
# vref_model.py    Model parameters, model check and trim on the model
# ----------------------------------------------------------------------
"""Fit the Verilog-A model of suwa-vref to block runs, and use it.

The parameters of model/vref.va come from short runs of the core's
leaves at the corner: operating points at codes 0, 8, 16, 24 and 31,
each at 0, 35 and 70 C (vptat and vref_raw), and three more at 27 C
(both ends of the supply range, and the buffered reading in test mode).
The filter pole comes from an .ac run of the core.

The fit follows the model's equations. At each fit temperature,
vptat / UT against x = ln(S_upper / S_upper16) is the stack's law
n (ln_k16 + x) with the upper device's moderate-inversion bend
k2 x^2 + k3 x^3, fitted over the five codes; the CTAT device's VGS
(vref_raw - vptat) is vgs_ct + eta dp + eta2 dp^2, with dp the move of
vptat from code 16. Each coefficient's drift is the parabola in
T - 27 C through its values at the three fit temperatures.

Modes, run as sign-off command benches from the project's root:
  check  fits the model, runs the trim procedure on the core, sweeps
         model and core over 0 to 70 C at codes 0, 16, 31 and the
         picked code, and prints the gap at each code over the
         temperatures that the fit did not use, and vref_error_mv, the
         largest of them
  trim   fits the model of one mismatch part, runs the trim procedure
         of vref_trim.py on the model and prints the code it picks, the
         errors against the target and the model's TC after trim
"""

import concurrent.futures
import math
import os
import re
import sys

import numpy

import vref_trim
from vref_trim import TrimError

OSDI = "build/model/vref.osdi"
TNOM = 27.0
FIT_TEMPS = (0.0, 35.0, 70.0)
FIT_CODES = (0, 8, 16, 24, 31)
CHECK_CODES = (0, 16, 31)
CHECK_STEP = 10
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

def ln_size(code):
    """x: ln of the upper device's size against code 16."""
    return math.log(upper_units(code) / upper_units(16))


def least_squares(rows, values):
    """Coefficients of the linear least-squares fit values ~ rows."""
    matrix = numpy.array(rows, dtype=float)
    if matrix.shape[0] < matrix.shape[1] or numpy.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise TrimError("the fit points do not determine the model's terms")
    solution = numpy.linalg.lstsq(matrix, numpy.array(values, dtype=float), rcond=None)[0]
    return [float(c) for c in solution]


def through_three(temps, values):
    """c0, c1, c2 of c0 + c1 dt + c2 dt^2 through three points, dt = T - TNOM."""
    if len(temps) != 3 or len(set(temps)) != 3:
        raise TrimError(f"a drift needs three distinct temperatures, not {temps}")
    matrix = [[1.0, t - TNOM, (t - TNOM) ** 2] for t in temps]
    return [float(c) for c in numpy.linalg.solve(matrix, values)]


def model_vptat(p, code, temp_c):
    """vptat by the model's equations (model/vref.va)."""
    x, dt = ln_size(code), temp_c - p["t_ref"]
    n_t = p["n_eff"] * (1 + p["tc_n1"] * dt + p["tc_n2"] * dt * dt)
    nk_t = p["n_eff"] * p["ln_k16"] * (1 + p["tc_k1"] * dt + p["tc_k2"] * dt * dt)
    k2_t = p["k2"] + p["k2_t1"] * dt + p["k2_t2"] * dt * dt
    k3_t = p["k3"] + p["k3_t1"] * dt + p["k3_t2"] * dt * dt
    return thermal_voltage(temp_c) * (nk_t + n_t * x + k2_t * x * x + k3_t * x ** 3)


def model_vctat(p, code, temp_c):
    """VGS of the CTAT device by the model's equations."""
    dt = temp_c - p["t_ref"]
    dp = model_vptat(p, code, temp_c) - model_vptat(p, 16, temp_c)
    return (p["vgs_ct"] + p["tc_c1"] * dt + p["tc_c2"] * dt * dt
            + (p["eta"] + p["eta_t1"] * dt + p["eta_t2"] * dt * dt) * dp
            + (p["eta2"] + p["eta2_t1"] * dt + p["eta2_t2"] * dt * dt) * dp * dp)


def fit_parameters(grid, points, vdd_nom):
    """Model parameters from the block runs.

    grid is {(code, temp_c): (vptat, vref_raw)} over FIT_CODES and
    FIT_TEMPS; points holds vref_raw for 'vdd_low' and 'vdd_high', and
    (test_out, vref_raw) for 'test16', at code 16 and 27 C.
    """
    temps = sorted({temp for _, temp in grid})
    codes = sorted({code for code, _ in grid})
    if len(codes) < 5 or any((code, temp) not in grid for code in codes for temp in temps):
        raise TrimError(f"the fit grid needs five or more codes at every temperature, not {sorted(grid)}")

    # vptat / UT against x at each temperature: a cubic, rising with x
    cubics = []
    for temp in temps:
        vptats = [grid[(code, temp)][0] for code in codes]
        if any(b <= a for a, b in zip(vptats, vptats[1:])):
            raise TrimError(f"vptat {vptats} at {temp} C does not rise with the code")
        ut = thermal_voltage(temp)
        cubics.append(least_squares([[1.0, ln_size(c), ln_size(c) ** 2, ln_size(c) ** 3] for c in codes],
                                    [v / ut for v in vptats]))
    nk, n, k2, k3 = (through_three(temps, [cubic[i] for cubic in cubics]) for i in range(4))
    if n[0] <= 0 or nk[0] <= 0:
        raise TrimError("vptat against ln K is not the stack's law")
    p = {"t_ref": TNOM, "n_eff": n[0], "tc_n1": n[1] / n[0], "tc_n2": n[2] / n[0],
         "ln_k16": nk[0] / n[0], "tc_k1": nk[1] / nk[0], "tc_k2": nk[2] / nk[0],
         "k2": k2[0], "k2_t1": k2[1], "k2_t2": k2[2],
         "k3": k3[0], "k3_t1": k3[1], "k3_t2": k3[2]}

    # CTAT device: vref_raw - vptat against dp at each temperature
    quads = []
    for temp in temps:
        dps = [model_vptat(p, c, temp) - model_vptat(p, 16, temp) for c in codes]
        quads.append(least_squares([[1.0, dp, dp * dp] for dp in dps],
                                   [grid[(c, temp)][1] - grid[(c, temp)][0] for c in codes]))
    vgs, eta, eta2 = (through_three(temps, [quad[i] for quad in quads]) for i in range(3))
    p.update({"vgs_ct": vgs[0], "tc_c1": vgs[1], "tc_c2": vgs[2],
              "eta": eta[0], "eta_t1": eta[1], "eta_t2": eta[2],
              "eta2": eta2[0], "eta2_t1": eta2[1], "eta2_t2": eta2[2]})

    raw16 = model_vptat(p, 16, TNOM) + model_vctat(p, 16, TNOM)
    p["vdd_nom"] = vdd_nom
    p["line"] = (points["vdd_high"] - points["vdd_low"]) / (VDD_HIGH - VDD_LOW) / raw16
    test_out, test_raw = points["test16"]
    p["read_offset"] = test_out - test_raw
    return p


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


def run_grid(header, netlist, workdir):
    """vptat and vref_raw at every fit code and fit temperature.

    One ngspice run steps through the codes with alterparam and reset;
    fit_parameters rejects a vptat that does not rise with the code.
    """
    lines = ["set num_threads=1"]
    count = 0
    for index, code in enumerate(FIT_CODES):
        if index:
            lines += [f"alterparam code={code}", "reset"]
        for temp in FIT_TEMPS:
            lines += [f"option temp={temp:g}", "op",
                      f'echo "point c{code}t{temp:g} $&v(vptat) $&v(vref_raw)"']
            count += 1
    deck = (vref_trim.deck_head(header, netlist, "suwa-vref model fit grid")
            + vref_trim.bench_circuit(FIT_CODES[0], 0)
            + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    log = vref_trim.run_ngspice(deck, "fit_grid", workdir)
    temps = [float(t) for t in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]
    wanted = [temp for _ in FIT_CODES for temp in FIT_TEMPS]
    if len(temps) != count or any(abs(a - b) > 1e-6 for a, b in zip(temps, wanted)):
        raise TrimError(f"fit grid ran at {temps} C instead of {wanted}")
    tags = [f"c{code}t{temp:g}" for code in FIT_CODES for temp in FIT_TEMPS]
    points = parse_points(log, tags)
    return {(code, temp): points[f"c{code}t{temp:g}"] for code in FIT_CODES for temp in FIT_TEMPS}


def run_points(header, netlist, workdir, vdd_nom):
    steps = [
        ("vdd_low", {"code": 16, "mode": 0, "vdd": VDD_LOW}, None),
        ("vdd_high", {"vdd": VDD_HIGH}, None),
        ("test16", {"vdd": vdd_nom, "mode": 1}, "test_out"),
    ]
    lines = ["set num_threads=1"]
    for index, (tag, changes, probe) in enumerate(steps):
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
    """Fit one part; its block runs go side by side, one ngspice run each."""
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        grid = pool.submit(run_grid, header, netlist, workdir)
        points = pool.submit(run_points, header, netlist, workdir, vdd_nom)
        pole = pool.submit(run_pole, header, netlist, workdir) if with_pole else None
        params = fit_parameters(grid.result(), points.result(), vdd_nom)
        if pole is not None:
            params["f_lpf"] = pole.result()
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


def model_sweep(params, code, vdd, workdir, name, step=5):
    deck = model_deck("suwa-vref model sweep", params, code, 0, vdd,
                      f"set num_threads=1\ndc temp 0 70 {step}\nwrdata {name}.txt v(vref)")
    vref_trim.run_ngspice(deck, name, workdir)
    return vref_trim.read_sweep(os.path.join(workdir, name + ".txt"), 70 // step + 1)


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
    part = vref_trim.Part(header, netlist, workdir)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        fitted = pool.submit(fit_part, header, netlist, workdir, vdd)
        trimmed = pool.submit(vref_trim.trim, part, vref_trim.read_target())
        params, picked = fitted.result(), trimmed.result()
    codes = list(CHECK_CODES) + ([picked] if picked not in CHECK_CODES else [])
    # the core's sweeps run side by side, one ngspice run a code
    def compare(code):
        name = f"sweep_{code}"
        vref_trim.run_ngspice(vref_trim.sweep_deck(header, netlist, code, CHECK_STEP, name),
                              name, workdir)
        temps, core = vref_trim.read_sweep(os.path.join(workdir, name + ".txt"),
                                           70 // CHECK_STEP + 1)
        model_temps, model = model_sweep(params, code, vdd, workdir,
                                         f"model_sweep_{code}", CHECK_STEP)
        if [round(t, 6) for t in temps] != [round(t, 6) for t in model_temps]:
            raise TrimError("the model and core sweeps have different temperatures")
        unused = [(m, c) for t, m, c in zip(temps, model, core)
                  if all(abs(t - f) > 1e-6 for f in FIT_TEMPS)]
        if not unused:
            raise TrimError("no sweep temperature lies outside the fit's")
        return max(abs(m - c) for m, c in unused)

    with concurrent.futures.ThreadPoolExecutor(len(codes)) as pool:
        gaps = dict(zip(codes, pool.map(compare, codes)))
    for name in ("n_eff", "ln_k16", "k2", "k3", "eta", "eta2", "f_lpf"):
        print(f"{name} = {params[name]:.6g}")
    print(f"vgs_ct_mv = {params['vgs_ct'] * 1e3:.3f}")
    print(f"line_ppm_per_v = {params['line'] * 1e6:.3f}")
    print(f"trim_code = {picked}")
    for code in CHECK_CODES:
        print(f"vref_error_code{code}_mv = {gaps[code] * 1e3:.4f}")
    print(f"vref_error_picked_mv = {gaps[picked] * 1e3:.4f}")
    print(f"vref_error_mv = {max(gaps.values()) * 1e3:.4f}")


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
