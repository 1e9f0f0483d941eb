#!/usr/bin/env python3
"""Measurements of the whole-IP benches."""
import math
import os
import sys

import numpy as np

VREF = 0.9        # V, the regulation target
VDROOP = 0.87     # V, the droop window's reference
BAND = 0.020      # V, the +-20 mV band of the regulation rows
TCLK = 100e-9     # s, the 10 MHz clock period
# A step's final mean is taken 3 to 5 us after it, past the 2 us recovery allowance; 2 us of limit
# cycle average out its phase.
FINAL = (3e-6, 5e-6)


class MeasureError(Exception):
    """A figure that cannot be computed from the data."""


# ---------------------------------------------------------------- reading
def load(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name (lower case, 'time' first).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as f:
        header = f.readline().split()
        if not header or header[0].lower() != "time":
            raise MeasureError(f"{path}: first line is not a vector header starting with 'time'")
        rows = []
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise MeasureError(f"{path}:{n}: {len(parts)} columns, header has {len(header)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError as e:
                raise MeasureError(f"{path}:{n}: {e}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, i] for i, name in enumerate(header)}


def vec(d, name):
    for key in (name, f"v({name})", name.replace("v(", "").rstrip(")")):
        if key in d:
            return d[key]
    raise MeasureError(f"vector {name} is missing")


# ---------------------------------------------------------------- primitives
def _clip(t, v, t0, t1):
    """The waveform on [t0, t1], with interpolated end points."""
    if not (t[0] <= t0 < t1 <= t[-1] + 1e-15):
        raise MeasureError(f"window {t0:g}..{t1:g} s is outside the data {t[0]:g}..{t[-1]:g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return tt, vv


def mean(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1]."""
    tt, vv = _clip(t, v, t0, t1)
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t1 - t0))


def peak_to_peak(t, v, t0, t1):
    tt, vv = _clip(t, v, t0, t1)
    return float(vv.max() - vv.min())


def extremes(t, v, t0, t1):
    tt, vv = _clip(t, v, t0, t1)
    return float(vv.min()), float(vv.max())


def rising_edges(t, v, level):
    """Times at which v crosses level upwards (linear interpolation)."""
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def falling_edges(t, v, level):
    return rising_edges(t, -v, -level)


def settle_time(t, v, target, band, t0, t1):
    """(time from t0 until v stays within target +- band up to t1, settled flag)."""
    tt, vv = _clip(t, v, t0, t1)
    outside = np.abs(vv - target) > band
    if not outside.any():
        return 0.0, True
    if outside[-1]:
        return float(t1 - t0), False
    last = np.nonzero(outside)[0][-1]
    # the moment it re-enters the band, between samples last and last + 1
    a, b = vv[last] - target, vv[last + 1] - target
    edge = band if a > 0 else -band
    frac = (a - edge) / (a - b) if a != b else 0.0
    return float(tt[last] + frac * (tt[last + 1] - tt[last]) - t0), True


def code(d, vdd):
    """The control word from the D pins, thresholded at vdd / 2."""
    word = np.zeros_like(d["time"], dtype=int)
    for i in range(8):
        word += (vec(d, f"d{i}") > vdd / 2).astype(int) << i
    return word


def code_at_edges(d, vdd, edges):
    """The code sampled just before each given time."""
    t = d["time"]
    word = code(d, vdd)
    idx = np.searchsorted(t, edges) - 1
    return word[np.clip(idx, 0, len(t) - 1)]


def level_segments(t, prof, t_start, min_step=1e-3):
    """Spans of constant load profile after t_start: list of (t0, t1, value).

    prof is the extra sink in mA; a change of more than min_step mA between two samples is part
    of an edge."""
    change = np.abs(np.diff(prof)) > min_step
    bounds = [t_start]
    for i in np.nonzero(change)[0]:
        if t[i] > t_start:
            bounds.append(float(t[i]))
            bounds.append(float(t[i + 1]))
    bounds.append(float(t[-1]))
    segs = []
    for a, b in zip(bounds[0::2], bounds[1::2]):
        if b - a > 50e-9:
            segs.append((a, b, float(np.interp(0.5 * (a + b), t, prof))))
    return segs


def enable_time(d, vdd):
    edges = rising_edges(d["time"], vec(d, "en"), vdd / 2)
    if len(edges) == 0:
        raise MeasureError("EN never rises")
    return float(edges[0])


def vdd_of_run():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set") from None


def common(d):
    """VOUT at t = 0, its minimum and peak over the run (every whole-IP bench prints them)."""
    t, v = d["time"], vec(d, "vout")
    return {"vout_t0_v": float(v[0]), "vout_min_v": float(v.min()), "vout_peak_v": float(v.max())}


def searches_in(d, vdd, t0, t1, kick=3):
    """Periods in [t0, t1] whose code moved by more than the track's largest step (1 + 2 kp)."""
    t = d["time"]
    edges = rising_edges(t, vec(d, "clk"), vdd / 2)
    edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) < 3:
        raise MeasureError("fewer than three clock edges in the window")
    c = code_at_edges(d, vdd, edges)
    return int(np.sum(np.abs(np.diff(c)) > kick))


# ---------------------------------------------------------------- benches
def startup(d, vdd, window=4e-6):
    t, v = d["time"], vec(d, "vout")
    ten = enable_time(d, vdd)
    t1 = float(t[-1])
    t0 = t1 - window
    if t0 <= ten:
        raise MeasureError("the run ends too soon after enable for a steady-state window")
    m = mean(t, v, t0, t1)
    st, ok = settle_time(t, v, VREF, BAND, ten, t1)
    vmin_ss, _ = extremes(t, v, t0, t1)
    out = common(d)
    out.update({
        "startup_us": st * 1e6,
        "settled": int(ok),
        "vout_err_mv": abs(m - VREF) * 1e3,
        "vout_mean_mv": m * 1e3,
        "ripple_mv": peak_to_peak(t, v, t0, t1) * 1e3,
        "overshoot_mv": max(0.0, extremes(t, v, ten, t1)[1] - VREF) * 1e3,
        "ss_min_over_vdroop_mv": (vmin_ss - VDROOP) * 1e3,
        "ss_searches": searches_in(d, vdd, t0, t1),
        "code_mean": float(np.mean(code_at_edges(d, vdd, rising_edges(t, vec(d, "clk"), vdd / 2)[-20:]))),
    })
    return out


def loadreg(d, vdd, levels=5, window=1.5e-6, after=2.5e-6):
    t, v = d["time"], vec(d, "vout")
    ten = enable_time(d, vdd)
    segs = level_segments(t, vec(d, "iprof"), ten)
    if len(segs) != levels:
        raise MeasureError(f"{len(segs)} load levels found, the walk has {levels}")
    out = common(d)
    worst, worst_ripple, worst_searches = 0.0, 0.0, 0
    start = ten
    for k, (a, b, i_ma) in enumerate(segs, start=1):
        # Judge each level over its last 1.5 us, at least 2.5 us after its step (or after enable
        # for the start-up level), so the step's recovery allowance is over.
        w0 = b - window
        if w0 < start + after - 1e-9:
            raise MeasureError(f"level {k} ends {(b - start) * 1e6:.3g} us after its step, too soon to be judged")
        m = mean(t, v, w0, b)
        ripple = peak_to_peak(t, v, w0, b)
        n_search = searches_in(d, vdd, w0, b)
        load_ua = i_ma * 1e3 + VREF / 18e3 * 1e6
        out[f"level{k}_load_ua"] = load_ua
        out[f"level{k}_err_mv"] = (m - VREF) * 1e3
        out[f"level{k}_ripple_mv"] = ripple * 1e3
        out[f"level{k}_searches"] = n_search
        worst = max(worst, abs(m - VREF))
        worst_ripple = max(worst_ripple, ripple)
        worst_searches = max(worst_searches, n_search)
        start = b
    out["vout_err_mv"] = worst * 1e3
    out["ripple_max_mv"] = worst_ripple * 1e3
    out["searches_max"] = worst_searches
    return out


def final_window(ts):
    """The span after a step's start over which its final mean is taken (s)."""
    return ts + FINAL[0], ts + FINAL[1]


def step(d, vdd, before=1e-6):
    t, v = d["time"], vec(d, "vout")
    prof = vec(d, "iprof")
    half = 0.5 * (prof.max() + prof.min())
    ups, downs = rising_edges(t, prof, half), falling_edges(t, prof, half)
    if len(ups) != 1 or len(downs) != 0:
        raise MeasureError("expected one load step up and nothing else")
    # edge start, 5 ns before its midpoint
    ts, te = float(ups[0]) - 5e-9, float(t[-1])
    f0, f1 = final_window(ts)
    if te < f1:
        raise MeasureError(f"the run ends {(te - ts) * 1e6:.3g} us after the step, too soon for the final mean")
    m0 = mean(t, v, ts - before, ts)
    mf = mean(t, v, f0, f1)
    vmin, _ = extremes(t, v, ts, te)
    rec, ok = settle_time(t, v, mf, BAND, ts, te)
    # VDROOP crossing against the rising CLK edge before it (DR-6)
    cross = falling_edges(t, v, VDROOP)
    cross = cross[cross > ts]
    out = common(d)
    if len(cross):
        edges = rising_edges(t, vec(d, "clk"), vdd / 2)
        prior = edges[edges <= cross[0]]
        if len(prior):
            out["droop_cross_phase_ns"] = float(cross[0] - prior[-1]) * 1e9
    out.update({
        "undershoot_mv": (m0 - vmin) * 1e3,
        "recovery_us": rec * 1e6,
        "recovered": int(ok),
        "mean_before_mv": m0 * 1e3,
        "mean_after_mv": mf * 1e3,
    })
    return out


def iq(d, vdd, window=5e-6):
    t = d["time"]
    ig = vec(d, "i(vvss)")
    t1 = float(t[-1])
    t0 = t1 - window
    if t0 <= enable_time(d, vdd):
        raise MeasureError("the run ends too soon after enable for the iq window")
    out = common(d)
    # ground current, positive into the IP's VSS pin
    out["iq_ua"] = mean(t, ig, t0, t1) * 1e6
    # VIN's source current is negative by ngspice's convention
    out["iin_ua"] = -mean(t, vec(d, "i(vvin)"), t0, t1) * 1e6
    out["vout_err_mv"] = abs(mean(t, vec(d, "vout"), t0, t1) - VREF) * 1e3
    return out


def enable(d, vdd, settle=0.5e-6):
    t, v = d["time"], vec(d, "vout")
    en = vec(d, "en")
    ups, downs = rising_edges(t, en, vdd / 2), falling_edges(t, en, vdd / 2)
    if len(ups) != 2 or len(downs) != 1 or not ups[0] < downs[0] < ups[1]:
        raise MeasureError("expected EN up, down and up again")
    toff, ton = float(downs[0]), float(ups[1])
    word = code(d, vdd)
    off = (t >= toff + settle) & (t <= ton)
    if off.sum() < 2:
        raise MeasureError("no samples while disabled")
    # CLKD edges while EN is low
    clkd_edges = rising_edges(t, vec(d, "v(xdut.clkd)"), vdd / 2)
    out = common(d)
    rec, ok = settle_time(t, v, VREF, BAND, ton, float(t[-1]))
    out.update({
        "code_before_off": int(word[np.searchsorted(t, toff) - 1]),
        "code_off_max": int(word[off].max()),
        "vout_off_max_v": float(v[off].max()),
        "clkd_edges_off": int(np.sum((clkd_edges > toff) & (clkd_edges < ton))),
        "reenable_us": rec * 1e6,
        "reenabled": int(ok),
        "reenable_err_mv": abs(mean(t, v, float(t[-1]) - 1e-6, float(t[-1])) - VREF) * 1e3,
    })
    return out


def toggle(d, vdd, settle=0.5e-6):
    """EN low and high again, then RST_N pulsed, under a constant load."""
    t, v = d["time"], vec(d, "vout")
    en, rst = vec(d, "en"), vec(d, "rst_n")
    ups, downs = rising_edges(t, en, vdd / 2), falling_edges(t, en, vdd / 2)
    if len(ups) != 2 or len(downs) != 1 or not ups[0] < downs[0] < ups[1]:
        raise MeasureError("expected EN up, down and up again")
    r_ups, r_downs = rising_edges(t, rst, vdd / 2), falling_edges(t, rst, vdd / 2)
    if len(r_ups) != 2 or len(r_downs) != 1 or not ups[1] < r_downs[0] < r_ups[1]:
        raise MeasureError("expected RST_N released, pulsed low after EN returns, and released again")
    toff, ton, rlow, rhigh = float(downs[0]), float(ups[1]), float(r_downs[0]), float(r_ups[1])
    word = code(d, vdd)
    off = (t >= toff + settle) & (t <= ton)
    held = (t >= rlow + 20e-9) & (t <= rhigh)
    if off.sum() < 2 or held.sum() < 2:
        raise MeasureError("no samples while disabled or in reset")
    out = common(d)
    en_back, en_ok = settle_time(t, v, VREF, BAND, ton, rlow - 50e-9)
    rst_back, rst_ok = settle_time(t, v, VREF, BAND, rhigh, float(t[-1]))
    out.update({
        "code_off_max": int(word[off].max()),
        "code_reset_max": int(word[held].max()),
        "vout_off_min_v": float(v[off].min()),
        "reenable_us": en_back * 1e6,
        "reenabled": int(en_ok),
        "rerelease_us": rst_back * 1e6,
        "rereleased": int(rst_ok),
        "overshoot_mv": max(0.0, extremes(t, v, ton, float(t[-1]))[1] - VREF) * 1e3,
    })
    return out


BENCHES = {"startup": startup, "loadreg": loadreg, "step": step, "iq": iq, "enable": enable, "toggle": toggle}


def fmt(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return f"{name} = {value:.6g}"


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {{{'|'.join(BENCHES)}}} [FILE]", file=sys.stderr)
        return 2
    # Print nothing unless every figure was computed, so a bad run fails rather than passes
    try:
        path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ip.txt")
        figures = BENCHES[argv[1]](load(path), vdd_of_run())
        lines = [fmt(k, v) for k, v in figures.items()]
    except MeasureError as e:
        print(f"{argv[1]}: cannot measure: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
