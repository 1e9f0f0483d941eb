"""Tests of the whole-IP measurements."""
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ipmeas  # noqa: E402

VDD = 1.2


def write(path, cols):
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data, fmt="%.12e")
    return str(path)


def clock(t, period=100e-9, t0=10e-9):
    return np.where(((t - t0) % period) < period / 2, VDD, 0.0) * (t >= t0)


def bits(word, t):
    return {f"v(d{i})": np.where((word >> i) & 1, VDD, 0.0) for i in range(8)}


def tgrid(t_end, dt=0.5e-9):
    """A non-uniform time grid from 0 to t_end, as ngspice writes one."""
    t = np.unique(np.concatenate((np.arange(0, t_end, dt), np.arange(0, t_end, 3 * dt) + 0.2 * dt, [t_end])))
    return t[t <= t_end]


# ---------------------------------------------------------------- primitives
def test_mean_non_uniform_grid():
    t = tgrid(2e-6)
    v = 0.9 + 0.01 * np.sin(2 * np.pi * t / 100e-9)
    assert ipmeas.mean(t, v, 0.5e-6, 1.5e-6) == pytest.approx(0.9, abs=1e-5)
    # a ramp's mean is its middle value, whatever the sampling
    assert ipmeas.mean(t, t, 0.3e-6, 0.7e-6) == pytest.approx(0.5e-6, rel=1e-6)


def test_peak_to_peak_and_edges():
    t = tgrid(1e-6)
    v = 0.9 + 0.004 * np.sin(2 * np.pi * t / 100e-9)
    assert ipmeas.peak_to_peak(t, v, 0.2e-6, 0.8e-6) == pytest.approx(0.008, rel=1e-3)
    clk = clock(t)
    up = ipmeas.rising_edges(t, clk, VDD / 2)
    down = ipmeas.falling_edges(t, clk, VDD / 2)
    assert up[0] == pytest.approx(10e-9, abs=1e-9)
    assert down[0] == pytest.approx(60e-9, abs=1e-9)


def test_settle_time_from_either_side():
    t = tgrid(3e-6)
    for sign in (+1, -1):
        # exponential approach from 0.1 V away, tau 0.2 us: within 20 mV after tau ln 5
        v = 0.9 + sign * 0.1 * np.exp(-t / 0.2e-6)
        st, ok = ipmeas.settle_time(t, v, 0.9, 0.02, 0.0, 3e-6)
        assert ok
        assert st == pytest.approx(0.2e-6 * np.log(5), rel=0.02)


def test_settle_time_not_settled_is_the_whole_span():
    t = tgrid(1e-6)
    v = np.full_like(t, 0.8)
    st, ok = ipmeas.settle_time(t, v, 0.9, 0.02, 0.1e-6, 1e-6)
    assert not ok and st == pytest.approx(0.9e-6)


def test_window_outside_data_fails():
    t = tgrid(1e-6)
    with pytest.raises(ipmeas.MeasureError):
        ipmeas.mean(t, t, 0.5e-6, 2e-6)


def test_code_reads_bits_msb_and_lsb():
    t = tgrid(1e-6)
    d = {"time": t, **bits(np.full(len(t), 0b10000001), t)}
    assert set(ipmeas.code(d, VDD)) == {129}
    d = {"time": t, **bits(np.full(len(t), 0b01111110), t)}
    assert set(ipmeas.code(d, VDD)) == {126}


# ---------------------------------------------------------------- benches
def startup_wave(tmp_path, mean_v=0.905, ripple=0.010):
    t = tgrid(12e-6)
    ten = 1e-6
    en = np.where(t >= ten, VDD, 0.0)
    v = np.clip((t - ten) / 1e-6, 0, 1) * 0.9
    tri = ripple * (np.abs(((t / 200e-9) % 1.0) - 0.5) * 2 - 0.5)  # triangle, p-p = ripple
    v = np.where(t >= 2e-6, mean_v + tri, v)
    word = np.where(t > ten, 60, 0)
    cols = {"time": t, "v(vout)": v, "v(en)": en, "v(iprof)": np.full(len(t), 0.45),
            "v(clk)": clock(t), **bits(word, t)}
    return write(tmp_path / "ip.txt", cols), ten


