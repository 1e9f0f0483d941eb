"""The loop model runs the controller RTL: one start-up case (tt array, 0.5 mA) settles near
0.9 V from code 0; a load release is cut within a few periods (the downward path); a failed run
is an error, not a figure."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import run  # noqa: E402
import measure as ms  # noqa: E402


def test_startup_case_settles(tmp_path):
    vvp = run.compile_model(str(tmp_path), {})
    t, v, code, mode, lo, hi = run.run_case(vvp, str(tmp_path / "tr.txt"), **run.corner_args("tt_1.2"),
                                          i0_ua=450.0, t_rst_ns=200, t_en_ns=1000, t_end_ns=8000)
    assert v[0] == pytest.approx(0.0, abs=1e-3)  # reset: array off
    assert code[t < 1000].max() == 0  # code 0 until enable
    assert ms.mean(t, v, 6000, 8000) == pytest.approx(0.9, abs=0.01)
    assert 38 <= code[-1] <= 56  # 0.5 mA at LSB 10.7 uA (VDS 0.3 V): about 47 units
    assert ms.vmax(t, v, 1000, 8000) < 0.95  # the start-up's landing (was 75 mV over VREF)


def test_release_is_cut_fast(tmp_path):
    """500 -> 50 uA at 6 us, tt array: the release search (SAR entered from TRACK) starts within 5
    periods and the code falls below a quarter of its value within 10 periods; VOUT peaks under
    1.05 V."""
    vvp = run.compile_model(str(tmp_path), {})
    t, v, code, mode, lo, hi = run.run_case(vvp, str(tmp_path / "tr.txt"), **run.corner_args("tt_1.2"),
                                          i0_ua=450.0, t_rst_ns=200, t_en_ns=500, t1_ns=6000.0, i1_ua=0.0,
                                          t_end_ns=9000)
    c0 = code[(t > 5000) & (t < 6000)].mean()
    assert 38 <= c0 <= 56
    srch = t[(t > 6000) & (mode == ms.SAR)]
    assert len(srch) and srch[0] < 6500
    assert code[(t > 6000) & (t < 7000)].min() < c0 / 4
    assert ms.vmax(t, v, 6000, 9000) < 1.05  # first round: 1.11 V


def test_cases_take_lsb_per_corner_and_vin():
    """Each (corner, VIN) has its own array fit: at tt the LSB at VOUT 0.9 V grows with VIN
    (VDS = VIN - 0.9 V), 6.95 / 10.74 / 14.83 uA at 1.1 / 1.2 / 1.3 V (array bench fits), and the
    six regulation cases are all there with VIN as the model's supply."""
    lsb = {k: c["lsb_ua"] for k, c in run.CASES.items()}
    assert lsb["tt_1.1"] == pytest.approx(6.95, abs=0.05)
    assert lsb["tt_1.2"] == pytest.approx(10.74, abs=0.05)
    assert lsb["tt_1.3"] == pytest.approx(14.83, abs=0.05)
    assert lsb["tt_1.1"] < lsb["tt_1.2"] < lsb["tt_1.3"]
    assert lsb["slow_cold_1.1"] < lsb["slow_cold_1.3"] and lsb["fast_hot_1.1"] < lsb["fast_hot_1.3"]
    for c in ("slow_cold", "tt", "fast_hot"):
        for v in (1.1, 1.3):
            assert run.corner_args(f"{c}_{v:g}")["vin"] == v
    with pytest.raises(KeyError):
        run.corner_args("tt_1.25")


# Open (doc/controller.md, Open items): on the bracket search's first cut VOUT's minimum here is
# 0.691 V. The release search's bracket [0, entry] clamps the droop jump at its hi (the old load),
# and only W_DROOP periods later is hi dropped and the code raised by 32 (Design review, R-9). The
# limit stays; strict, so that the test fails again as soon as the case passes.
@pytest.mark.xfail(strict=True, reason="open: VOUT min 0.691 V < 0.70 V on the bracket search's first cut (R-9)")
def test_droop_after_release_cut_jumps(tmp_path):
    """500 -> 50 uA at 6 us, then 50 -> 1000 uA at 6.5 us, while the release search is still
    cutting (tt, VIN 1.1 V: the round-one collapse case; a load that moves during a search, Design
    review, R-9): VOUT must not fall below 0.7 V and the code must pass 100 within 1 us of the step."""
    vvp = run.compile_model(str(tmp_path), {})
    t, v, code, mode, lo, hi = run.run_case(vvp, str(tmp_path / "tr.txt"), **run.corner_args("tt_1.1"),
                                          i0_ua=450.0, t_rst_ns=200, t_en_ns=500, t1_ns=6000.0, i1_ua=0.0,
                                          t2_ns=6500.0, i2_ua=950.0, t_end_ns=9000)
    assert ms.vmin(t, v, 6500, 9000) > 0.70
    assert code[(t > 6500) & (t < 7500)].max() > 100


def test_failed_run_raises(tmp_path):
    vvp = run.compile_model(str(tmp_path), {})
    with pytest.raises(Exception):
        run.run_case(vvp, str(tmp_path / "no_such_dir" / "tr.txt"), t_end_ns=100)


def test_cli_rejects_unknown_record():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run.py"), "nonsense"],
                       capture_output=True, text=True)
    assert r.returncode != 0
