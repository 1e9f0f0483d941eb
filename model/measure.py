"""Measurements on loop-model traces (t in ns, VOUT in V, code, mode, bracket lo and hi).

Every function raises ValueError on an empty or garbled input or an empty window, so a figure is
printed only from a measurement that ran.
"""
import numpy as np

TRACK, SAR, HOLD = 0, 1, 2  # controller modes (rtl/elbow_rail_ctrl.sv)
KICK = 3  # the track's largest move, 1 + 2 kp with kp = 1


def read_trace(path):
    """Read a trace written by model/elbow_rail_loop.sv: columns t_ns vout_v code mode lo hi.

    Returns t, vout, code, mode, lo, hi as numpy arrays."""
    rows = []
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            parts = line.split()
            if len(parts) != 6:
                raise ValueError(f"{path}: garbled line: {line!r}")
            # before the first clk_upd edge the state is unknown (x): count it as -1
            parts = ["-1" if ("x" in p or "z" in p) else p for p in parts]
            rows.append([float(p) for p in parts])
    if len(rows) < 2:
        raise ValueError(f"{path}: no samples")
    a = np.asarray(rows)
    if not np.all(np.diff(a[:, 0]) > 0):
        raise ValueError(f"{path}: time not increasing")
    return (a[:, 0], a[:, 1], a[:, 2].astype(int), a[:, 3].astype(int), a[:, 4].astype(int),
            a[:, 5].astype(int))


def window(t, t0, t1):
    m = (t >= t0) & (t <= t1)
    if not np.any(m):
        raise ValueError(f"empty window {t0}..{t1} ns")
    return m


def ripple_pp(t, v, t0, t1):
    """Peak-to-peak of v over [t0, t1]."""
    m = window(t, t0, t1)
    return float(np.max(v[m]) - np.min(v[m]))


def vmin(t, v, t0, t1):
    return float(np.min(v[window(t, t0, t1)]))


def vmax(t, v, t0, t1):
    return float(np.max(v[window(t, t0, t1)]))


def mean(t, v, t0, t1):
    return float(np.mean(v[window(t, t0, t1)]))


def settle_time(t, v, t_start, target, band, t_end):
    """Time from t_start until v stays within target +- band up to t_end (ns).

    0 if it never leaves the band; inf if it is still outside at t_end.
    """
    m = window(t, t_start, t_end)
    tt, out = t[m], np.abs(v[m] - target) > band
    if not np.any(out):
        return 0.0
    if out[-1]:
        return float("inf")
    last = np.nonzero(out)[0][-1]
    return float(tt[last + 1] - t_start)


def search_entries(t, mode, t0, t1):
    """Number of search entries in [t0, t1]: the mode leaving TRACK (a droop jump into HOLD or a
    release search into SAR)."""
    m = window(t, t0, t1)
    md = mode[m]
    return int(np.sum((md[:-1] == TRACK) & (md[1:] != TRACK)))


def code_at(t, code, when):
    """The code at each time in `when` (the last sample at or before it)."""
    when = np.asarray(when, dtype=float)
    if len(t) < 2 or np.any(when < t[0]) or np.any(when > t[-1]):
        raise ValueError("sample time outside the trace")
    return code[np.searchsorted(t, when, side="right") - 1]


def searches_in(t, code, edges, kick=KICK):
    """Periods between consecutive rising CLK edges (`edges`, ns) whose code moved by more than
    the track's largest move (the project's definition of a search in a code trace)."""
    if len(edges) < 3:
        raise ValueError("fewer than three clock edges")
    c = code_at(t, code, edges)
    return int(np.sum(np.abs(np.diff(c)) > kick))


def undershoot(t, v, t_step, pre_ns=1000.0, post_ns=2000.0):
    """Mean of v over pre_ns before t_step minus its minimum over post_ns after it (V)."""
    return mean(t, v, t_step - pre_ns, t_step) - vmin(t, v, t_step, t_step + post_ns)


def overshoot(t, v, t_step, pre_ns=1000.0, post_ns=2000.0):
    """Maximum of v over post_ns after t_step minus its mean over pre_ns before it (V)."""
    return vmax(t, v, t_step, t_step + post_ns) - mean(t, v, t_step - pre_ns, t_step)


def worst(pairs, pick=max):
    """The worst of a list of (value, label) pairs, pick = max or min; raises on an empty list."""
    if not pairs:
        raise ValueError("no values")
    return pick(pairs, key=lambda p: p[0])