def test_startup_figures(tmp_path):
    path, ten = startup_wave(tmp_path)
    f = ipmeas.startup(ipmeas.load(path), VDD)
    assert f["vout_err_mv"] == pytest.approx(5.0, abs=0.1)
    assert f["ripple_mv"] == pytest.approx(10.0, abs=0.2)
    # the ramp reaches 0.88 V at ten + 0.88 / 0.9 us; the ripple stays inside the band
    assert f["startup_us"] == pytest.approx(0.88 / 0.9, abs=0.01)
    assert f["overshoot_mv"] == pytest.approx(10.0, abs=0.2)
    assert f["ss_searches"] == 0
    assert f["vout_t0_v"] == 0.0 and f["vout_min_v"] == 0.0


def test_startup_error_sign_below(tmp_path):
    path, _ = startup_wave(tmp_path, mean_v=0.888)
    f = ipmeas.startup(ipmeas.load(path), VDD)
    assert f["vout_err_mv"] == pytest.approx(12.0, abs=0.1)
    assert f["vout_mean_mv"] == pytest.approx(888.0, abs=0.1)


# The settled walk: start-up into 50 uA until 6 us, then 1 mA, 500 uA, 100 uA, 50 uA, 4 us each
WALK_STEPS = (6e-6, 10e-6, 14e-6, 18e-6)
WALK_SINK_MA = (0.0, 0.95, 0.45, 0.05, 0.0)
WALK_LOAD_UA = (50.0, 1000.0, 500.0, 100.0, 50.0)


