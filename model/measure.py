"""Loop-model measurements"""
import numpy as np

KICK = 3  # the track's largest move


def read_trace(path):
    """Columns t_ns, vout_v, code, mode and load_code of a trace from model/elbow_rail_loop.sv."""
    rows = []
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            parts = line.split()
            if len(parts) != 5:
                raise ValueError(f"{path}: garbled line: {line!r}")
            # the state is unknown (x) before the first update edge
            parts = ["-1" if ("x" in p or "z" in p) else p for p in parts]
            rows.append([float(p) for p in parts])
    if len(rows) < 2:
        raise ValueError(f"{path}: no samples")
    a = np.asarray(rows)
    if not np.all(np.diff(a[:, 0]) > 0):
        raise ValueError(f"{path}: time not increasing")
    return a[:, 0], a[:, 1], a[:, 2].astype(int), a[:, 3].astype(int), a[:, 4]


def window(t, t0, t1):
    m = (t >= t0) & (t <= t1)
    if not np.any(m):
        raise ValueError(f"empty window {t0}..{t1} ns")
    return m


def ripple_pp(t, v, t0, t1):
    m = window(t, t0, t1)
    return float(np.max(v[m]) - np.min(v[m]))


def vmin(t, v, t0, t1):
    return float(np.min(v[window(t, t0, t1)]))


def vmax(t, v, t0, t1):
    return float(np.max(v[window(t, t0, t1)]))


def mean(t, v, t0, t1):
    return float(np.mean(v[window(t, t0, t1)]))


def settle_time(t, v, t_start, target, band, t_end):
    """Time from t_start until v stays within target +- band up to t_end: 0 if it never leaves
    the band, inf if it is still outside at t_end."""
    m = window(t, t_start, t_end)
    tt, out = t[m], np.abs(v[m] - target) > band
    if not np.any(out):
        return 0.0
    if out[-1]:
        return float("inf")
    last = np.nonzero(out)[0][-1]
    return float(tt[last + 1] - t_start)


def code_at(t, code, when):
    """The code at each time in `when`, from the last sample at or before it."""
    when = np.asarray(when, dtype=float)
    if len(t) < 2 or np.any(when < t[0]) or np.any(when > t[-1]):
        raise ValueError("sample time outside the trace")
    return code[np.searchsorted(t, when, side="right") - 1]


def searches_in(t, code, edges, kick=KICK):
    """Periods between rising CLK edges whose code moved by more than the track's largest move."""
    if len(edges) < 3:
        raise ValueError("fewer than three clock edges")
    c = code_at(t, code, edges)
    return int(np.sum(np.abs(np.diff(c)) > kick))


def handovers(t, mode, code, load_code, t0, t1):
    """Each search's end in [t0, t1]: (time, code - load code) where the mode returns to 0."""
    m = window(t, t0, t1)
    tt, md, c, lc = t[m], mode[m], code[m], load_code[m]
    idx = np.nonzero((md[:-1] != 0) & (md[1:] == 0))[0] + 1
    return [(float(tt[i]), float(c[i] - lc[i])) for i in idx]


def first_after(t, cond, t0):
    """First time at or after t0 where cond holds, inf if never."""
    idx = np.nonzero((t >= t0) & cond)[0]
    return float(t[idx[0]]) if len(idx) else float("inf")


def undershoot(t, v, t_step, pre_ns=1000.0, post_ns=2000.0):
    """Mean over pre_ns before t_step less the minimum over post_ns after it (V)."""
    return mean(t, v, t_step - pre_ns, t_step) - vmin(t, v, t_step, t_step + post_ns)


def overshoot(t, v, t_step, pre_ns=1000.0, post_ns=2000.0):
    """Maximum over post_ns after t_step less the mean over pre_ns before it (V)."""
    return vmax(t, v, t_step, t_step + post_ns) - mean(t, v, t_step - pre_ns, t_step)


def worst(pairs, pick=max):
    """The worst (value, label) pair, pick = max or min."""
    if not pairs:
        raise ValueError("no values")
    return pick(pairs, key=lambda p: p[0])
