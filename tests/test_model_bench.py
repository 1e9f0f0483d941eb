"""Model bench measurements"""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "model_bench")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_bench as mb  # noqa: E402


def test_fit_recovers_known_unit():
    vds = np.linspace(0.0, 0.6, 101)
    for k, vov in ((61.5, 0.732), (88.1, 0.552)):
        i = mb.unit_current(vds, k, vov)
        kf, vf, resid = mb.fit_unit(vds, i)
        assert kf == pytest.approx(k, rel=1e-3) and vf == pytest.approx(vov, rel=1e-3) and resid < 1e-9


def test_unit_current_shape():
    # square law below Vov, flat above, nothing at or below 0 V
    assert mb.unit_current(0.3, 60.0, 0.7) == pytest.approx(60e-6 * (0.7 - 0.15) * 0.3)
    assert mb.unit_current(0.9, 60.0, 0.7) == pytest.approx(60e-6 * 0.7 ** 2 / 2)
    assert mb.unit_current(-0.1, 60.0, 0.7) == 0.0


def test_fit_fails_on_too_few_points():
    with pytest.raises(mb.BenchError):
        mb.fit_unit([0.1, 0.2, 0.3], [1e-6, 2e-6, 3e-6])
    with pytest.raises(mb.BenchError):
        mb.fit_unit(np.linspace(0, 0.5, 50), np.full(50, np.nan))


def test_inline_reads_relative_includes_and_root():
    lines = mb.inline(os.path.join(CASES, "decks", "outer.sp"), root="/project")
    text = "".join(lines)
    assert 'simulation="/project/build/x.so"' in text
    assert ".include /abs/path/models.lib" in text  # an absolute include stays
    assert ".include sub/inner.spice" not in text
    assert lines[0].startswith("* outer deck")


def test_make_run_sets_vin_and_fails_without_it():
    deck = os.path.join(CASES, "decks", "outer.sp")
    run = mb.make_run(deck, os.path.join(CASES, "header.spice"), os.path.join(CASES, "cells.spice"), 1.1, "t")
    assert ".param vdd=1.1\n" in run and ".param vdd=1.2" not in run
    assert run.startswith("* t\n") and ".subckt cell a b" in run and "* outer deck" not in run
    # the header's parameters come again last, so a swept one overrides the deck's default
    assert run.rstrip().endswith(".param vdd=1.1\n.end")
    with pytest.raises(mb.BenchError):
        mb.make_run(deck, os.path.join(CASES, "header_novdd.spice"), os.path.join(CASES, "cells.spice"), 1.1, "t")


def test_parse_figures():
    assert mb.parse_figures("a = 1.5\nb_ns = -2e-3\n\n") == {"a": 1.5, "b_ns": -2e-3}
    for bad in ("a = 1.5\nwarning: x\n", "", "a = x1"):
        with pytest.raises((mb.BenchError, ValueError)):
            mb.parse_figures(bad)


def dip(t, t_step, depth_mv, base=0.9):
    """0.9 V with a 1 mV p-p ripple before t_step, a linear dip of depth_mv 200 ns later, back by 1 us."""
    v = base + 0.0005 * np.sin(2 * np.pi * t / 100.0)
    a = (t >= t_step) & (t < t_step + 200)
    v[a] -= 1e-3 * depth_mv * (t[a] - t_step) / 200
    b = (t >= t_step + 200) & (t < t_step + 1000)
    v[b] -= 1e-3 * depth_mv * (1 - (t[b] - t_step - 200) / 800)
    return v


def test_undershoot_known_dip():
    t = np.arange(0.0, 6000.0, 0.5)
    for depth in (40.0, 130.0):
        assert mb.undershoot_mv(t, dip(t, 3000.0, depth), 3000.0, 6000.0) == pytest.approx(depth, abs=0.6)
    # a dip before the step does not count
    v = dip(t, 3000.0, 40.0) - dip(t, 1000.0, 90.0) + 0.9
    assert mb.undershoot_mv(t, v, 3000.0, 6000.0) == pytest.approx(40.0, abs=0.6)
    with pytest.raises(mb.BenchError):
        mb.undershoot_mv(t, dip(t, 3000.0, 40.0), 7000.0, 8000.0)