def loadreg_wave(tmp_path, errs, ripples=None, jumps=None, steps=WALK_STEPS, t_end=22e-6,
                 early=0.0, bumps=()):
    """A walk whose levels hold 0.9 V + errs[k], with an optional triangle ripple (p-p) and
    jumps[k] code jumps of 8, 200 ns apart, from 0.3 us into each level's last 1.5 us.
    early: a dip of that many volts with a code jump every period over the 2.4 us after each step.
    bumps: (time, volts) spikes 20 ns wide."""
    t = tgrid(t_end, dt=1e-9)
    en = np.where(t >= 0.5e-6, VDD, 0.0)
    prof = np.zeros_like(t)
    v = np.full_like(t, 0.9)
    word = np.full(len(t), 40)
    starts = (0.0,) + tuple(steps)
    ends = tuple(steps) + (t_end,)
    for k, e in enumerate(errs):
        a, b = starts[k], ends[k]
        sel = t >= a
        prof[sel] = WALK_SINK_MA[k]
        v[sel] = 0.9 + e
        if ripples:
            tri = ripples[k] * (np.abs(((t / 200e-9) % 1.0) - 0.5) * 2 - 0.5)
            v[sel] += tri[sel]
        if jumps:
            for j in range(jumps[k]):
                tj = b - 1.5e-6 + 0.3e-6 + 200e-9 * j
                word = np.where(t >= tj, word + (8 if j % 2 == 0 else -8), word)
        if early and k:
            inside = (t >= a) & (t < a + 2.4e-6)
            v[inside] -= early
            word = np.where(inside & (((t - a) // 100e-9) % 2 == 1), word + 20, word)
    for tb, dv in bumps:
        v[(t >= tb) & (t < tb + 20e-9)] += dv
    return write(tmp_path / "ip.txt", {"time": t, "v(vout)": v, "v(en)": en, "v(iprof)": prof,
                                       "v(clk)": clock(t), **bits(word, t)})


@pytest.mark.parametrize("errs", [(0.002, -0.012, 0.005, 0.001, 0.0),
                                  (0.005, 0.001, 0.0, -0.012, 0.002),
                                  (-0.012, 0.005, 0.002, 0.0, 0.001)])
def test_loadreg_worst_level_in_any_order(tmp_path, errs):
    f = ipmeas.loadreg(ipmeas.load(loadreg_wave(tmp_path, errs)), VDD)
    assert f["vout_err_mv"] == pytest.approx(12.0, abs=0.05)
    for k in range(5):
        assert f[f"level{k + 1}_err_mv"] == pytest.approx(errs[k] * 1e3, abs=0.05)
        assert f[f"level{k + 1}_load_ua"] == pytest.approx(WALK_LOAD_UA[k], abs=0.1)


@pytest.mark.parametrize("ripples,jumps", [((0.004, 0.009, 0.002, 0.001, 0.003), (0, 3, 1, 0, 2)),
                                           ((0.002, 0.001, 0.003, 0.004, 0.009), (3, 1, 0, 2, 0))])
def test_loadreg_worst_ripple_and_searches_in_any_order(tmp_path, ripples, jumps):
    f = ipmeas.loadreg(ipmeas.load(loadreg_wave(tmp_path, (0.0,) * 5, ripples, jumps)), VDD)
    assert f["ripple_max_mv"] == pytest.approx(9.0, abs=0.2)
    assert f["searches_max"] == 3
    assert [f[f"level{k}_searches"] for k in range(1, 6)] == list(jumps)
    for k in range(5):
        assert f[f"level{k + 1}_ripple_mv"] == pytest.approx(ripples[k] * 1e3, abs=0.2)


def test_loadreg_recovery_is_not_judged(tmp_path):
    # a 100 mV dip and a code jump every other period for 2.4 us after each step stay unseen
    f = ipmeas.loadreg(ipmeas.load(loadreg_wave(tmp_path, (0.003,) * 5, early=0.1)), VDD)
    assert f["vout_err_mv"] == pytest.approx(3.0, abs=0.05)
    assert f["ripple_max_mv"] == pytest.approx(0.0, abs=0.01)
    assert f["searches_max"] == 0


def test_loadreg_window_is_the_last_1p5_us(tmp_path):
    # a 30 mV spike 1.8 us before a level's end lies in its last half, not in its last 1.5 us;
    # one 1.45 us before the end lies inside
    f = ipmeas.loadreg(ipmeas.load(loadreg_wave(tmp_path, (0.0,) * 5, bumps=[(14e-6 - 1.8e-6, 0.03)])), VDD)
    assert f["ripple_max_mv"] == pytest.approx(0.0, abs=0.01)
    f = ipmeas.loadreg(ipmeas.load(loadreg_wave(tmp_path, (0.0,) * 5, bumps=[(14e-6 - 1.45e-6, 0.03)])), VDD)
    assert f["ripple_max_mv"] == pytest.approx(30.0, abs=0.01)
    assert f["level3_ripple_mv"] == pytest.approx(30.0, abs=0.01)
    # the start-up level likewise: its last 1.5 us end at 6 us
    f = ipmeas.loadreg(ipmeas.load(loadreg_wave(tmp_path, (0.0,) * 5, bumps=[(6e-6 - 1.45e-6, -0.02)])), VDD)
    assert f["level1_ripple_mv"] == pytest.approx(20.0, abs=0.01)
    assert f["level2_ripple_mv"] == pytest.approx(0.0, abs=0.01)


def test_loadreg_track_moves_are_no_search(tmp_path):
    # the track's one-LSB steps and its reversal kick (3) are not searches
    path = loadreg_wave(tmp_path, (0.0,) * 5)
    d = ipmeas.load(path)
    t = d["time"]
    word = np.full(len(t), 40) + np.where(((t // 100e-9) % 4) < 2, 0, 3)
    d.update(bits(word, t))
    assert ipmeas.loadreg(d, VDD)["searches_max"] == 0


@pytest.mark.parametrize("t_end", [20e-6, 16e-6])
def test_loadreg_cut_short_fails(tmp_path, t_end):
    # 20 us: the last level holds 2 us; 16 us: a level is missing
    path = loadreg_wave(tmp_path, (0.0,) * 5, t_end=t_end)
    with pytest.raises(ipmeas.MeasureError):
        ipmeas.loadreg(ipmeas.load(path), VDD)


def test_loadreg_levels_too_short_fail(tmp_path):
    # the earlier walk's 2.5 us levels leave only 1 us between a step and its last 1.5 us
    path = loadreg_wave(tmp_path, (0.0,) * 5, steps=(5.5e-6, 8e-6, 10.5e-6, 13e-6), t_end=15.5e-6)
    with pytest.raises(ipmeas.MeasureError):
        ipmeas.loadreg(ipmeas.load(path), VDD)


def step_wave(tmp_path, dip=0.1, tau=0.3e-6, final=0.89, t_end=10.2e-6, release=False, shift=None):
    """50 -> 500 uA at 5 us; VOUT falls by dip over 100 ns, then returns exponentially to final.
    shift = (t, dv) adds dv to VOUT from t on."""
    t = tgrid(t_end)
    ts = 5e-6
    if release:
        prof = np.interp(t, [0, ts, ts + 10e-9, 7e-6, 7e-6 + 10e-9, t_end], [0, 0, 0.45, 0.45, 0, 0])
    else:
        prof = np.interp(t, [0, ts, ts + 10e-9, t_end], [0, 0, 0.45, 0.45])
    v = np.full_like(t, 0.9)
    after = t > ts
    x = t[after] - ts
    low = 0.9 - dip
    v[after] = np.where(x < 100e-9, 0.9 - dip * x / 100e-9,
                        final - (final - low) * np.exp(-(x - 100e-9) / tau))
    if shift is not None:
        v = v + np.where(t >= shift[0], shift[1], 0.0)
    en = np.where(t >= 0.5e-6, VDD, 0.0)
    return write(tmp_path / "ip.txt", {"time": t, "v(vout)": v, "v(en)": en, "v(iprof)": prof,
                                       "v(clk)": clock(t), **bits(np.zeros(len(t), int), t)}), tau


def test_step_figures(tmp_path):
    path, tau = step_wave(tmp_path)
    f = ipmeas.step(ipmeas.load(path), VDD)
    assert f["undershoot_mv"] == pytest.approx(100.0, abs=0.5)
    assert f["mean_before_mv"] == pytest.approx(900.0, abs=0.01)
    assert f["mean_after_mv"] == pytest.approx(890.0, abs=0.05)
    # within 20 mV of the final mean (0.89 V), not of 0.9 V, once 0.09 exp(-x / tau) < 0.02
    assert f["recovery_us"] == pytest.approx((100e-9 + tau * np.log(4.5)) * 1e6, abs=0.01)
    assert f["recovered"] == 1
    # VOUT crosses 0.87 V 30 ns after the step at 5.000 us; the rising edge before is at 5.010 us
    assert f["droop_cross_phase_ns"] == pytest.approx(20.0, abs=1.0)
    assert not any(k.startswith("release") for k in f)


def test_step_not_recovered_is_the_whole_span(tmp_path):
    # a slow return is still 20 mV from its final mean 2 us after the step
    path, _ = step_wave(tmp_path, tau=2e-6, final=0.9)
    f = ipmeas.step(ipmeas.load(path), VDD)
    assert f["recovery_us"] > 2.0


def test_step_final_mean_is_3_to_5_us_after(tmp_path):
    # what comes after 5 us is not part of the final mean
    f = ipmeas.step(ipmeas.load(step_wave(tmp_path, shift=(10.05e-6, 0.05))[0]), VDD)
    assert f["mean_after_mv"] == pytest.approx(890.0, abs=0.05)
    # 50 mV more over the second half of the window moves the mean by 25 mV
    f = ipmeas.step(ipmeas.load(step_wave(tmp_path, shift=(9e-6, 0.05))[0]), VDD)
    assert f["mean_after_mv"] == pytest.approx(915.0, abs=0.1)
    # and 50 mV more before the window not at all, once VOUT has settled there
    f = ipmeas.step(ipmeas.load(step_wave(tmp_path, final=0.84, shift=(7e-6, 0.05))[0]), VDD)
    assert f["mean_after_mv"] == pytest.approx(890.0, abs=0.05)


@pytest.mark.parametrize("kwargs", [{"t_end": 9.5e-6}, {"release": True}])
def test_step_short_run_or_release_fails(tmp_path, kwargs):
    path, _ = step_wave(tmp_path, **kwargs)
    with pytest.raises(ipmeas.MeasureError):
        ipmeas.step(ipmeas.load(path), VDD)


def test_iq_sign_and_scale(tmp_path):
    t = tgrid(10e-6)
    cols = {"time": t, "v(vout)": np.full_like(t, 0.9), "v(en)": np.where(t > 0.5e-6, VDD, 0.0),
            "v(iprof)": np.zeros_like(t), "v(clk)": clock(t), **bits(np.zeros(len(t), int), t),
            "i(vvss)": 3e-6 + 1e-6 * np.sin(2 * np.pi * t / 100e-9), "i(vvin)": np.full_like(t, -53e-6)}
    f = ipmeas.iq(ipmeas.load(write(tmp_path / "ip.txt", cols)), VDD)
    assert f["iq_ua"] == pytest.approx(3.0, abs=0.01)
    assert f["iin_ua"] == pytest.approx(53.0, abs=0.01)


def test_enable_code_off(tmp_path):
    t = tgrid(10e-6)
    en = np.interp(t, [0, 0.5e-6, 0.501e-6, 4e-6, 4.001e-6, 6e-6, 6.001e-6, 10e-6],
                   [0, 0, VDD, VDD, 0, 0, VDD, VDD])
    word = np.where((t > 0.6e-6) & (t < 4.2e-6), 77, 0)
    word = np.where(t > 6.3e-6, 70, word)
    v = np.where(t > 6.5e-6, 0.9, 0.85)
    cols = {"time": t, "v(vout)": v, "v(en)": en, "v(iprof)": np.zeros_like(t), "v(clk)": clock(t),
            **bits(word, t), "v(xdut.clkd)": clock(t, t0=15e-9)}
    f = ipmeas.enable(ipmeas.load(write(tmp_path / "ip.txt", cols)), VDD)
    assert f["code_before_off"] == 77
    assert f["code_off_max"] == 0
    assert f["clkd_edges_off"] == 20
    assert f["reenable_us"] == pytest.approx(0.5, abs=0.01)


def toggle_cols(t, rst_pulse=True):
    en = np.interp(t, [0, 0.5e-6, 0.501e-6, 8e-6, 8.001e-6, 10e-6, 10.001e-6, 24e-6],
                   [0, 0, VDD, VDD, 0, 0, VDD, VDD])
    rst = np.interp(t, [0, 0.2e-6, 0.201e-6, 16e-6, 16.001e-6, 16.5e-6, 16.501e-6, 24e-6],
                    [0, 0, VDD, VDD, 0 if rst_pulse else VDD, 0 if rst_pulse else VDD, VDD, VDD])
    word = np.where((t > 1e-6) & (t < 8.3e-6), 120, 0)
    word = np.where((t > 10.3e-6) & (t < 16.02e-6), 118, word)
    word = np.where(t > 16.8e-6, 121, word)
    # VOUT falls while disabled and in reset, then back within 20 mV 0.8 us and 1.2 us later
    v = np.full_like(t, 0.9)
    v = np.where((t > 8e-6) & (t < 10.8e-6), 0.3, v)
    v = np.where((t > 16e-6) & (t < 17.7e-6), 0.5, v)
    return {"time": t, "v(vout)": v, "v(en)": en, "v(rst_n)": rst, "v(iprof)": np.full_like(t, 0.95),
            "v(clk)": clock(t), **bits(word, t)}


def test_toggle_known_answers(tmp_path):
    t = tgrid(24e-6, dt=2e-9)
    f = ipmeas.toggle(ipmeas.load(write(tmp_path / "ip.txt", toggle_cols(t))), VDD)
    assert f["code_off_max"] == 0 and f["code_reset_max"] == 0
    assert f["vout_off_min_v"] == pytest.approx(0.3, abs=1e-6)
    assert f["reenable_us"] == pytest.approx(0.8, abs=0.01)
    assert f["rerelease_us"] == pytest.approx(1.2, abs=0.01)
    assert f["reenabled"] == 1 and f["rereleased"] == 1


def test_toggle_code_left_on_is_seen(tmp_path):
    t = tgrid(24e-6, dt=2e-9)
    cols = toggle_cols(t)
    word = np.where((t > 9e-6) & (t < 9.5e-6), 37, 0) + np.where((t > 16.2e-6) & (t < 16.3e-6), 5, 0)
    cols.update(bits(word, t))
    f = ipmeas.toggle(ipmeas.load(write(tmp_path / "ip.txt", cols)), VDD)
    assert f["code_off_max"] == 37 and f["code_reset_max"] == 5


def test_toggle_without_reset_pulse_fails(tmp_path):
    t = tgrid(24e-6, dt=2e-9)
    with pytest.raises(ipmeas.MeasureError):
        ipmeas.toggle(ipmeas.load(write(tmp_path / "ip.txt", toggle_cols(t, rst_pulse=False))), VDD)


# ---------------------------------------------------------------- bad input must fail
@pytest.mark.parametrize("case", ["ip_garbled.txt", "ip_short_row.txt", "no_such_file.txt"])
def test_bad_files_fail(case):
    with pytest.raises(ipmeas.MeasureError):
        ipmeas.load(os.path.join(HERE, "cases", case))


def test_missing_vector_fails(tmp_path):
    t = tgrid(1e-6)
    path = write(tmp_path / "ip.txt", {"time": t, "v(vout)": t})
    with pytest.raises(ipmeas.MeasureError):
        ipmeas.startup(ipmeas.load(path), VDD)


@pytest.mark.parametrize("bench", ["startup", "loadreg", "step"])
@pytest.mark.parametrize("case", ["ip_garbled.txt", "ip_short_row.txt"])
def test_cli_fails_on_bad_file_and_prints_nothing(bench, case):
    env = dict(os.environ, SIGNOFF_VDD="1.2")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ipmeas.py"), bench,
                        os.path.join(HERE, "cases", case)], capture_output=True, text=True, env=env)
    assert r.returncode != 0 and r.stdout == ""


def test_cli_prints_figures(tmp_path):
    path, _ = startup_wave(tmp_path)
    env = dict(os.environ, SIGNOFF_VDD="1.2")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ipmeas.py"), "startup", path],
                       capture_output=True, text=True, env=env)
    assert r.returncode == 0
    assert "vout_err_mv = 5" in r.stdout
