# ----------------------------------------------------------------------
# test_logic_bench.py    Tests of the logic bench's summaries
# ----------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import logic_bench  # noqa: E402
from logic_bench import BENCH, RESET, BenchError  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------
# Good summaries
# ----------------------------------------------------------------------

def test_bench_summary_gives_the_failed_checks():
    assert logic_bench.parse_summary(read("logic_tb_good.txt"), BENCH) == 5


def test_reset_summary_gives_the_unknown_outputs():
    # the power-up line before reset is not the summary
    assert logic_bench.parse_summary(read("logic_reset_good.txt"), RESET) == 0


# ----------------------------------------------------------------------
# Summaries that must fail
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, top", [
    ("logic_tb_garbled.txt", BENCH),
    ("logic_tb_missing.txt", BENCH),
    ("logic_reset_garbled.txt", RESET),
    ("logic_tb_good.txt", RESET),
])
def test_unusable_summary_fails(name, top):
    with pytest.raises(BenchError):
        logic_bench.parse_summary(read(name), top)


def test_repeated_summary_fails():
    text = read("logic_tb_good.txt")
    with pytest.raises(BenchError):
        logic_bench.parse_summary(text + text, BENCH)


def test_summary_of_no_checks_fails():
    with pytest.raises(BenchError):
        logic_bench.parse_summary("logic_tb: 0 checks, 0 failed\n", BENCH)


def test_failed_compile_prints_no_figure(tmp_path, monkeypatch, capsys):
    def compile_error(command, **options):
        return subprocess.CompletedProcess(command, 1, "", "syntax error\n")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench.subprocess, "run", compile_error)
    assert logic_bench.main() != 0
    assert "=" not in capsys.readouterr().out


def test_construct_left_out_prints_no_figure(tmp_path, monkeypatch, capsys):
    def sorry(command, **options):
        return subprocess.CompletedProcess(command, 0, "", "sorry: not supported yet.\n")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench.subprocess, "run", sorry)
    assert logic_bench.main() != 0
    assert "=" not in capsys.readouterr().out
