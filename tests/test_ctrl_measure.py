"""Tests of model/measure.py (loop-model measurements): known answers, both orders, bad input."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import measure as ms  # noqa: E402

T = np.arange(0.0, 10000.0, 2.0)  # ns


def tri(t, period, amp):
    """Triangle wave 0.9 V +- amp/2, peak-to-peak amp."""
    ph = (t % period) / period
    return 0.9 + amp * (np.abs(2 * ph - 1) - 0.5)


def test_ripple_known_triangle():
    v = tri(T, 400.0, 0.004)
    assert ms.ripple_pp(T, v, 1000, 9000) == pytest.approx(0.004, rel=0.01)
    assert ms.mean(T, v, 1000, 9000) == pytest.approx(0.9, abs=1e-4)


def test_undershoot_sign_and_size():
    # 0.9 V, dips linearly to 0.8 V at t = 5100 ns, back by 5300 ns.
    v = np.full_like(T, 0.9)
    m = (T > 5000) & (T <= 5100)
    v[m] = 0.9 - 0.1 * (T[m] - 5000) / 100
    m = (T > 5100) & (T < 5300)
    v[m] = 0.8 + 0.1 * (T[m] - 5100) / 200
    assert ms.undershoot(T, v, 5000) == pytest.approx(0.100, abs=1e-3)
    assert ms.overshoot(T, v, 5000) == pytest.approx(0.0, abs=1e-6)
    assert ms.overshoot(T, 1.8 - v, 5000) == pytest.approx(0.100, abs=1e-3)  # mirrored: a bump


def test_settle_time_known_exponential():
    # VOUT recovers from -100 mV with tau = 500 ns: |err| = 20 mV at 500 ln 5 = 804.7 ns.
    t0 = 2000.0
    v = np.where(T < t0, 0.9, 0.9 - 0.1 * np.exp(-(T - t0) / 500.0))
    assert ms.settle_time(T, v, t0, 0.9, 0.020, T[-1]) == pytest.approx(500 * np.log(5), abs=3)
    # swapped edge: a step up by 100 mV settles to 1.0 V, not to 0.9 V
    assert ms.settle_time(T, 1.8 - v, t0, 0.9, 0.020, T[-1]) == pytest.approx(500 * np.log(5), abs=3)
    assert ms.settle_time(T, np.full_like(T, 0.9), t0, 0.9, 0.020, T[-1]) == 0.0
    assert ms.settle_time(T, v + 0.05, t0, 0.9, 0.020, T[-1]) == float("inf")


def test_handovers_known_errors():
    # two searches end, one 2 codes above a 40-code load and one 3 below a 20-code load
    t = np.arange(12) * 50.0
    mode = np.array([0, 2, 2, 1, 0, 0, 0, 1, 1, 0, 0, 0])
    code = np.array([40, 72, 72, 56, 42, 42, 43, 30, 25, 17, 17, 18])
    load = np.array([40.0] * 7 + [20.0] * 5)
    assert ms.handovers(t, mode, code, load, 0, t[-1]) == [(200.0, 2.0), (450.0, -3.0)]
    assert ms.handovers(t, mode, code, load, 250, t[-1]) == [(450.0, -3.0)]
    # reversed in time the searches end at other samples: 43 over 40, then 40 on 40
    rev = ms.handovers(t, mode[::-1], code[::-1], load[::-1], 0, t[-1])
    assert rev == [(250.0, 3.0), (550.0, 0.0)]
    with pytest.raises(ValueError):
        ms.handovers(t, mode, code, load, 1000, 2000)


def test_first_after():
    t = np.arange(10) * 100.0
    v = np.array([0.9, 0.85, 0.86, 0.88, 0.91, 0.89, 0.92, 0.9, 0.9, 0.9])
    assert ms.first_after(t, v >= 0.9, 100) == 400.0
    assert ms.first_after(t, v >= 0.9, 500) == 600.0
    assert ms.first_after(t, v > 1.0, 0) == float("inf")


def test_searches_in_code_trace():
    # a code trace sampled every 2 ns, the clock's rising edges every 100 ns; the code moves
    # 1 and 3 (track), then +64 (a jump) and -32 (a landing): two searches
    t = np.arange(0.0, 1000.0, 2.0)
    steps = [0, 1, 3, -3, 1, 64, -32, 1, -3, 1]
    code = np.repeat(40 + np.cumsum(steps), 50)
    edges = np.arange(10.0, 1000.0, 100.0)
    assert ms.searches_in(t, code, edges) == 2
    assert ms.searches_in(t, code[::-1], edges) == 2  # both orders
    assert ms.searches_in(t, code, edges, kick=64) == 0
    assert ms.searches_in(t, np.repeat(40 + np.cumsum([0, 4] * 5), 50), edges) == 5  # 4 is a search
    with pytest.raises(ValueError):
        ms.searches_in(t, code, edges[:2])  # too few edges
    with pytest.raises(ValueError):
        ms.searches_in(t, code, np.array([10.0, 110.0, 2000.0]))  # an edge outside the trace


def test_worst_picks_both_orders():
    assert ms.worst([(1.0, "a"), (3.0, "b")]) == (3.0, "b")
    assert ms.worst([(3.0, "b"), (1.0, "a")]) == (3.0, "b")
    assert ms.worst([(1.0, "a"), (3.0, "b")], min) == (1.0, "a")
    assert ms.worst([(3.0, "b"), (1.0, "a")], min) == (1.0, "a")
    with pytest.raises(ValueError):
        ms.worst([])


def test_bad_input_fails(tmp_path):
    with pytest.raises(OSError):
        ms.read_trace(str(tmp_path / "missing.txt"))
    p = tmp_path / "garbled.txt"
    p.write_text("# t v code mode load_code\n0 0.9 3 0 2.5\n2 0.9 3\n")
    with pytest.raises(ValueError):
        ms.read_trace(str(p))
    p.write_text("# header only\n")
    with pytest.raises(ValueError):
        ms.read_trace(str(p))
    with pytest.raises(ValueError):
        ms.ripple_pp(T, tri(T, 400.0, 0.004), 20000, 30000)  # empty window


def test_read_trace_roundtrip(tmp_path):
    p = tmp_path / "tr.txt"
    p.write_text("# t v code mode load_code\n0.0 0.000000 0 x 0.0\n2.0 0.100000 128 2 4.5\n4.0 0.2 64 0 47.25\n")
    t, v, code, mode, load = ms.read_trace(str(p))
    assert list(code) == [0, 128, 64] and list(mode) == [-1, 2, 0]
    assert list(load) == [0.0, 4.5, 47.25]
    assert v[1] == pytest.approx(0.1)
    p.write_text("# t v code mode load_code\n0.0 0.1 0 0 1.0\n0.0 0.1 0 0 1.0\n")
    with pytest.raises(ValueError):
        ms.read_trace(str(p))  # time not increasing
