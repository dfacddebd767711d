# ----------------------------------------------------------------------
# test_vref_trim.py    Tests of the trim procedure's measurements
# ----------------------------------------------------------------------
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import vref_trim  # noqa: E402
from vref_trim import TrimError  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------
# Box temperature coefficient
# ----------------------------------------------------------------------

def test_box_tc_of_a_parabola():
    # V = 0.770 + 1e-5 (T - 35)^2 from 0 to 70 C: a 12.25 mV box around
    # a mean of 0.7746667 V, so 12.25e-3 / (0.7746667 * 70) = 225.904 ppm/C
    temperatures, volts = vref_trim.read_sweep(case("sweep_parabola.txt"))
    assert vref_trim.box_tc_ppm(temperatures, volts) == pytest.approx(225.904, abs=0.01)


def test_box_tc_is_a_magnitude_for_both_slopes():
    temperatures = [0.0, 35.0, 70.0]
    rising = [0.760, 0.765, 0.770]
    falling = list(reversed(rising))
    expected = 0.010 / (0.765 * 70) * 1e6
    assert vref_trim.box_tc_ppm(temperatures, rising) == pytest.approx(expected)
    assert vref_trim.box_tc_ppm(temperatures, falling) == pytest.approx(expected)


def test_box_tc_rejects_a_flat_temperature_axis():
    with pytest.raises(TrimError):
        vref_trim.box_tc_ppm([27.0, 27.0], [0.76, 0.77])


def test_short_sweep_fails():
    with pytest.raises(TrimError):
        vref_trim.read_sweep(case("sweep_short.txt"))


# ----------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------

def test_pick_code_nearest_the_target():
    # 0.700 V + 4 mV a code: 0.7671 V lies 0.9 mV below code 17 and
    # 3.1 mV above code 16
    readings = vref_trim.parse_readings(read("readings_linear.txt"), "testread")
    values = {code: value[0] for code, value in readings.items()}
    assert vref_trim.pick_code(values, 0.7671) == 17
    assert vref_trim.pick_code(values, 0.7649) == 16


def test_pick_code_does_not_depend_on_order():
    forward = {14: 0.7600, 15: 0.7650, 16: 0.7700}
    backward = dict(reversed(list(forward.items())))
    assert vref_trim.pick_code(forward, 0.7662) == 15
    assert vref_trim.pick_code(backward, 0.7662) == 15
    assert vref_trim.pick_code(forward, 0.7689) == 16
    assert vref_trim.pick_code(backward, 0.7689) == 16


def test_pick_code_tie_goes_to_the_lower_code():
    assert vref_trim.pick_code({3: 0.750, 2: 0.740}, 0.745) == 2


def transfer_linear(code):
    return 0.700 + 0.004 * code


def transfer_uneven(code):
    # rises with the code in steps of 0.25 % to 0.75 % of 0.76 V, the
    # range the trim rows allow, with the wider steps in the upper half
    steps = [0.0019 if c < 16 else 0.0057 for c in range(code)]
    return 0.690 + sum(steps)


@pytest.mark.parametrize("transfer", [transfer_linear, transfer_uneven])
def test_successive_approximation_agrees_with_a_scan(transfer):
    scan = {code: transfer(code) for code in vref_trim.CODES}
    low, high = scan[0] - 0.01, scan[31] + 0.01
    for step in range(401):
        target = low + (high - low) * step / 400
        code, readings = vref_trim.successive_approximation(transfer, target)
        assert code == vref_trim.pick_code(scan, target), target
        assert len(readings) <= 7
        assert all(readings[c] == scan[c] for c in readings)


def test_successive_approximation_reads_the_top_bit_first():
    order = []

    def read(code):
        order.append(code)
        return transfer_linear(code)

    vref_trim.successive_approximation(read, 0.7671)
    assert order[0] == 16 and order[1] in (8, 24)


def test_readings_of_some_codes():
    text = "testread 16 0.764 0.763\ntestread 8 0.732 0.731\n"
    readings = vref_trim.parse_readings(text, "testread", [8, 16])
    assert readings == {16: (0.764, 0.763), 8: (0.732, 0.731)}
    with pytest.raises(TrimError):
        vref_trim.parse_readings(text, "testread", [16])
    with pytest.raises(TrimError):
        vref_trim.parse_readings(text, "testread", [8, 16, 24])


def test_error_sign_and_size():
    assert vref_trim.error_pct(0.7748, 0.7671) == pytest.approx(1.00378, abs=1e-4)
    assert vref_trim.error_pct(0.7594, 0.7671) == pytest.approx(-1.00378, abs=1e-4)


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_garbled_reading_fails():
    with pytest.raises(TrimError):
        vref_trim.parse_readings(read("readings_garbled.txt"), "testread")


def test_missing_code_fails():
    with pytest.raises(TrimError):
        vref_trim.parse_readings(read("readings_missing.txt"), "testread")


def test_repeated_code_fails():
    text = read("readings_linear.txt") + "testread 5 0.72 0.72\n"
    with pytest.raises(TrimError):
        vref_trim.parse_readings(text, "testread")


