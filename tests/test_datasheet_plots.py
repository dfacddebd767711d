# ----------------------------------------------------------------------
# test_datasheet_plots.py    Tests of the datasheet curves' inputs
# ----------------------------------------------------------------------
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "plots")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import datasheet_plots  # noqa: E402
from datasheet_plots import PlotError  # noqa: E402


def test_sweep_is_read():
    rows = datasheet_plots.read_table(os.path.join(CASES, "sweep_good.txt"), 1)
    assert rows == [[0.0, 0.7612], [5.0, 0.7605]]


def test_garbled_or_missing_sweep_fails():
    with pytest.raises(PlotError):
        datasheet_plots.read_table(os.path.join(CASES, "sweep_garbled.txt"), 1)
    with pytest.raises(PlotError):
        datasheet_plots.read_table(os.path.join(CASES, "no_such_file.txt"), 1)
    with pytest.raises(PlotError):
        datasheet_plots.read_table(os.path.join(CASES, "sweep_good.txt"), 2)


def test_trim_points_are_read_and_a_missing_code_fails():
    points = datasheet_plots.read_trim_points(os.path.join(CASES, "trim_good.log"))
    assert points[0] == pytest.approx(0.69)
    assert points[31] == pytest.approx(0.783)
    with pytest.raises(PlotError):
        datasheet_plots.read_trim_points(os.path.join(CASES, "trim_missing.log"))


def test_block_points_of_one_code_in_temperature_order():
    path = os.path.join(CASES, "block_run.log")
    assert datasheet_plots.read_block_points(path, 0) == [
        (0.0, 0.7301), (10.0, 0.7311), (70.0, 0.7401)]
    with pytest.raises(PlotError):
        datasheet_plots.read_block_points(path, 31)
