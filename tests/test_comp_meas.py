"""Tests of the comp bench measurements."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import comp_meas as cm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
OK = os.path.join(CASES, "comp_ok")
OK_SWAPPED = os.path.join(CASES, "comp_ok_swapped")


def run_script(run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "comp_meas.py")],
                          env=env, capture_output=True, text=True)


def parse(out):
    return {k.strip(): float(v) for k, v in (ln.split("=") for ln in out.splitlines() if "=" in ln)}


def test_known_offsets_and_kick():
    r = run_script(OK)
    assert r.returncode == 0, r.stderr
    f = parse(r.stdout)
    assert f["offset_mv"] == pytest.approx(1.25, abs=0.01)       # a factor 2 or 1000 fails
    assert f["offset_0ohm_mv"] == pytest.approx(0.25, abs=0.01)
    assert f["kick_shift_mv"] == pytest.approx(1.0, abs=0.01)
    assert f["ramp_step_mv"] == pytest.approx(0.5, abs=0.01)
    assert f["clkd_margin_ns"] == pytest.approx(2.8, abs=0.01)
    assert f["update_window_ns"] == pytest.approx(6.5, abs=0.01)  # CLKU - CLKD, not the reverse


def test_flips_each_way_on_the_rising_edge():
    # each flip alone: sampling the input at the falling edge would move both by a full step
    c = cm.read_wrdata(os.path.join(OK, "comp_r10k.txt"))
    vin, dec = cm.decisions(c["time"], c["v(clk)"], c["v(q)"], c["v(inps)"] - 0.9)
    off, up, dn, step = cm.ramp_offset(vin, dec)
    assert up == pytest.approx(1.25e-3, abs=1e-6)
    assert dn == pytest.approx(1.25e-3, abs=1e-6)
    assert vin[0] == pytest.approx(-2e-3, abs=1e-6)       # the first edge sees the first step


def test_worst_decision_in_both_orders():
    assert cm.slower(1.2, 0.9) == 1.2
    assert cm.slower(0.9, 1.2) == 1.2
    a = parse(run_script(OK).stdout)["tdec_ns"]
    b = parse(run_script(OK_SWAPPED).stdout)["tdec_ns"]
    assert a == b == pytest.approx(1.2)


def test_kick_shift_sign_free(tmp_path):
    # the two sources swapped: the shift is the same size
    shutil.copytree(OK, tmp_path / "r")
    os.rename(tmp_path / "r" / "comp_r10k.txt", tmp_path / "r" / "tmp.txt")
    os.rename(tmp_path / "r" / "comp_r0.txt", tmp_path / "r" / "comp_r10k.txt")
    os.rename(tmp_path / "r" / "tmp.txt", tmp_path / "r" / "comp_r0.txt")
    f = parse(run_script(tmp_path / "r").stdout)
    assert f["kick_shift_mv"] == pytest.approx(1.0, abs=0.01)
    assert f["offset_mv"] == pytest.approx(0.25, abs=0.01)


def test_inverted_q_fails(tmp_path):
    # Q of the wrong sign (or QB read as Q) flips the wrong way: no figure
    shutil.copytree(OK, tmp_path / "r")
    p = tmp_path / "r" / "comp_r10k.txt"
    lines = p.read_text().splitlines()
    out = [lines[0]]
    for ln in lines[1:]:
        t, clk, q, v = ln.split()
        out.append(" %s %s %.8e %s" % (t, clk, 1.2 - float(q), v))
    p.write_text("\n".join(out) + "\n")
    r = run_script(tmp_path / "r")
    assert r.returncode != 0 and "=" not in r.stdout


@pytest.mark.parametrize("name", ["comp_r10k.txt", "comp_r0.txt", "comp_timing.txt"])
def test_missing_file_fails(tmp_path, name):
    shutil.copytree(OK, tmp_path / "r")
    os.remove(tmp_path / "r" / name)
    r = run_script(tmp_path / "r")
    assert r.returncode != 0 and "=" not in r.stdout


def test_garbled_file_fails(tmp_path):
    shutil.copytree(OK, tmp_path / "r")
    p = tmp_path / "r" / "comp_r0.txt"
    p.write_text(p.read_text().replace("e-08", "e-O8", 3))
    assert run_script(tmp_path / "r").returncode != 0


def test_ramp_without_down_part_fails(tmp_path):
    shutil.copytree(OK, tmp_path / "r")
    p = tmp_path / "r" / "comp_r10k.txt"
    lines = p.read_text().splitlines()
    p.write_text("\n".join(lines[: 1 + 6 * 9]) + "\n")         # up ramp only
    assert run_script(tmp_path / "r").returncode != 0


def test_timing_without_tdec_fails(tmp_path):
    shutil.copytree(OK, tmp_path / "r")
    (tmp_path / "r" / "comp_timing.txt").write_text("tdec_up = 1.0e+00\nclkd_ns = 4.0\n")
    assert run_script(tmp_path / "r").returncode != 0


def test_no_signoff_dir_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "comp_meas.py")],
                       env=env, capture_output=True, text=True)
    assert r.returncode != 0


def test_flat_clock_fails():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(cm.MeasError):
        cm.decisions(t, np.zeros_like(t), np.zeros_like(t), np.zeros_like(t))
