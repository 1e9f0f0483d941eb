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
    t, v, code, mode, gain = run.run_case(vvp, str(tmp_path / "tr.txt"), **run.corner_args(10.7),
                                          i0_ua=450.0, t_rst_ns=200, t_en_ns=1000, t_end_ns=8000)
    assert v[0] == pytest.approx(0.0, abs=1e-3)  # reset: array off
    assert code[t < 1000].max() == 0  # code 0 until enable
    assert ms.mean(t, v, 6000, 8000) == pytest.approx(0.9, abs=0.01)
    assert 38 <= code[-1] <= 56  # 0.5 mA at LSB 10.7 uA (VDS 0.3 V): about 47 units
    assert ms.vmax(t, v, 1000, 8000) < 0.95  # the start-up's landing (was 75 mV over VREF)


def test_release_is_cut_fast(tmp_path):
    """500 -> 50 uA at 6 us, tt array: the release cut (DOWN) starts within 5 periods and the
    code falls below a quarter of its value within 10 periods; VOUT peaks under 1.05 V."""
    vvp = run.compile_model(str(tmp_path), {})
    t, v, code, mode, gain = run.run_case(vvp, str(tmp_path / "tr.txt"), **run.corner_args(10.7),
                                          i0_ua=450.0, t_rst_ns=200, t_en_ns=500, t1_ns=6000.0, i1_ua=0.0,
                                          t_end_ns=9000)
    c0 = code[(t > 5000) & (t < 6000)].mean()
    assert 38 <= c0 <= 56
    down = t[(t > 6000) & (mode == ms.DOWN)]
    assert len(down) and down[0] < 6500
    assert code[(t > 6000) & (t < 7000)].min() < c0 / 4
    assert ms.vmax(t, v, 6000, 9000) < 1.05  # first round: 1.11 V


def test_failed_run_raises(tmp_path):
    vvp = run.compile_model(str(tmp_path), {})
    with pytest.raises(Exception):
        run.run_case(vvp, str(tmp_path / "no_such_dir" / "tr.txt"), t_end_ns=100)


def test_cli_rejects_unknown_record():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run.py"), "nonsense"],
                       capture_output=True, text=True)
    assert r.returncode != 0
