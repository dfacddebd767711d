#!/usr/bin/env python3
# ----------------------------------------------------------------------
# logic_bench.py    Icarus bench and reset test of the test logic
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys

RTL = ["rtl/vref_testctl.sv", "rtl/vref_trimdec.sv", "rtl/vref_logic.sv"]
DEFAULT_DIR = "build/logic/bench"

BENCH = "logic_tb"
RESET = "logic_reset_tb"

SUMMARIES = {
    BENCH: re.compile(r"^logic_tb: (\d+) checks, (\d+) failed$"),
    RESET: re.compile(r"^logic_reset_tb: (\d+) samples, (\d+) outputs unknown$"),
}


class BenchError(Exception):
    """A compile, a run or a summary that cannot be used."""


# ----------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------

def parse_summary(text, top):
    """Return the failed count from the one summary line of a run.

    The line is printed last, so a run that stops early has none. The
    first count (checks or samples) must be positive and no smaller than
    the second.
    """
    pattern = SUMMARIES[top]
    found = [pattern.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if not found:
        raise BenchError(f"{top}: no summary line")
    if len(found) > 1:
        raise BenchError(f"{top}: {len(found)} summary lines")
    total, failed = (int(group) for group in found[0].groups())
    if total == 0:
        raise BenchError(f"{top}: summary counts nothing")
    if failed > total:
        raise BenchError(f"{top}: {failed} failed of {total}")
    return failed


# ----------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------

def run(command, log, cwd=None):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result


def simulate(top, directory):
    """Compile and run one bench in directory, and return its output."""
    image = os.path.join(directory, top + ".vvp")
    if os.path.exists(image):
        os.remove(image)

    # The bench comes first, so that its timescale holds for the RTL too.
    # Icarus reports an unsupported construct as 'sorry' and may still
    # write an image that simulates something else.
    compiled = run(["iverilog", "-g2012", "-o", image, "-s", top,
                    os.path.join("benches", top + ".sv")] + RTL,
                   os.path.join(directory, top + "_compile.log"))
    if "sorry:" in compiled.stdout + compiled.stderr:
        raise BenchError(f"{top}: Icarus left a construct out")

    result = run(["vvp", "-n", top + ".vvp"],
                 os.path.join(directory, top + ".log"), cwd=directory)
    sys.stdout.write(result.stdout)
    return result.stdout


def main():
    directory = os.environ.get("SIGNOFF_DIR") or DEFAULT_DIR
    os.makedirs(directory, exist_ok=True)

    try:
        failures = parse_summary(simulate(BENCH, directory), BENCH)
        unknown = parse_summary(simulate(RESET, directory), RESET)
    except BenchError as error:
        print("logic_bench: " + str(error), file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
