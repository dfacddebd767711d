#!/usr/bin/env python3
# ----------------------------------------------------------------------
# vref_trim.py    Production trim procedure and temperature sweep
# ----------------------------------------------------------------------
"""Trim suwa-vref through its test buffer, then report the trimmed VREF.

The procedure is a successive approximation over the five trim bits. It
sets one code at a time, reads test_out (the buffer driving 10 pF, mux
on vref_raw) and keeps a bit when the reading stays at or below the
target. The code it ends on and the code above it are the two codes
whose readings bracket the target, and it picks the nearer of them. The
filtered VREF is then read in normal mode at the picked code and at
code 16 (untrimmed), in the same mismatch draw, because every reading of
one part runs from the same header.

Each reading is one ngspice operating point of the core, mux and
buffer, and all the readings of one part go to one interactive ngspice
session (Session), since the procedure decides each reading from the
one before. The procedure needs at most seven test readings and two
normal ones, against 64 for a scan of every code: on the extracted core
one operating point takes seconds.

Modes, run as a sign-off command bench from the project's root:
  trim   figures trim_code, trim_error_pct, untrimmed_error_pct,
         read_error_mv, test_reads
  tc     trims at 27 C, then sweeps 0 to 70 C at that code in the same
         session: tc_ppm
"""

import math
import os
import re
import subprocess
import sys

CODES = range(32)
TARGET_FILE = "spice/vref_target.sp"


class TrimError(Exception):
    """A reading, a target or a simulation that cannot be used."""


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def read_target(path=TARGET_FILE):
    """Return vref_target in volts from the project's one target file."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\s*\.param\s+vref_target\s*=\s*([-+0-9.eE]+)\s*$",
                      text, re.MULTILINE)
    if not match:
        raise TrimError(f"no '.param vref_target = VALUE' line in {path}")
    value = float(match.group(1))
    if not 0.3 < value < 1.2:
        raise TrimError(f"vref_target {value} V is outside 0.3 to 1.2 V")
    return value


def parse_readings(text, tag, codes=CODES):
    """Return {code: (value, ...)} from lines 'TAG code v1 v2 ...'.

    Every code in codes must appear exactly once with finite values, and
    no other code may appear.
    """
    readings = {}
    pattern = re.compile(rf"^{tag}\s+(.*)$")
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        fields = match.group(1).split()
        try:
            code = int(fields[0])
            values = tuple(float(field) for field in fields[1:])
        except (ValueError, IndexError):
            raise TrimError(f"unparsed reading line: {line.strip()!r}")
        if not values or not all(math.isfinite(v) for v in values):
            raise TrimError(f"non-finite reading: {line.strip()!r}")
        if code in readings:
            raise TrimError(f"code {code} read twice")
        readings[code] = values
    missing = [code for code in codes if code not in readings]
    if missing:
        raise TrimError(f"no {tag} reading for codes {missing}")
    extra = sorted(set(readings) - set(codes))
    if extra:
        raise TrimError(f"{tag} readings for codes {extra}, which were not asked for")
    return readings


def pick_code(readings, target):
    """Code whose reading is nearest the target; a tie goes to the lower code."""
    if not readings:
        raise TrimError("no readings to pick from")
    return min(sorted(readings), key=lambda code: abs(readings[code] - target))


def successive_approximation(read, target):
    """Trim code whose reading lies nearest the target, by bit decisions.

    read(code) returns the test reading at one code; the reading must
    rise with the code. From the top bit down, a bit is kept when the
    reading with it set is at or below the target, which leaves the
    highest code reading at or below the target (or code 0). That code
    and the one above it bracket the target, and pick_code takes the
    nearer. Returns the code and every reading taken, {code: reading}.
    """
    readings = {}

    def reading(code):
        if code not in readings:
            readings[code] = read(code)
        return readings[code]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if reading(code + bit) <= target:
            code += bit
    bracket = {c: reading(c) for c in (code, code + 1) if c in CODES}
    return pick_code(bracket, target), readings


def error_pct(value, target):
    """Signed error of value against target, in percent."""
    return (value - target) / target * 100.0


def box_tc_ppm(temperatures, volts):
    """Box-method temperature coefficient in ppm/C.

    (Vmax - Vmin) / (Vmean * (Tmax - Tmin)) over the whole sweep.
    """
    if len(temperatures) != len(volts) or len(volts) < 2:
        raise TrimError("a temperature sweep needs two or more paired points")
    if not all(math.isfinite(x) for x in list(temperatures) + list(volts)):
        raise TrimError("non-finite point in the temperature sweep")
    span = max(temperatures) - min(temperatures)
    if span <= 0:
        raise TrimError("the temperature sweep spans no range")
    mean = sum(volts) / len(volts)
    if mean <= 0:
        raise TrimError("the swept voltage is not positive")
    return (max(volts) - min(volts)) / (mean * span) * 1e6


def read_sweep(path, points=15):
    """Temperatures and volts from ngspice's wrdata of one vector."""
    temperatures, volts = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise TrimError(f"unparsed sweep line: {line.strip()!r}")
            temperatures.append(float(fields[0]))
            volts.append(float(fields[1]))
    if len(volts) != points:
        raise TrimError(f"{len(volts)} sweep points instead of {points}")
    return temperatures, volts


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def bench_circuit(vdd, code=16, mode=0):
    """Core, mux and buffer, buffer into 10 pF, its pins set by sources.

    vsup feeds the core through 10 Ohm and carries the .ac drive; vlog
    is the logic's rail. vc holds the trim code and vm the mode (1: test
    mode reading vref_raw; 0: normal operation, settle open, buffer and
    test legs off). The thermometer and mode lines are B-sources at
    vlog's rails that follow vc and vm, as the decoder drives them, so
    that a later reading in the same run changes them with alter and
    needs no reset (design notes, note 37).
    """
    therm = " ".join(f"therm{k}" for k in range(31))
    lines = "\n".join(f"bth{k} therm{k} 0 v = v(nc) > {k}.5 ? v(nlog) : 0" for k in range(31))
    return f"""
vsup   vs   0 {vdd:g} ac 1
rsup   vs   vdd 10
vlog   nlog 0 {vdd:g}
vc     nc   0 {code}
vm     nm   0 {mode}
bsettle settle      0 v = v(nm) * v(nlog)
btm     test_mode   0 v = v(nm) * v(nlog)
btmn    test_mode_n 0 v = (1 - v(nm)) * v(nlog)
bselr   sel_raw     0 v = v(nm) * v(nlog)
{lines}
xcore  vdd 0 vref vref_raw vptat settle test_mode_n lbuf lrep {therm} vref_core
xmux   0 vref_raw vptat lrep sel_raw 0 0 test_mode_n tmux vref_mux
xbuf   vdd 0 tmux test_out lbuf test_mode test_mode_n vref_buffer
xload  0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload  test_out 0 10p
"""


