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

TRUTH = dict(t_ref=27.0, n_eff=1.15, tc_n1=2e-4, tc_n2=-1e-6, ln_k16=5.25,
             tc_k1=1e-4, tc_k2=2e-7, k2=-0.01, k2_t1=1e-4, k2_t2=1e-6,
             k3=0.002, k3_t1=-1e-5, k3_t2=1e-7, vgs_ct=0.601, tc_c1=-5.8e-4,
             tc_c2=1e-7, eta=0.22, eta_t1=1e-4, eta_t2=-1e-6, eta2=0.4,
             eta2_t1=1e-3, eta2_t2=1e-5)


def stack(truth, code, temp_c):
    """vptat and vref_raw by the model's own equations."""
    vptat = vref_model.model_vptat(truth, code, temp_c)
    return vptat, vptat + vref_model.model_vctat(truth, code, temp_c)


def grid_of(truth):
    return {(c, t): stack(truth, c, t)
            for c in vref_model.FIT_CODES for t in vref_model.FIT_TEMPS}


def test_fit_recovers_the_stack_and_ctat_terms():
    grid = grid_of(TRUTH)
    raw16 = stack(TRUTH, 16, 27.0)[1]
    points = {"vdd_low": raw16 * (1 - 0.2 * 1e-4), "vdd_high": raw16 * (1 + 0.18 * 1e-4),
              "test16": (raw16 + 0.5e-3, raw16)}
    params = vref_model.fit_parameters(grid, points, 1.8)
    for name, value in TRUTH.items():
        assert params[name] == pytest.approx(value, rel=1e-5, abs=1e-12), name
    assert params["line"] == pytest.approx(1e-4, rel=1e-6)
    assert params["read_offset"] == pytest.approx(0.5e-3)


def test_fit_rejects_a_stack_that_does_not_rise_with_the_code():
    grid = grid_of(TRUTH)
    grid[(24, 35.0)] = (grid[(8, 35.0)][0], grid[(24, 35.0)][1])
    with pytest.raises(TrimError):
        vref_model.fit_parameters(grid, {}, 1.8)


def test_fit_needs_five_codes_at_every_temperature():
    grid = {key: value for key, value in grid_of(TRUTH).items() if key[0] != 8}
    with pytest.raises(TrimError):
        vref_model.fit_parameters(grid, {}, 1.8)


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