def test_dead_core_fails():
    readings = {code: (0.76, 0.76) for code in range(32)}
    readings[9] = (0.76, 0.02)
    with pytest.raises(TrimError):
        vref_trim.check_alive(readings)


def test_reading_at_the_corner_temperature_fails():
    log = read("reading_log_reset.txt")
    with pytest.raises(TrimError):
        vref_trim.check_temperatures(log, 2)
    at_27 = log.replace("TEMP = 0.000000", "TEMP = 27.000000")
    vref_trim.check_temperatures(at_27, 2)
    with pytest.raises(TrimError):
        vref_trim.check_temperatures(at_27, 3)


def test_target_is_read_and_a_missing_one_fails():
    assert vref_trim.read_target(case("target_good.sp")) == pytest.approx(0.7671)
    with pytest.raises(TrimError):
        vref_trim.read_target(case("target_none.sp"))
    with pytest.raises(OSError):
        vref_trim.read_target(case("no_such_file.sp"))


def test_project_target_is_readable():
    path = os.path.join(HERE, "..", vref_trim.TARGET_FILE)
    assert 0.4 < vref_trim.read_target(path) < 1.0


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert vref_trim.main(["vref_trim.py", "trim"]) == 2
    assert vref_trim.main(["vref_trim.py", "nomode"]) == 2


# ----------------------------------------------------------------------
# The interactive ngspice session
# ----------------------------------------------------------------------

DIVIDER = """* divider
vin in 0 1.0
r1 in out 3k
r2 out 0 1k
.end
"""


def test_session_reads_operating_points_in_turn(tmp_path):
    session = vref_trim.Session(DIVIDER, "divider", str(tmp_path))
    try:
        first = session.command(["op", 'echo "point $&v(out)"'])
        second = session.command(["alter vin dc=2.0", "op", 'echo "point $&v(out)"'])
    finally:
        session.close()
    assert float(first.split("point ")[-1].split()[0]) == pytest.approx(0.25)
    assert float(second.split("point ")[-1].split()[0]) == pytest.approx(0.5)
    assert "batch_3_done" in (tmp_path / "divider.log").read_text()


def test_session_error_fails(tmp_path):
    session = vref_trim.Session(DIVIDER, "divider", str(tmp_path))
    try:
        with pytest.raises(TrimError):
            session.command(["alter nosuchsource dc=1", "op"])
    finally:
        session.close()


def test_sweep_with_a_dead_point_fails():
    temperatures = [0.0, 5.0, 10.0]
    vref_trim.check_sweep_alive(temperatures, [0.783, 0.782, 0.782])
    with pytest.raises(TrimError):
        vref_trim.check_sweep_alive(temperatures, [0.783, 0.078, 0.782])


NODES = """lbuf = 5.2697998805e-10
vsup#branch = -1.8858e-07
m.xcore.x0.msky130_fd_pr__nfet_01v8#body = 1.48e-14
xcore.gp = 1.1939955285e+00
v(vref) = 8.1e-01
"""


def test_nodes_become_nodesets_without_branches_or_device_nodes():
    assert vref_trim.parse_nodes(NODES) == [
        ".nodeset v(lbuf)=5.2697998805e-10",
        ".nodeset v(xcore.gp)=1.1939955285e+00",
        ".nodeset v(vref)=8.1000000000e-01",
    ]


def test_garbled_or_empty_nodes_fail():
    with pytest.raises(TrimError):
        vref_trim.parse_nodes("xcore.gp = 1.19\nxcore.n1 0.36\n")
    with pytest.raises(TrimError):
        vref_trim.parse_nodes("vsup#branch = -1.8e-07\n")


def test_nearest_alive_point_in_both_directions():
    temperatures = [0.0, 5.0, 10.0, 15.0, 20.0]
    assert vref_trim.nearest_alive(temperatures, [0.8, 0.8, 0.02, 0.02, 0.8], 15.0) == 20.0
    assert vref_trim.nearest_alive(temperatures, [0.8, 0.02, 0.02, 0.8, 0.8], 5.0) == 0.0
    assert vref_trim.nearest_alive(temperatures, [0.8, 0.02, 0.02, 0.02, 0.8], 10.0) == 0.0
    with pytest.raises(TrimError):
        vref_trim.nearest_alive(temperatures, [0.02] * 5, 10.0)


class DividerPart(vref_trim.Part):
    def deck(self):
        return ("* divider part\nvc nc 0 16\nvm nm 0 0\nvin in 0 1.6\n"
                "r1 in vref 1k\nr2 vref 0 1k\n.end\n")


def test_dead_sweep_points_are_solved_again(tmp_path):
    part = DividerPart("", "", str(tmp_path), 1.6)
    part.session = vref_trim.Session(part.deck(), "readings", str(tmp_path))
    try:
        volts = part.restart_dead_points(16, [0.0, 5.0, 10.0], [0.8, 0.01, 0.8])
    finally:
        part.close()
    assert volts == pytest.approx([0.8, 0.8, 0.8])
    assert ".nodeset v(vref)=" in (tmp_path / "restart.sp").read_text()
