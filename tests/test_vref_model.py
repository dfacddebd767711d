# ----------------------------------------------------------------------
# test_vref_model.py    Tests of the model fit and its record
# ----------------------------------------------------------------------
import math
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import trim_model_doc  # noqa: E402
import vref_model  # noqa: E402
from vref_trim import TrimError  # noqa: E402


# ----------------------------------------------------------------------
# Fit of the model's equations
# ----------------------------------------------------------------------

def test_quadratic_through_the_origin():
    xs = [-27.0, 8.0, 43.0]
    c1, c2 = vref_model.fit_quadratic(xs, [-2e-3 * x + 3e-6 * x * x for x in xs])
    assert c1 == pytest.approx(-2e-3)
    assert c2 == pytest.approx(3e-6)


def stack(n_eff, ln_k16, eta, vgs_ct, tc_c1, temp_c, code=16):
    """vptat and vref_raw by the model's own equations (no n_eff drift)."""
    ut = vref_model.thermal_voltage(temp_c)
    vptat = n_eff * ut * (ln_k16 + math.log(vref_model.upper_units(code) / 91.0))
    vptat16 = n_eff * ut * ln_k16
    dt = temp_c - 27.0
    return vptat, vgs_ct + tc_c1 * dt + eta * (vptat - vptat16) + vptat


def test_fit_recovers_the_stack_and_ctat_terms():
    truth = dict(n_eff=1.15, ln_k16=5.25, eta=0.22, vgs_ct=0.601, tc_c1=-5.8e-4)
    sweep = {t: stack(temp_c=t, **truth) for t in (0.0, 35.0, 70.0)}
    vp16, raw16 = stack(temp_c=27.0, **truth)
    vp31, raw31 = stack(temp_c=27.0, code=31, **truth)
    points = {"normal16": (vp16, raw16), "normal31": (vp31, raw31),
              "vdd_low": raw16 * (1 - 0.2 * 1e-4), "vdd_high": raw16 * (1 + 0.18 * 1e-4),
              "test16": (raw16 + 0.5e-3, raw16)}
    params = vref_model.fit_parameters(sweep, points, 1.8)
    for name in ("n_eff", "ln_k16", "eta", "vgs_ct", "tc_c1"):
        assert params[name] == pytest.approx(truth[name], rel=1e-6)
    assert params["tc_n1"] == pytest.approx(0.0, abs=1e-9)
    assert params["line"] == pytest.approx(1e-4, rel=1e-6)
    assert params["read_offset"] == pytest.approx(0.5e-3)


def test_fit_rejects_a_stack_that_does_not_rise_with_the_code():
    points = {"normal16": (0.156, 0.757), "normal31": (0.150, 0.75)}
    with pytest.raises(TrimError):
        vref_model.fit_parameters({}, points, 1.8)


def test_unit_count_of_the_upper_device():
    assert vref_model.upper_units(0) == 14
    assert vref_model.upper_units(16) == 91
    assert vref_model.upper_units(31) == 559


# ----------------------------------------------------------------------
# Filter pole
# ----------------------------------------------------------------------

def test_pole_of_a_single_pole_gain():
    freqs = [10 ** (k / 5.0) for k in range(-20, 21)]
    gains = [1 / math.sqrt(1 + (f / 12.0) ** 2) for f in freqs]
    assert vref_model.pole_frequency(freqs, gains) == pytest.approx(12.0, rel=0.02)


def test_pole_outside_the_sweep_fails():
    freqs = [0.1, 1.0, 10.0]
    with pytest.raises(TrimError):
        vref_model.pole_frequency(freqs, [1.0, 0.99, 0.9])
    with pytest.raises(TrimError):
        vref_model.pole_frequency(freqs, [0.5, 0.4, 0.3])


# ----------------------------------------------------------------------
# Point lines
# ----------------------------------------------------------------------

def test_point_lines_are_read_and_a_missing_one_fails():
    text = "point normal16 0.156 0.757\npoint vdd_low 0.7569\n"
    points = vref_model.parse_points(text, ["normal16", "vdd_low"])
    assert points["normal16"] == (0.156, 0.757)
    assert points["vdd_low"] == 0.7569
    with pytest.raises(TrimError):
        vref_model.parse_points(text, ["normal16", "normal31"])
    with pytest.raises(TrimError):
        vref_model.parse_points("point normal16 0.156 nan\n", ["normal16"])


# ----------------------------------------------------------------------
# Record of the trim on the model
# ----------------------------------------------------------------------

def test_record_compares_codes_and_flags_failing_parts(tmp_path):
    model = tmp_path / "model"
    transistors = tmp_path / "transistors"
    shutil.copytree(os.path.join(CASES, "trim_model_good"), model)
    for n, code in ((1, 19), (2, 18)):
        (transistors / f"tt_sample_{n}").mkdir(parents=True)
        (transistors / f"tt_sample_{n}" / "command.log").write_text(f"trim_code = {code}\n")
    text = trim_model_doc.render(trim_model_doc.read_samples(model, trim_model_doc.FIGURES),
                                 "abc1234",
                                 trim_model_doc.read_samples(transistors, ("trim_code",)))
    assert "1 pick the same code" in text
    assert "Parts outside 1 % or 150 ppm/C: 3." in text


def test_record_of_a_part_without_figures_fails():
    with pytest.raises(trim_model_doc.RecordError):
        trim_model_doc.read_samples(os.path.join(CASES, "trim_model_garbled"),
                                    trim_model_doc.FIGURES)
