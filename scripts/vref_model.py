#!/usr/bin/env python3
# ----------------------------------------------------------------------
# vref_model.py    Model parameters, model check and trim on the model
# ----------------------------------------------------------------------
"""Fit the Verilog-A model of suwa-vref to block runs, and use it.

The parameters of model/vref.va come from one block run of the core at
the corner (BlockRun), a series of operating points in one ngspice run:
vptat and vref_raw at codes 0, 8, 16, 24 and 31, each at 0, 35 and
70 C, and code 16 at both ends of the supply range and in test mode
(the buffered reading) at 27 C. The filter pole comes from an .ac run
in the same run.

The fit follows the model's equations. At each fit temperature,
vptat / UT against x = ln(S_upper / S_upper16) is the stack's law
n (ln_k16 + x) with the upper device's moderate-inversion bend
k2 x^2 + k3 x^3, fitted over the five codes; the CTAT device's VGS
(vref_raw - vptat) is vgs_ct + eta dp + eta2 dp^2, with dp the move of
vptat from code 16. Each coefficient's drift is the parabola in
T - 27 C through its values at the three fit temperatures.

Modes, run as sign-off command benches from the project's root:
  check  runs the trim procedure on the core, fits the model, and
         compares model and core at codes 0, 16, 31 and the picked
         code, every tenth degree from 0 to 70 C that the fit does not
         use (the core's points from the same block run); it prints
         the gap at each code, and vref_error_mv, the largest of them
  trim   fits the model of one mismatch part, runs the trim procedure
         of vref_trim.py on the model and prints the code it picks, the
         errors against the target and the model's TC after trim
"""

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


class BlockRun:
    """Everything the model takes from the core of one part, in one run.

    One ngspice run of the core, mux and buffer (vref_trim.bench_circuit)
    takes operating points, each set by alter with no reset: at 27 C,
    code 16 in normal mode at both ends of the supply range and in test
    mode (the buffered reading); then vptat, vref_raw and vref in normal
    mode at each fit code and fit temperature, and at each check code
    at the temperatures of the check that the fit does not use; then,
    with pole, the filter's .ac run at code 16 and the corner's
    temperature. fit_parameters rejects a vptat that does not rise with
    the code.
    """

    POINTS = (("vdd_low", VDD_LOW), ("vdd_high", VDD_HIGH))

    def __init__(self, header, netlist, workdir, vdd, check_codes=(), pole=True):
        self.header, self.netlist, self.workdir, self.vdd = header, netlist, workdir, vdd
        self.pole_temp = vref_trim.signoff_temperature() if pole else None
        self.plan = [(temp, code) for temp in FIT_TEMPS for code in FIT_CODES]
        if check_codes:
            self.plan += [(temp, code) for temp in check_temperatures() for code in check_codes]
        self.plan.sort()

    def control(self):
        lines = ["set num_threads=1", "option temp=27"]
        for tag, vdd in self.POINTS:
            lines += [f"alter vsup dc={vdd:g}", f"alter vlog dc={vdd:g}", "op",
                      f'echo "point {tag} $&v(vref_raw)"']
        lines += [f"alter vsup dc={self.vdd:g}", f"alter vlog dc={self.vdd:g}", "alter vm dc=1",
                  "op", 'echo "point test16 $&v(test_out) $&v(vref_raw)"', "alter vm dc=0"]
        temp_now = None
        for temp, code in self.plan:
            if temp != temp_now:
                lines.append(f"option temp={temp:g}")
                temp_now = temp
            lines += [f"alter vc dc={code}", "op",
                      f'echo "point {tag_of(code, temp)} $&v(vptat) $&v(vref_raw) $&v(vref)"']
        if self.pole_temp is not None:
            lines += [f"option temp={self.pole_temp:g}", "alter vc dc=16", "ac dec 5 1e-4 1e4",
                      "let gain = abs(v(vref) / v(vref_raw))", "wrdata fit_pole.txt gain"]
        return "\n".join(lines)

    def analyses(self):
        """Temperature of every analysis that the run must report, in order."""
        temps = [27.0] * (len(self.POINTS) + 1) + [temp for temp, _ in self.plan]
        return temps + ([self.pole_temp] if self.pole_temp is not None else [])

    def run(self):
        deck = (vref_trim.deck_head(self.header, self.netlist, "suwa-vref model block run")
                + vref_trim.bench_circuit(self.vdd)
                + ".control\n" + self.control() + "\n.endc\n.end\n")
        log = vref_trim.run_ngspice(deck, "block_run", self.workdir)
        found = [float(t) for t in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]
        wanted = self.analyses()
        if len(found) != len(wanted) or any(abs(a - b) > 1e-6 for a, b in zip(found, wanted)):
            raise TrimError(f"the block run's analyses ran at {found} C instead of {wanted}")
        tags = [tag for tag, _ in self.POINTS] + ["test16"]
        values = parse_points(log, tags + [tag_of(code, temp) for temp, code in self.plan])
        self.points = {tag: values[tag] for tag in tags}
        self.normal = {(code, temp): values[tag_of(code, temp)] for temp, code in self.plan}
        vref_trim.check_alive({key: value[:2] for key, value in self.normal.items()})
        if self.pole_temp is not None:
            rows = read_columns(os.path.join(self.workdir, "fit_pole.txt"), 1)
            self.pole = pole_frequency([r[0] for r in rows], [r[1] for r in rows])
        return self

    def grid(self):
        """{(code, temp): (vptat, vref_raw)} over the fit's codes and temperatures."""
        return {(code, temp): self.normal[(code, temp)][:2]
                for code in FIT_CODES for temp in FIT_TEMPS}


