# ----------------------------------------------------------------------
# test_crossings_doc.py    Tests of the crossings record writer
# ----------------------------------------------------------------------
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import crossings_doc  # noqa: E402
from crossings_doc import CrossingsError  # noqa: E402


def test_record_keeps_every_value_and_the_miss(tmp_path):
    output = tmp_path / "crossings.rst"
    crossings_doc.write(os.path.join(CASES, "crossings_good"), "abc1234",
                        str(output))
    text = output.read_text()
    assert "missed on the schematic" in text
    assert "41.2" in text and "61.9" in text
    assert "commit abc1234" in text
    # crossings in the record's own order, the cold one last
    assert text.index("ff_hot_1v6\n") < text.index("ss_cold_1v5\n")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(CrossingsError):
        crossings_doc.write(os.path.join(CASES, "crossings_garbled"), "abc",
                            str(tmp_path / "out.rst"))


def test_missing_run_fails(tmp_path):
    with pytest.raises(CrossingsError):
        crossings_doc.write(str(tmp_path), "abc", str(tmp_path / "out.rst"))
