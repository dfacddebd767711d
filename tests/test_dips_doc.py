# ----------------------------------------------------------------------
# test_dips_doc.py    Tests of the supply-dip record writer
# ----------------------------------------------------------------------
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import dips_doc  # noqa: E402
from crossings_doc import CrossingsError  # noqa: E402
from dips_doc import DipsError  # noqa: E402


def cell_rows(text, title):
    """Rows of the list-table that follows a section title."""
    part = text.split(title, 1)[1]
    rows = []
    for block in part.split("   * - ")[2:]:
        cells = [line.strip().lstrip("- ").strip()
                 for line in block.strip().splitlines()]
        rows.append(cells)
        if "==" in block:
            break
    return rows


def test_each_value_lands_in_its_own_cell(tmp_path):
    output = tmp_path / "dips.rst"
    dips_doc.write(os.path.join(CASES, "dips_good"), "abc1234", str(output))
    text = output.read_text()
    assert "commit abc1234" in text
    assert "missed" in text
    excess = cell_rows(text, "dip_excess\n")
    # depth 0.3 V first, then 0.6 V; corners in the order tt, slow_cold, fast_hot
    assert excess[0][:5] == ["0.3 V", "10 us", "0.125", "3.5", "not run"]
    assert excess[1][:5] == ["0.6 V", "500 us", "6.75", "not run", "0.5"]
    settle = cell_rows(text, "dip_settle\n")
    assert settle[0][:5] == ["0.3 V", "10 us", "0", "12.5", "not run"]
    assert settle[1][:5] == ["0.6 V", "500 us", "7.25", "not run", "231.4"]


def test_widths_sort_by_time_not_text():
    assert dips_doc.width_us("500u") > dips_doc.width_us("50u") > dips_doc.width_us("10u")
    assert dips_doc.width_us("1m") == pytest.approx(1000.0)


def test_case_without_width_fails(tmp_path):
    with pytest.raises(DipsError):
        dips_doc.write(os.path.join(CASES, "dips_garbled"), "abc",
                       str(tmp_path / "out.rst"))


def test_missing_run_fails(tmp_path):
    with pytest.raises(CrossingsError):
        dips_doc.write(str(tmp_path), "abc", str(tmp_path / "out.rst"))


def test_run_without_dips_fails(tmp_path):
    with pytest.raises(DipsError):
        dips_doc.write(os.path.join(CASES, "crossings_good"), "abc",
                       str(tmp_path / "out.rst"))
