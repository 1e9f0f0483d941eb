"""Loop model and its records"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import run  # noqa: E402
import measure as ms  # noqa: E402


def test_startup_case_settles(tmp_path):
    vvp = run.compile_model(str(tmp_path))
    t, v, code, mode, load = run.run_case(vvp, str(tmp_path / "tr.txt"), **run.corner_args("tt_1.2"),
                                          i0_ua=450.0, t_rst_ns=200, t_en_ns=1000, t_end_ns=8000)
    assert v[0] == pytest.approx(0.0, abs=1e-3)  # reset: array off
    assert code[t < 1000].max() == 0  # code 0 until enable
    assert ms.mean(t, v, 6000, 8000) == pytest.approx(0.9, abs=0.01)
    assert 38 <= code[-1] <= 56  # 0.5 mA at LSB 10.7 uA (VDS 0.3 V): about 47 units
    assert ms.vmax(t, v, 1000, 8000) < 0.95  # the start-up's landing (was 75 mV over VREF)


def test_release_drains_from_code_0(tmp_path):
    """500 -> 50 uA at 6 us, tt: the 5th sample above VREF starts the release, which turns the array
    off and lets the load drain the excess; VOUT peaks under 1.07 V and is back within 20 mV of
    0.9 V before 10 us."""
    vvp = run.compile_model(str(tmp_path))
    t, v, code, mode, load = run.run_case(vvp, str(tmp_path / "tr.txt"), **run.corner_args("tt_1.2"),
                                          i0_ua=450.0, t_rst_ns=200, t_en_ns=500, t1_ns=6000.0, i1_ua=0.0,
                                          t_end_ns=11000)
    c0 = code[(t > 5000) & (t < 6000)].mean()
    assert 38 <= c0 <= 56
    drained = t[(t > 6000) & (code == 0)]
    assert len(drained) and drained[0] < 6600
    assert ms.vmax(t, v, 6000, 11000) < 1.07
    assert ms.settle_time(t, v, 6000, 0.9, 0.020, 11000) < 4000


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


def test_droop_after_release_cut_jumps(tmp_path):
    """500 -> 50 uA at 6 us, then 50 -> 1000 uA at 6.5 us, while the release search is still
    cutting (tt, VIN 1.1 V: the round-one collapse case; a load that moves during a search, Design
    review, R-9): VOUT must not fall below 0.7 V and the code must pass 100 within 1 us of the step."""
    vvp = run.compile_model(str(tmp_path))
    t, v, code, mode, load = run.run_case(vvp, str(tmp_path / "tr.txt"), **run.corner_args("tt_1.1"),
                                          i0_ua=450.0, t_rst_ns=200, t_en_ns=500, t1_ns=6000.0, i1_ua=0.0,
                                          t2_ns=6500.0, i2_ua=950.0, t_end_ns=9000)
    assert ms.vmin(t, v, 6500, 9000) > 0.70
    assert code[(t > 6500) & (t < 7500)].max() > 100


def test_failed_run_raises(tmp_path):
    vvp = run.compile_model(str(tmp_path))
    with pytest.raises(Exception):
        run.run_case(vvp, str(tmp_path / "no_such_dir" / "tr.txt"), t_end_ns=100)


def test_cli_rejects_unknown_record():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run.py"), "nonsense"],
                       capture_output=True, text=True)
    assert r.returncode != 0


def trace_of_levels(levels, t_end, disturb=()):
    """A trace at 2 ns: VOUT at each level's mean with a 4 mV p-p square ripple, the code its load;
    disturb adds (t0, t1, dv) excursions."""
    t = np.arange(0.0, t_end + 1.0, 2.0)
    v = np.zeros_like(t)
    code = np.zeros(len(t), dtype=int)
    ends = [ts for ts, _, _ in levels[1:]] + [t_end]
    for (ts, err_mv, c), b in zip(levels, ends):
        m = (t >= ts) & (t < b) if b < t_end else t >= ts
        v[m] = 0.9 + 1e-3 * err_mv + 0.002 * np.where((t[m] // 50) % 2, 1, -1)
        code[m] = c
    for a, b, dv in disturb:
        v[(t >= a) & (t < b)] += dv
    return t, v, code


def test_walk_levels_judge_last_window():
    levels = [(0.0, 3.0, 5), (6000.0, -7.0, 90), (10000.0, 12.0, 45)]
    # a 60 mV dip 1 us after the second step lies outside its judged window
    t, v, code = trace_of_levels(levels, 14000.0, disturb=[(7000.0, 7400.0, -0.06)])
    got = run.walk_levels(t, v, code, 0.0, [(ts, c) for ts, _, c in levels], 14000.0)
    for (_, err, c), (load, e, rip, n) in zip(levels, got):
        assert load == c and e == pytest.approx(err, abs=0.1) and rip == pytest.approx(4.0, abs=0.01) and n == 0
    # the same dip 3 us after the step counts
    t, v, code = trace_of_levels(levels, 14000.0, disturb=[(9000.0, 9400.0, -0.06)])
    got = run.walk_levels(t, v, code, 0.0, [(ts, c) for ts, _, c in levels], 14000.0)
    assert got[1][2] == pytest.approx(64.0, abs=0.01) and got[1][1] == pytest.approx(-23.0, abs=0.1)
    assert got[0][2] == pytest.approx(4.0, abs=0.01) and got[2][2] == pytest.approx(4.0, abs=0.01)


def test_walk_levels_both_orders():
    a = [(0.0, 2.0, 5), (6000.0, -25.0, 140), (10000.0, 1.0, 70)]
    b = [(0.0, 2.0, 5), (6000.0, 1.0, 70), (10000.0, -25.0, 140)]
    for levels, bad in ((a, 1), (b, 2)):
        t, v, code = trace_of_levels(levels, 14000.0)
        got = run.walk_levels(t, v, code, 0.0, [(ts, c) for ts, _, c in levels], 14000.0)
        errs = [abs(e) for _, e, _, _ in got]
        assert errs.index(max(errs)) == bad and max(errs) == pytest.approx(25.0, abs=0.1)


def test_walk_levels_count_searches():
    # a code jump of 20 inside the judged window is one search; moves of 3 are the track's
    t, v, code = trace_of_levels([(0.0, 0.0, 50)], 6000.0)
    code[(t >= 5000.0)] += 20
    code[(t >= 5210.0) & (t < 5310.0)] += 3
    got = run.walk_levels(t, v, code, 10.0, [(0.0, 50)], 6000.0)
    assert got[0][3] == 1


def test_walk_levels_short_trace_fails():
    t, v, code = trace_of_levels([(0.0, 0.0, 50)], 3000.0)
    with pytest.raises(ValueError):
        run.walk_levels(t, v, code, 0.0, [(0.0, 50), (6000.0, 100)], 10000.0)


def test_light_measure_judges_4p5_to_6_us():
    # 4 mV p-p at 3 mV over VREF + 2 mV of offset: the mean is read against VREF + offset
    t, v, code = trace_of_levels([(0.0, 3.0, 7)], 6000.0)
    tr = (t, v, code, np.zeros(len(t), dtype=int), code.astype(float))
    r = run.light_measure(dict(off_reg=2.0, off_droop=0.0), tr)
    assert r["err_mv"] == pytest.approx(1.0, abs=0.1) and r["ripple_mv"] == pytest.approx(4.0, abs=0.01)
    assert r["searches"] == 0 and r["fail"] == 0 and r["overshoot_mv"] == pytest.approx(5.0, abs=0.01)
    # a 30 mV overshoot before 4.5 us is outside the window; a jump of 8 codes inside it fails
    t, v, code = trace_of_levels([(0.0, 3.0, 7)], 6000.0, disturb=[(3000.0, 3200.0, 0.03)])
    code[t >= 5000.0] += 8
    r = run.light_measure(dict(off_reg=0.0, off_droop=0.0), (t, v, code, np.zeros(len(t), dtype=int), code * 1.0))
    assert r["ripple_mv"] == pytest.approx(4.0, abs=0.01) and r["searches"] == 1 and r["fail"] == 1
    assert r["overshoot_mv"] == pytest.approx(35.0, abs=0.01)
    # a trace that ends before 6 us fails
    t, v, code = trace_of_levels([(0.0, 0.0, 7)], 3000.0)
    with pytest.raises(ValueError):
        run.light_measure(dict(off_reg=0.0, off_droop=0.0), (t, v, code, np.zeros(len(t), dtype=int), code * 1.0))


def test_fom_measure_reads_dip_and_recovery():
    # a 40 mV dip 100 ns after the step, back within 20 mV 300 ns after it; a 60 mV dip the other way
    for depth, back_ns in ((40.0, 300.0), (60.0, 700.0)):
        t = np.arange(0.0, 17000.0, 1.0)
        v = np.full(len(t), 0.9)
        t1 = 12000.0
        m = (t >= t1) & (t < t1 + 1000.0)
        v[m] = 0.9 - 1e-3 * depth * np.clip(1.0 - np.abs(t[m] - t1 - 100.0) / ((back_ns - 100.0) * depth / (depth - 20.0)), 0, 1)
        code = np.zeros(len(t), dtype=int)
        r = run.fom_measure(dict(t_step=t1), (t, v, code, code, code * 1.0))
        assert r["undershoot_mv"] == pytest.approx(depth, abs=0.1)
        assert r["recovery_us"] == pytest.approx(back_ns / 1e3, abs=0.01)
