"""Tests of the array bench measurements."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import array_meas as am  # noqa: E402

IDEAL = os.path.join(ROOT, "tests", "cases", "array_ideal")
BAD = os.path.join(ROOT, "tests", "cases", "array_bad")
SCRIPT = os.path.join(ROOT, "benches", "array_meas.py")
RUN_FILES = ["array_code.txt"] + ["array_iv_c%d.txt" % c for c in am.IV_CODES]


def run_dir(tmp_path, replace=None, drop=None):
    """A run folder holding the ideal case, with one file replaced by a broken one or dropped."""
    for name in RUN_FILES:
        if name != drop:
            shutil.copy(os.path.join(IDEAL, name), tmp_path / name)
    for name, bad in (replace or {}).items():
        shutil.copy(os.path.join(BAD, bad), tmp_path / name)
    return str(tmp_path)


def figures(text):
    out = {}
    for line in text.splitlines():
        name, value = line.split("=")
        out[name.strip()] = float(value)
    return out


# ---------------------------------------------------------------- known answers

def test_ideal_case_figures(tmp_path, capsys):
    assert am.main([run_dir(tmp_path)]) == 0
    f = figures(capsys.readouterr().out)
    lsb = 8e-6 + 2.4e-6 / 255
    assert f["ifs_ma"] == pytest.approx(2.04241, rel=1e-5)
    assert f["ileak_ua"] == pytest.approx(0.01, rel=1e-4)
    assert f["lsb_ua"] == pytest.approx(lsb * 1e6, rel=1e-6)
    assert f["dnl127_lsb"] == pytest.approx(10.4e-6 / lsb - 1, rel=1e-5)     # +0.29847, sign kept
    assert f["dnl_lsb"] == pytest.approx(10.4e-6 / lsb - 1, rel=1e-5)
    assert f["dnl_code"] == 128
    assert f["inl_lsb"] == pytest.approx(127 * (1 - 8e-6 / lsb), rel=1e-4)   # 0.14924 at code 127
    assert f["gout_us"] == pytest.approx(50.0, rel=1e-6)                      # positive: I falls with VOUT
    assert f["i_unit_ua"] == pytest.approx((2.04241e-3 - 50e-6 * 0.1) / 255 * 1e6, rel=1e-5)


def test_model_table_written(tmp_path):
    d = run_dir(tmp_path)
    assert am.main([d]) == 0
    t = np.genfromtxt(os.path.join(d, "array_iv.csv"), delimiter=",", names=True)
    assert len(t) == 256 + 4 * 51
    row = t[(t["code"] == 255) & (np.abs(t["vout_v"] - 1.0) < 1e-9)][0]
    assert row["vds_v"] == pytest.approx(0.2, abs=1e-9)
    assert row["i_a"] == pytest.approx(2.04241e-3 - 5e-6, rel=1e-6)


def test_linearity_ideal_line_is_zero():
    i = 1e-9 + 5e-6 * np.arange(256)
    lsb, dnl, inl = am.linearity(i)
    assert lsb == pytest.approx(5e-6, rel=1e-12)
    assert np.max(np.abs(dnl)) < 1e-9 and np.max(np.abs(inl)) < 1e-9


def steps_with(errors):
    """Currents whose step k-1 -> k is (1 + errors[k]) LSB; the errors sum to zero so LSB = 1 uA."""
    step = np.ones(255)
    for k, e in errors.items():
        step[k - 1] += e
    return np.concatenate(([0.0], np.cumsum(step))) * 1e-6


@pytest.mark.parametrize("errors, code, worst_dnl, worst_inl", [
    ({10: 0.10, 64: 0.25, 192: -0.35}, 192, 0.35, 0.35),
    ({10: 0.10, 64: -0.35, 192: 0.25}, 64, 0.35, 0.25),
])
def test_worst_dnl_and_inl_either_order(errors, code, worst_dnl, worst_inl):
    lsb, dnl, inl = am.linearity(steps_with(errors))
    assert lsb == pytest.approx(1e-6, rel=1e-12)
    k, v = am.worst(dnl)
    assert k + 1 == code
    assert abs(v) == pytest.approx(worst_dnl, abs=1e-9)
    assert abs(am.worst(inl)[1]) == pytest.approx(worst_inl, abs=1e-9)


def test_worst_picks_larger_magnitude_in_both_orders():
    assert am.worst([0.1, -0.3, 0.2]) == (1, -0.3)
    assert am.worst([0.2, 0.3, -0.1]) == (1, 0.3)


def test_dnl127_sign():
    light = steps_with({128: -0.2, 129: 0.2})       # the MSB carry a fifth of an LSB short
    heavy = steps_with({128: 0.2, 129: -0.2})
    assert am.linearity(light)[1][127] == pytest.approx(-0.2, abs=1e-9)
    assert am.linearity(heavy)[1][127] == pytest.approx(0.2, abs=1e-9)


def test_output_conductance_value_and_sign():
    v = np.arange(0.6, 1.1001, 0.005)
    assert am.output_conductance(v, 1e-3 - 20e-6 * (v - 0.9)) == pytest.approx(20e-6, rel=1e-9)
    assert am.output_conductance(v, 1e-3 + 20e-6 * (v - 0.9)) == pytest.approx(-20e-6, rel=1e-9)
    # a curve: only the slope at 0.9 V counts (dI/dV of I = a (V - 0.9)^2 is 0 there)
    assert am.output_conductance(v, 1e-3 + 1e-3 * (v - 0.9) ** 2) == pytest.approx(0.0, abs=1e-9)


def test_current_at_interpolates():
    v = np.array([0.9, 1.0, 1.1])
    assert am.current_at(v, np.array([3.0, 2.0, 1.0]), 0.95) == pytest.approx(2.5)


# ---------------------------------------------------------------- broken inputs must fail

@pytest.mark.parametrize("name, bad", [
    ("array_code.txt", "code_text.txt"),
    ("array_code.txt", "code_nan.txt"),
    ("array_code.txt", "code_short.txt"),
    ("array_code.txt", "code_header.txt"),
    ("array_code.txt", "code_order.txt"),
    ("array_code.txt", "code_flipped.txt"),
    ("array_iv_c255.txt", "iv255_narrow.txt"),
])
def test_broken_input_fails(tmp_path, capsys, name, bad):
    assert am.main([run_dir(tmp_path, replace={name: bad})]) != 0
    assert capsys.readouterr().out == ""            # no figure printed


@pytest.mark.parametrize("drop", RUN_FILES)
def test_missing_file_fails(tmp_path, capsys, drop):
    assert am.main([run_dir(tmp_path, drop=drop)]) != 0
    assert capsys.readouterr().out == ""


def test_empty_file_fails(tmp_path):
    d = run_dir(tmp_path)
    open(os.path.join(d, "array_code.txt"), "w").close()
    with pytest.raises(am.MeasError):
        am.load(d)


def test_script_as_signoff_runs_it(tmp_path):
    """Run as the post script: SIGNOFF_DIR names the folder; exit 0 and figures, or non-zero."""
    env = dict(os.environ, SIGNOFF_DIR=run_dir(tmp_path), SIGNOFF_SEED="")   # nominal models
    ok = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert ok.returncode == 0 and "dnl_lsb = " in ok.stdout
    os.remove(tmp_path / "array_iv_c1.txt")
    bad = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == ""
    env.pop("SIGNOFF_DIR")
    none = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True, cwd=str(tmp_path))
    assert none.returncode != 0


# ---------------------------------------------------------------- mismatch samples
# A sample's run folder holds the code sweep only (tests/cases/array_sample); SIGNOFF_SEED says
# which runs are samples.
SAMPLE = os.path.join(ROOT, "tests", "cases", "array_sample")


def sample_dir(tmp_path):
    shutil.copy(os.path.join(SAMPLE, "array_code.txt"), tmp_path / "array_code.txt")
    return str(tmp_path)


def test_sample_figures_from_the_code_sweep(tmp_path, capsys):
    assert am.main([sample_dir(tmp_path)], seed="7") == 0
    f = figures(capsys.readouterr().out)
    lsb = (2550e-6 - 2e-6) / 255
    assert f["lsb_ua"] == pytest.approx(lsb * 1e6, rel=1e-6)
    assert f["dnl127_lsb"] == pytest.approx(8e-6 / lsb - 1, rel=1e-6)       # -0.19937, sign kept
    assert f["dnl_lsb"] == pytest.approx(1 - 8e-6 / lsb, rel=1e-6)
    assert f["dnl_code"] == 128
    assert f["ifs_ma"] == pytest.approx(2.548005, rel=1e-5)       # printed to 6 digits
    assert f["ileak_ua"] == pytest.approx(0.005, rel=1e-4)
    assert "gout_us" not in f and "i_unit_ua" not in f                      # nominal figures only


def test_sample_still_needs_its_code_sweep(tmp_path, capsys):
    assert am.main([str(tmp_path)], seed="7") != 0
    assert capsys.readouterr().out == ""


def test_nominal_run_without_sweeps_fails(tmp_path, capsys):
    # the same folder at nominal models (seed empty): the VOUT sweeps are expected there
    assert am.main([sample_dir(tmp_path)], seed="") != 0
    assert capsys.readouterr().out == ""


def test_garbled_seed_fails(tmp_path, capsys):
    assert am.main([sample_dir(tmp_path)], seed="one") != 0
    assert capsys.readouterr().out == ""


def test_script_reads_the_seed_from_signoff(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=sample_dir(tmp_path), SIGNOFF_SEED="3")
    ok = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert ok.returncode == 0 and "dnl_lsb = " in ok.stdout and "gout_us" not in ok.stdout
    env["SIGNOFF_SEED"] = ""
    bad = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == ""