def deck_head(header, netlist, title):
    """Title, corner header, netlists and options of every reading deck.

    noopiter skips ngspice's direct Newton attempt, which never converged
    on this circuit from zero before gmin stepping (design notes, note 33).
    The default sparse solver stays: with KLU, the session's temperature
    sweep and the block run's points at 0 to 70 C ran for over 15
    minutes without an end (note 37).
    """
    core = os.path.abspath("spice/vref_core.sp")
    return (f"* {title}\n.include {header}\n.include {netlist}\n"
            f".include {core}\n.option gmin=1e-15 reltol=1e-4 noopiter\n")


READ_MODES = {"testread": (1, "test_out"), "normread": (0, "vref")}


def reading_lines(tag, code, second="vref_raw"):
    """Commands of one operating point at code in the mode of tag.

    Tag testread is test mode (test_out), normread normal mode (vref);
    the line also prints the node second. The code and mode are set with
    alter, with no reset, which would parse the netlist again and bring
    back the corner's temperature.
    """
    mode, node = READ_MODES[tag]
    return [f"alter vc dc={code}", f"alter vm dc={mode}", "op",
            f'echo "{tag} {code} $&v({node}) $&v({second})"']


class Session:
    """One interactive ngspice process on one deck, driven line by line.

    The trim procedure decides each reading from the one before, so a
    part's readings go to one live ngspice: with mismatch on, parsing
    the extracted netlist takes several operating points' time, and a
    run for each reading repeated it (design notes, note 37). Every
    batch of commands ends with an echo of a marker, and its output is
    read up to that marker; the whole session is kept in NAME.log.
    """

    def __init__(self, deck, name, workdir):
        path = os.path.join(workdir, name + ".sp")
        with open(path, "w") as handle:
            handle.write(deck)
        self.log = open(os.path.join(workdir, name + ".log"), "w")
        self.name, self.batches = name, 0
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-i", path], cwd=workdir, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command(["set noaskquit"])

    def command(self, lines):
        """Send lines, return their output; fail on any ngspice error."""
        self.batches += 1
        marker = f"batch_{self.batches}_done"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise TrimError(f"ngspice ended early, see {self.name}.log") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                text = "".join(output)
                if re.search(r"^\s*(Error|ERROR|Fatal)", text, re.MULTILINE):
                    raise TrimError(f"ngspice failed in {self.name}, see {self.name}.log")
                return text
            output.append(line)
        raise TrimError(f"ngspice ended early, see {self.name}.log")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            for line in self.process.stdout:
                self.log.write(line)
            self.process.wait()
        self.log.close()