def write_ip(path, t_ns, vout, prof_ma, code=None, vdd=1.2):
    """An ip.txt as the step deck writes it, with the code's bits d7 to d0 at 0 or vdd."""
    code = np.zeros(len(t_ns), dtype=int) if code is None else code
    with open(path, "w") as f:
        f.write("time v(vout) v(iprof) " + " ".join(f"v(d{b})" for b in range(7, -1, -1)) + "\n")
        for a, b, c, k in zip(t_ns * 1e-9, vout, prof_ma, code):
            bits = " ".join(f"{vdd * ((k >> n) & 1):.3e}" for n in range(7, -1, -1))
            f.write(f"{a:.12e} {b:.12e} {c:.12e} {bits}\n")


def test_transistor_step_reads_the_deck(tmp_path):
    t = np.arange(0.0, 10200.0, 0.5)
    prof = np.clip((t - 5000.0) / 10.0, 0, 1) * 0.45
    # the code counts 0 to 7 and again, a step every 100 ns: 1, 0 and 7 before a step at 5000 ns
    code = ((t // 100) % 8).astype(int)
    write_ip(tmp_path / "ip.txt", t, dip(t, 5000.0, 75.0), prof, code)
    s = mb.transistor_step(str(tmp_path), 1.2)
    assert s["codes"] == [1, 0, 7]
    assert s["t_step"] == pytest.approx(5000.0, abs=0.5) and s["t_end"] == pytest.approx(10199.5)
    assert s["i0_ua"] == pytest.approx(0.0, abs=1e-6) and s["i1_ua"] == pytest.approx(450.0, rel=1e-6)
    assert s["undershoot_mv"] == pytest.approx(75.0, abs=0.6)
    # back within 20 mV when 55 of the 75 mV have returned over 800 ns: 787 ns after the step
    assert s["recovery_us"] == pytest.approx(0.787, abs=0.01)
    # two steps, or a file with no load column, fail
    write_ip(tmp_path / "ip.txt", t, dip(t, 5000.0, 75.0), prof + np.clip((t - 7000.0) / 10.0, 0, 1) * 0.45
             - np.clip((t - 6000.0) / 10.0, 0, 1) * 0.45)
    with pytest.raises(mb.BenchError):
        mb.transistor_step(str(tmp_path), 1.2)
    (tmp_path / "ip.txt").write_text("time v(vout)\n0 0.9\n1e-9 0.9\n")
    with pytest.raises(mb.ipmeas.MeasureError):
        mb.transistor_step(str(tmp_path), 1.2)


def test_pre_codes_reads_each_period_back():
    # code k*10 from t = 100 k ns: just before a step at 530 ns, and 1 and 2 periods earlier
    t = np.arange(0.0, 1000.0, 1.0)
    code = (t // 100).astype(int) * 10
    assert mb.pre_codes(t, code, 530.0) == [50, 40, 30]
    # a step on a period boundary reads the period before it
    assert mb.pre_codes(t, code, 500.0) == [40, 30, 20]
    with pytest.raises(mb.BenchError):
        mb.pre_codes(t, code, 150.0)  # two periods back lies before the waveform
    with pytest.raises(mb.BenchError):
        mb.pre_codes(t, code[:-1], 530.0)  # garbled: lengths differ


def test_best_match_picks_nearest_in_either_order():
    ref = [6, 3, 4]
    near, far = [6, 4, 4], [2, 3, 4]
    assert mb.best_match(ref, [far, near]) == 1
    assert mb.best_match(ref, [near, far]) == 0
    # the first of equals
    assert mb.best_match(ref, [[7, 3, 4], [5, 3, 4]]) == 0
    with pytest.raises(mb.BenchError):
        mb.best_match(ref, [])
    with pytest.raises(mb.BenchError):
        mb.best_match(ref, [[6, 3]])
