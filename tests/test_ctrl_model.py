"""The loop model runs the controller RTL: one start-up case (LSB 10 uA, 0.5 mA) settles near
0.9 V from code 0, and a failed run is an error, not a figure."""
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
    t, v, code, mode, gain = run.run_case(vvp, str(tmp_path / "tr.txt"), lsb_ua=10.0, vin=1.2, leak_na=2.0,
                                          i0_ua=450.0, t_rst_ns=200, t_en_ns=1000, t_end_ns=8000)
    assert v[0] == pytest.approx(0.0, abs=1e-3)  # reset: array off
    assert code[t < 1000].max() == 0  # code 0 until enable
    assert ms.mean(t, v, 6000, 8000) == pytest.approx(0.9, abs=0.01)
    assert 20 <= code[-1] <= 60  # 0.5 mA at LSB 10 uA (VDS 0.3 V): about 36 units


def test_failed_run_raises(tmp_path):
    vvp = run.compile_model(str(tmp_path), {})
    with pytest.raises(Exception):
        run.run_case(vvp, str(tmp_path / "no_such_dir" / "tr.txt"), t_end_ns=100)


def test_cli_rejects_unknown_record():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run.py"), "nonsense"],
                       capture_output=True, text=True)
    assert r.returncode != 0