def signoff_temperature():
    """The corner's temperature from sign-off's environment."""
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        raise TrimError(f"{missing} is not set") from None


def signoff_environment():
    """Header, netlist, run folder and supply that sign-off gives a command."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as missing:
        raise TrimError(f"{missing} is not set") from None


def run_ngspice(deck, name, workdir):
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise TrimError(f"ngspice failed on {name}.sp, see {name}.log")
    return log


# ----------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------

def check_alive(readings):
    """A dead core (a failed operating point) reads vref_raw near zero."""
    dead = [code for code, values in readings.items() if values[-1] < 0.3]
    if dead:
        raise TrimError(f"vref_raw below 0.3 V at codes {dead}: core not running")


def check_sweep_alive(temperatures, volts):
    """A sweep point near zero is no reading of the running core.

    Each point of a temperature sweep is an operating point from zero,
    which can land on a state where the core is dead or the start-up
    still injects (design notes, notes 39 and 41), so such a sweep fails.
    """
    dead = [t for t, v in zip(temperatures, volts) if v < 0.3]
    if dead:
        raise TrimError(f"VREF below 0.3 V at {dead} C: the operating point is off the running state")


def parse_nodes(text):
    """Node voltages from ngspice's print all, as nodeset lines.

    Branch currents and device-internal nodes (names with #) are left
    out; every other line must read NAME = VALUE.
    """
    lines = []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+) = ([-+0-9.eE]+)\s*", line)
        if not match:
            raise TrimError(f"unparsed node line: {line.strip()!r}")
        name, value = match.groups()
        if "#" in name:
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        lines.append(f".nodeset v({name})={float(value):.10e}")
    if not lines:
        raise TrimError("no node voltages to start from")
    return lines


def nearest_alive(temperatures, volts, temperature):
    """The live sweep point nearest a dead one, lower first on a tie."""
    alive = [t for t, v in zip(temperatures, volts) if v >= 0.3]
    if not alive:
        raise TrimError("no sweep point is on the running state")
    return min(alive, key=lambda t: (abs(t - temperature), t))


def check_temperatures(log, count, temperature=27.0):
    """Every operating point of a reading deck must run at 27 C."""
    found = [float(t) for t in
             re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]
    if len(found) != count:
        raise TrimError(f"{len(found)} analyses in the log for {count} readings")
    wrong = [t for t in found if abs(t - temperature) > 1e-6]
    if wrong:
        raise TrimError(f"readings at {wrong} C instead of {temperature} C")


class Part:
    """One mismatch draw of the macro, read through ngspice.

    Every reading of a part goes to one ngspice session on one header,
    so it is the same draw; the session starts at the first reading and
    ends with close().
    """

    SECOND = "vref_raw"

    def __init__(self, header, netlist, workdir, vdd):
        self.header, self.netlist, self.workdir, self.vdd = header, netlist, workdir, vdd
        self.session = None
        self.test, self.normal = {}, {}

    def deck(self):
        return (deck_head(self.header, self.netlist, "suwa-vref trim readings")
                + bench_circuit(self.vdd) + ".end\n")

    def read(self, test_codes=(), normal_codes=()):
        reads = ([("testread", c) for c in test_codes]
                 + [("normread", c) for c in normal_codes])
        if self.session is None:
            self.session = Session(self.deck(), "readings", self.workdir)
            self.session.command(["set num_threads=1", "option temp=27"])
        lines = [line for tag, code in reads for line in reading_lines(tag, code, self.SECOND)]
        log = self.session.command(lines)
        check_temperatures(log, len(reads))
        test = parse_readings(log, "testread", list(test_codes))
        normal = parse_readings(log, "normread", list(normal_codes))
        check_alive(test)
        check_alive(normal)
        self.test.update(test)
        self.normal.update(normal)

    def test_reading(self, code):
        if code not in self.test:
            self.read(test_codes=[code])
        return self.test[code][0]

    def restart_dead_points(self, code, temperatures, volts):
        """Solve dead sweep points again from the running state.

        Every dead point's operating point is taken again in a second
        deck whose nodesets are the solution at the live point nearest
        the first dead one, so that the solver starts on the running
        state. Its VREF replaces the dead one; a point that stays dead
        still fails the sweep.
        """
        volts = list(volts)
        dead = [k for k, v in enumerate(volts) if v < 0.3]
        if not dead:
            return volts
        start = nearest_alive(temperatures, volts, temperatures[dead[0]])
        log = self.session.command([f"option temp={start:g}", "op",
                                    'echo "start 0 $&v(vref)"', "print all > nodes.txt"])
        if parse_readings(log, "start", [0])[0][0] < 0.3:
            raise TrimError(f"the operating point at {start:g} C is off the running state")
        with open(os.path.join(self.workdir, "nodes.txt")) as handle:
            nodesets = parse_nodes(handle.read())
        deck = self.deck().replace(".end\n", "\n".join(nodesets) + "\n.end\n")
        rescue = Session(deck, "restart", self.workdir)
        try:
            lines = ["set num_threads=1", f"alter vc dc={code}", "alter vm dc=0"]
            for k in dead:
                lines += [f"option temp={temperatures[k]:g}", "op",
                          f'echo "restart {k} $&v(vref)"']
            log = rescue.command(lines)
        finally:
            rescue.close()
        for k, values in parse_readings(log, "restart", dead).items():
            volts[k] = values[0]
        return volts

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None


def trim(part, target):
    """Run the procedure on a part; return the picked code.

    The first batch reads code 16 in both modes, since code 16 is the
    first bit decision and the untrimmed figure.
    """
    part.read(test_codes=[16], normal_codes=[16])
    code, _ = successive_approximation(part.test_reading, target)
    if code not in part.normal:
        part.read(normal_codes=[code])
    return code


def main(argv):
    if len(argv) != 2 or argv[1] not in ("trim", "tc"):
        print("usage: vref_trim.py trim|tc", file=sys.stderr)
        return 2
    try:
        header, netlist, workdir, vdd = signoff_environment()
    except TrimError as failure:
        print(f"vref_trim.py: {failure}", file=sys.stderr)
        return 2
    part = Part(header, netlist, workdir, vdd)
    try:
        target = read_target()
        code = trim(part, target)
        vref = part.normal[code][0]
        print(f"trim_code = {code}")
        if argv[1] == "trim":
            print(f"trim_error_pct = {error_pct(vref, target):.4f}")
            print(f"untrimmed_error_pct = {error_pct(part.normal[16][0], target):.4f}")
            print(f"read_error_mv = {(part.test[code][0] - vref) * 1e3:.4f}")
            print(f"test_reads = {len(part.test)}")
        else:
            part.session.command([f"alter vc dc={code}", "alter vm dc=0", "dc temp 0 70 5",
                                  "wrdata sweep.txt v(vref)"])
            temperatures, volts = read_sweep(os.path.join(workdir, "sweep.txt"))
            volts = part.restart_dead_points(code, temperatures, volts)
            check_sweep_alive(temperatures, volts)
            print(f"tc_ppm = {box_tc_ppm(temperatures, volts):.3f}")
            print(f"vref_27_mv = {vref * 1e3:.3f}")
    except (TrimError, OSError) as failure:
        print(f"vref_trim.py: {failure}", file=sys.stderr)
        return 1
    finally:
        part.close()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
