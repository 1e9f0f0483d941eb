"""Controller in ngspice through d_cosim"""
import os
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SO_DEFAULT = os.path.join(ROOT, "build", "cosim", "elbow_rail_cosim.so")
SO = os.environ.get("ELBOW_RAIL_COSIM_SO", SO_DEFAULT)
RTL = [os.path.join(ROOT, "rtl", f) for f in ("elbow_rail_cosim.v", "elbow_rail_ctrl.sv", "elbow_rail_cg.sv")]
VDD = 1.2


def build_so():
    """The build command of the library (the same as the Makefile rule should run)."""
    if SO != SO_DEFAULT:
        assert os.path.exists(SO), f"no library {SO}"
        return
    if os.path.exists(SO) and os.path.getmtime(SO) > max(os.path.getmtime(f) for f in RTL):
        return
    d = os.path.dirname(SO)
    os.makedirs(d, exist_ok=True)
    shutil.rmtree(os.path.join(d, "elbow_rail_cosim_obj_dir"), ignore_errors=True)
    r = subprocess.run(["ngspice", "-b", "vlnggen"] + RTL, cwd=d, capture_output=True, text=True)
    assert r.returncode == 0 and os.path.exists(SO), f"vlnggen failed:\n{r.stdout[-3000:]}{r.stderr[-3000:]}"


def decode(cols, vdd=VDD):
    """Code from D7..D0 voltages (columns in that order): bit set above vdd/2."""
    bits = (np.asarray(cols) > vdd / 2).astype(int)
    return bits @ (2 ** np.arange(7, -1, -1))


def read_wrdata(path, n):
    a = np.loadtxt(path, ndmin=2)
    if a.shape[1] != 2 * n:
        raise ValueError(f"{path}: {a.shape[1]} columns, expected {2 * n}")
    return a[:, 0], a[:, 1::2]


def test_decode_known_and_garbled(tmp_path):
    assert decode([[1.2, 0, 1.2, 0, 0, 1.2, 0, 1.2]])[0] == 0b10100101
    assert decode([[0, 0, 0, 0, 0, 0, 0, 1.1]])[0] == 1
    p = tmp_path / "bad.txt"
    p.write_text("0 1 2\n")
    with pytest.raises(ValueError):
        read_wrdata(str(p), 10)
    with pytest.raises(OSError):
        read_wrdata(str(tmp_path / "missing.txt"), 10)


@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    build_so()
    d = tmp_path_factory.mktemp("ctrl_cosim")
    with open(os.path.join(ROOT, "spice", "ctrl_cosim.spice")) as f:
        sub = f.read().replace("$ROOT/build/cosim/elbow_rail_cosim.so", SO).replace("$ROOT", ROOT)
    (d / "ctrl_cosim.spice").write_text(sub)
    shutil.copy(os.path.join(ROOT, "tests", "cases", "ctrl_cosim.cir"), d)
    r = subprocess.run(["ngspice", "-b", "ctrl_cosim.cir"], cwd=d, capture_output=True, text=True)
    out = d / "ctrl_cosim_out.txt"
    assert r.returncode == 0 and out.exists(), f"ngspice failed:\n{r.stdout[-3000:]}{r.stderr[-3000:]}"
    assert "error" not in (r.stdout + r.stderr).lower(), r.stdout[-3000:]
    t, cols = read_wrdata(str(out), 10)  # clkd, d7..d0, cmp_en
    return t, cols[:, 0], decode(cols[:, 1:9]), cols[:, 9]


def at(t, x, when):
    return x[np.searchsorted(t, when)]


def test_reset_gives_code_0(sim):
    t, clkd, code, cmp_en = sim
    m = (t > 20e-9) & (t < 0.3e-6)
    assert code[m].max() == 0
    assert cmp_en[m].max() < 0.1 * VDD


def test_up_climbs_code(sim):
    t, clkd, code, cmp_en = sim
    m = (t > 0.3e-6) & (t < 4.0e-6)
    # UP and DROOP high, as at start-up: the code climbs 4 codes a period, never down
    steps = np.diff(code[m])
    assert np.all(steps >= 0) and set(np.unique(steps)) <= {0, 4}
    assert at(t, code, 1.5e-6) > 0
    assert at(t, code, 3.9e-6) - at(t, code, 1.5e-6) == 4 * 24
    assert at(t, cmp_en, 3.9e-6) > 0.9 * VDD


def test_en_low_returns_code_0_with_clkd_running(sim):
    t, clkd, code, cmp_en = sim
    m = (t > 4.5e-6) & (t < 5.5e-6)
    assert code[m].max() == 0
    assert cmp_en[m].max() < 0.1 * VDD
    rising = np.sum((clkd[m][:-1] < VDD / 2) & (clkd[m][1:] >= VDD / 2))
    assert rising >= 9  # CLKD keeps running (10 MHz over 1 us)
    assert at(t, code, 6.9e-6) >= 32  # enabled again: the climb starts again from 0
