#!/usr/bin/env python3
# ----------------------------------------------------------------------
# datasheet_plots.py    Datasheet curves from a sign-off run
# ----------------------------------------------------------------------
"""Draw the datasheet's curves from the run folders of a sign-off run.

Usage: datasheet_plots.py SPEC_DIR RUN OUT_DIR [NOISE_SPEC_DIR NOISE_RUN]

SPEC_DIR is the spec folder of a run of signoff/vref.toml (for example
build/signoff/vref/spec after make signoff), RUN names that run in each
picture's footnote. Every curve comes from the drawn leaves' extracted
netlists, as the benches simulate them. A missing or garbled file fails.
No row judges the noise bench, so a sign-off run leaves it out; its
curve comes from the spec folder of a `signoff sim` run of it, named by
NOISE_RUN, or from SPEC_DIR when that holds it.
"""

import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


class PlotError(Exception):
    """A run file that cannot be read."""


def read_table(path, columns):
    """wrdata rows: the scale, then the value of each (scale, value) pair."""
    rows = []
    try:
        handle = open(path)
    except OSError:
        raise PlotError(f"{path} is missing")
    with handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise PlotError(f"unparsed line in {path}: {line.strip()!r}")
            try:
                values = [float(f) for f in fields]
            except ValueError:
                raise PlotError(f"unparsed line in {path}: {line.strip()!r}")
            rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two points")
    return rows


def read_trim_points(path):
    """{code: vref} from the trim_range bench's 'trim_point CODE V' lines."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise PlotError(f"{path} is missing")
    points = {}
    for code, volts in re.findall(r"^trim_point\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE):
        try:
            points[int(code)] = float(volts)
        except ValueError:
            raise PlotError(f"unparsed trim point in {path}: {code} {volts}")
    if sorted(points) != list(range(32)) or not all(math.isfinite(v) for v in points.values()):
        raise PlotError(f"{path} does not hold one finite point for each of the 32 codes")
    return points


def footnote(figure, run):
    figure.text(0.01, 0.01, f"extracted leaves, {run}", fontsize=7, color="0.4")


def save(figure, out_dir, name):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(out_dir, name), dpi=100)
    plt.close(figure)


def plot_sweeps(curves, title, name, run, out_dir):
    """VREF against temperature: one ([(temp, volts)], colour, label) a curve."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for points, colour, label in curves:
        axes.plot([t for t, _ in points], [v * 1e3 for _, v in points], "o-", ms=3,
                  color=colour, label=label)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    footnote(figure, run)
    save(figure, out_dir, name)


def plot_temperature(spec, run, out_dir):
    """VREF against temperature at the code that the trim picks, each corner."""
    curves = [([(r[0], r[1]) for r in read_table(os.path.join(spec, "tc", corner, "sweep.txt"), 1)],
               COLOURS[corner], corner)
              for corner in CORNERS]
    plot_sweeps(curves, "VREF against temperature, trimmed at 27 C",
                "vref_temperature.png", run, out_dir)


def plot_psrr(spec, run, out_dir):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        rows = read_table(os.path.join(spec, "psrr", corner, "psrr.txt"), 3)
        axes.semilogx([r[0] for r in rows], [min(r[1:]) for r in rows],
                      color=COLOURS[corner], label=corner)
    axes.axhline(50, color="0.3", ls="--", lw=1)
    axes.axvspan(10e3, 10e6, color="0.9", zorder=0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Rejection (dB)")
    axes.set_title("Supply rejection at VREF, least of codes 0, 16 and 31")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    footnote(figure, run)
    save(figure, out_dir, "psrr.png")


def plot_trim(spec, run, out_dir):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        points = read_trim_points(os.path.join(spec, "trim_range", corner, "run.log"))
        axes.plot(list(points), [(v / points[16] - 1) * 100 for v in points.values()],
                  "o-", ms=3, color=COLOURS[corner], label=corner)
    for limit in (-7.5, 7.5):
        axes.axhline(limit, color="0.3", ls="--", lw=1)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("VREF against code 16 (%)")
    axes.set_title("Trim transfer")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    footnote(figure, run)
    save(figure, out_dir, "trim_transfer.png")


def plot_startup(spec, run, out_dir):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        rows = read_table(os.path.join(spec, "settle", f"{corner}_ramp_10u", "settle.txt"), 2)
        times = [r[0] * 1e6 for r in rows if r[0] <= 400e-6]
        axes.plot(times, [r[2] * 1e3 for r in rows[:len(times)]],
                  color=COLOURS[corner], label=f"VREF, {corner}")
        if corner == "tt":
            axes.plot(times, [r[1] * 1e3 for r in rows[:len(times)]],
                      color="0.5", ls="--", lw=1, label="vdd, tt")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("Power-up with fast_settle held, 10 us supply ramp")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    footnote(figure, run)
    save(figure, out_dir, "startup.png")


def read_block_points(path, code):
    """[(temp, vref)] of one code from the model check's block run log.

    The block run prints 'point cCODEtTEMP vptat vref_raw vref' for each
    operating point of the core; the fit's codes 0, 16 and 31 have
    points at every tenth degree from 0 to 70 C and at 35 C.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise PlotError(f"{path} is missing")
    points = []
    for temp, vref in re.findall(rf"^point c{code}t(\S+) \S+ \S+ (\S+)\s*$", text, re.MULTILINE):
        try:
            points.append((float(temp), float(vref)))
        except ValueError:
            raise PlotError(f"unparsed point of code {code} in {path}")
    if len(points) < 2:
        raise PlotError(f"{path} holds fewer than two points of code {code}")
    return sorted(points)


def plot_codes(spec, run, out_dir):
    """VREF against temperature at fixed codes 0, 16 and 31 at tt.

    The model check's block run takes the extracted core's points at
    those codes.
    """
    path = os.path.join(spec, "model", "tt", "block_run.log")
    curves = [(read_block_points(path, code), colour, f"code {code}")
              for code, colour in ((0, "tab:purple"), (16, "tab:blue"), (31, "tab:orange"))]
    plot_sweeps(curves, "VREF at fixed trim codes, tt, 1.8 V", "vref_codes.png", run, out_dir)


def plot_noise(spec, run, out_dir):
    """Output noise density of the filtered VREF, 0.1 Hz to 10 MHz."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        folder = os.path.join(spec, "noise", corner)
        rows = (read_table(os.path.join(folder, "noise_low.txt"), 1)
                + read_table(os.path.join(folder, "noise_high.txt"), 1)[1:])
        axes.loglog([r[0] for r in rows], [r[1] * 1e9 for r in rows],
                    color=COLOURS[corner], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (nV/sqrt(Hz))")
    axes.set_title("VREF output noise, code 16, fast_settle low")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    footnote(figure, run)
    save(figure, out_dir, "noise.png")


def main(argv):
    if len(argv) not in (4, 6):
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    spec, run, out_dir = argv[1:4]
    noise_spec, noise_run = argv[4:6] if len(argv) == 6 else (spec, run)
    os.makedirs(out_dir, exist_ok=True)
    try:
        for plot in (plot_temperature, plot_codes, plot_psrr, plot_trim, plot_startup):
            plot(spec, run, out_dir)
        plot_noise(noise_spec, noise_run, out_dir)
    except PlotError as failure:
        print(f"datasheet_plots.py: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
