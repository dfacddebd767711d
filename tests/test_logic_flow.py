# ----------------------------------------------------------------------
# test_logic_flow.py    Tests of the flow script's report reading
# ----------------------------------------------------------------------
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import logic_flow  # noqa: E402
from logic_flow import FlowError  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------

def test_route_count_is_the_final_one():
    # 18 and 6 belong to earlier iterations
    assert logic_flow.route_violations(read("flow_route_good.json")) == 3


def test_route_garbled_fails():
    with pytest.raises(FlowError):
        logic_flow.route_violations(read("flow_route_garbled.json"))


def test_route_without_count_fails():
    with pytest.raises(FlowError):
        logic_flow.route_violations(read("flow_route_missing.json"))


@pytest.mark.parametrize("text", ["", "[]", '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": 2.5}',
                                  '{"detailedroute__route__drc_errors": true}'])
def test_route_count_must_be_a_count(text):
    with pytest.raises(FlowError):
        logic_flow.route_violations(text)


# ----------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------

def test_slacks_of_one_corner():
    assert logic_flow.worst_slacks(read("flow_timing_slow.log")) == (15.8081, 1.1639)


def test_worst_of_two_corners_in_both_orders():
    slow = read("flow_timing_slow.log")
    fast = read("flow_timing_fast.log")
    assert logic_flow.worst_over_corners([slow, fast]) == (15.8081, -0.0420)
    assert logic_flow.worst_over_corners([fast, slow]) == (15.8081, -0.0420)


def test_one_corner_is_not_enough():
    with pytest.raises(FlowError):
        logic_flow.worst_over_corners([read("flow_timing_slow.log")])


@pytest.mark.parametrize("name", ["flow_timing_unconstrained.log",
                                  "flow_timing_garbled.log",
                                  "flow_timing_missing.log"])
def test_bad_timing_report_fails(name):
    with pytest.raises(FlowError):
        logic_flow.worst_slacks(read(name))


def test_a_bad_corner_spoils_the_pair():
    with pytest.raises(FlowError):
        logic_flow.worst_over_corners([read("flow_timing_slow.log"),
                                       read("flow_timing_garbled.log")])


def test_repeated_figure_fails():
    text = read("flow_timing_slow.log")
    with pytest.raises(FlowError):
        logic_flow.worst_slacks(text + text)


# ----------------------------------------------------------------------
# Slew, capacitance and fanout violations
# ----------------------------------------------------------------------

def test_counts_of_one_corner():
    counts = logic_flow.check_violations(read("flow_timing_slow.log"))
    assert counts == {"slew": 9, "cap": 0, "fanout": 0}


def test_worst_counts_of_two_corners_in_both_orders():
    # slew is worst at the slow corner, cap and fanout at the fast one
    slow = read("flow_timing_slow.log")
    fast = read("flow_timing_fast.log")
    worst = {"slew": 9, "cap": 2, "fanout": 1}
    assert logic_flow.violations_over_corners([slow, fast]) == worst
    assert logic_flow.violations_over_corners([fast, slow]) == worst


def test_clean_corners_count_zero():
    clean = read("flow_timing_clean.log")
    assert logic_flow.violations_over_corners([clean, clean]) == \
        {"slew": 0, "cap": 0, "fanout": 0}


@pytest.mark.parametrize("name", ["flow_timing_counts_garbled.log",
                                  "flow_timing_counts_missing.log",
                                  "flow_timing_unconstrained.log"])
def test_bad_count_report_fails(name):
    with pytest.raises(FlowError):
        logic_flow.check_violations(read(name))


@pytest.mark.parametrize("count", ["", "-1", "2.5", "nan", "none"])
def test_count_must_be_a_count(count):
    text = read("flow_timing_clean.log").replace(
        "max slew violation count 0", "max slew violation count " + count)
    with pytest.raises(FlowError):
        logic_flow.check_violations(text)


def test_repeated_count_fails():
    text = read("flow_timing_clean.log")
    with pytest.raises(FlowError):
        logic_flow.check_violations(text + text)


def test_counts_need_two_corners():
    with pytest.raises(FlowError):
        logic_flow.violations_over_corners([read("flow_timing_clean.log")])


def test_a_bad_corner_spoils_the_counts():
    with pytest.raises(FlowError):
        logic_flow.violations_over_corners([read("flow_timing_slow.log"),
                                            read("flow_timing_counts_missing.log")])


# ----------------------------------------------------------------------
# Flow variables
# ----------------------------------------------------------------------

def test_flow_variable_left_empty_fails():
    with pytest.raises(FlowError):
        logic_flow.make_variables(read("flow_variables.log"), logic_flow.FLOW_VARIABLES)


def test_flow_variables_read():
    values = logic_flow.make_variables(read("flow_variables.log"),
                                       ["CORNERS", "SLOW_LIB_FILES"])
    assert values == {"CORNERS": "slow fast", "SLOW_LIB_FILES": "/tmp/lib/slow.lib"}


# ----------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------

def test_missing_work_folder_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        logic_flow.main()
    assert stop.value.code != 0
    assert "=" not in capsys.readouterr().out


def test_work_folder_inside_the_flow_is_refused(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        logic_flow.main()
    assert stop.value.code != 0
    assert "=" not in capsys.readouterr().out
    assert not (tmp_path / "work").exists()


def test_failed_step_fails(tmp_path):
    with pytest.raises(FlowError):
        logic_flow.run([sys.executable, "-c", "print('worst slack max 1.0'); exit(2)"],
                       str(tmp_path / "step.log"), dict(os.environ))