def tag_of(code, temp):
    return f"c{code}t{temp:g}"


def check_temperatures():
    """Temperatures of the check, every CHECK_STEP from 0 to 70 C, that the fit does not use."""
    return [float(t) for t in range(0, 71, CHECK_STEP)
            if all(abs(t - f) > 1e-6 for f in FIT_TEMPS)]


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


def fit_part(header, netlist, workdir, vdd, check_codes=(), with_pole=True):
    """Fit one part from its block run; returns the parameters and the run."""
    block = BlockRun(header, netlist, workdir, vdd, check_codes, with_pole).run()
    params = fit_parameters(block.grid(), block.points, vdd)
    params["f_lpf"] = block.pole if with_pole else 1.0
    return params, block


# ----------------------------------------------------------------------
# Runs of the compiled model
# ----------------------------------------------------------------------

def model_circuit(params, vdd, code=16, mode=0):
    """The compiled model with its pins set as in vref_trim.bench_circuit.

    vc holds the trim code and vm the mode; each trim pin is its bit of
    vc at the rails, so that an alter of vc sets another code.
    """
    model = " ".join(f"{name}={value:.9g}" for name, value in sorted(params.items()))
    trims = "\n".join(f"btrim{bit} trim{bit} 0 v = {vdd:g} * (floor((v(nc) + 0.5) / {2 ** bit})"
                      f" - 2 * floor((v(nc) + 0.5) / {2 ** (bit + 1)}))"
                      for bit in range(5))
    return f"""
vsup    vdd 0 {vdd:g}
vc      nc  0 {code}
vm      nm  0 {mode}
btm     test_mode 0 v = {vdd:g} * v(nm)
{trims}
nref    vdd 0 vref test_out test_mode trim4 trim3 trim2 trim1 trim0 vref_fit
.model  vref_fit vref_model {model}
cload   test_out 0 10p
"""


def model_deck(title, params, vdd, control, code=16, mode=0):
    osdi = os.path.abspath(OSDI)
    if not os.path.isfile(osdi):
        raise TrimError(f"no compiled model at {OSDI}; run make model")
    return (f"* {title}\n" + model_circuit(params, vdd, code, mode)
            + f".control\npre_osdi {osdi}\n" + control
            + "\n.endc\n.end\n")


def model_sweep(params, code, vdd, workdir, name, step=5):
    control = f"set num_threads=1\ndc temp 0 70 {step}\nwrdata {name}.txt v(vref)"
    vref_trim.run_ngspice(model_deck("suwa-vref model sweep", params, vdd, control, code), name, workdir)
    return vref_trim.read_sweep(os.path.join(workdir, name + ".txt"), 70 // step + 1)


class ModelPart(vref_trim.Part):
    """A part whose readings come from the model with its own parameters.

    The model has no vref_raw pin, so the second value of each reading
    is vref.
    """

    SECOND = "vref"

    def __init__(self, params, vdd, workdir):
        super().__init__(None, None, workdir, vdd)
        self.params = params

    def deck(self):
        return model_deck("suwa-vref model readings", self.params, self.vdd, "set num_threads=1")


# ----------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------

def check(header, netlist, workdir, vdd):
    """Trim the core, fit the model and compare them at each check code.

    The trim procedure runs first, on its own readings, so that the
    block run takes the core's points at the picked code as well.
    """
    part = vref_trim.Part(header, netlist, workdir, vdd)
    try:
        picked = vref_trim.trim(part, vref_trim.read_target())
    finally:
        part.close()
    codes = list(CHECK_CODES) + ([picked] if picked not in CHECK_CODES else [])
    params, block = fit_part(header, netlist, workdir, vdd, codes)
    temps = check_temperatures()
    gaps = {}
    for code in codes:
        model_temps, model = model_sweep(params, code, vdd, workdir,
                                         f"model_sweep_{code}", CHECK_STEP)
        at = {round(t, 6): m for t, m in zip(model_temps, model)}
        if any(round(t, 6) not in at for t in temps):
            raise TrimError(f"the model sweep at code {code} misses the check's temperatures {temps}")
        gaps[code] = max(abs(at[round(t, 6)] - block.normal[(code, t)][2]) for t in temps)
    for name in ("n_eff", "ln_k16", "k2", "k3", "eta", "eta2", "f_lpf"):
        print(f"{name} = {params[name]:.6g}")
    print(f"vgs_ct_mv = {params['vgs_ct'] * 1e3:.3f}")
    print(f"line_ppm_per_v = {params['line'] * 1e6:.3f}")
    print(f"trim_code = {picked}")
    for code in CHECK_CODES:
        print(f"vref_error_code{code}_mv = {gaps[code] * 1e3:.4f}")
    # the fit's codes 0, 16 and 31 have the core's points at every tenth degree
    grid = [float(t) for t in range(0, 71, CHECK_STEP)]
    for code in CHECK_CODES:
        volts = [block.normal[(code, t)][2] for t in grid]
        print(f"core_tc_code{code}_ppm = {vref_trim.box_tc_ppm(grid, volts):.3f}")
    print(f"vref_error_picked_mv = {gaps[picked] * 1e3:.4f}")
    print(f"vref_error_mv = {max(gaps.values()) * 1e3:.4f}")


def trim_on_model(header, netlist, workdir, vdd):
    params, _ = fit_part(header, netlist, workdir, vdd, with_pole=False)
    target = vref_trim.read_target()
    part = ModelPart(params, vdd, workdir)
    try:
        code = vref_trim.trim(part, target)
    finally:
        part.close()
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
