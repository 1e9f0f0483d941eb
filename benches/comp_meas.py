#!/usr/bin/env python3
"""Measurements of the comp bench."""
import os
import sys

import numpy as np

VREF_INN = 0.9          # INN of the bench (VOUT source), V


class MeasError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as f:
        head = f.readline().split()
        rows = [ln.split() for ln in f if ln.strip()]
    if not head or head[0] != "time":
        raise MeasError("%s: no header line starting with 'time'" % path)
    try:
        data = np.array(rows, dtype=float)
    except ValueError as e:
        raise MeasError("%s: garbled numbers (%s)" % (path, e))
    if data.ndim != 2 or data.shape[1] != len(head) or data.shape[0] < 10:
        raise MeasError("%s: %s rows of %d columns, header has %d" %
                        (path, data.shape[0] if data.ndim else 0, data.shape[-1] if data.ndim == 2 else 0, len(head)))
    if not np.all(np.isfinite(data)):
        raise MeasError("%s: non-finite values" % path)
    return {name: data[:, i] for i, name in enumerate(head)}


def rising_edges(t, v, level):
    """Times where v crosses level going up, linearly interpolated."""
    i = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def decisions(t, clk, q, vin):
    """Per rising CLK edge: the input at the edge and Q's decision (True = 1), read just before
    the next edge (Q is held through the precharge half)."""
    vdd = float(np.max(clk))
    if vdd < 0.5:
        raise MeasError("clock never rises (max %.3f V)" % vdd)
    te = rising_edges(t, clk, vdd / 2)
    if len(te) < 4:
        raise MeasError("only %d rising clock edges" % len(te))
    period = float(np.median(np.diff(te)))
    ts = te + 0.9 * period
    keep = ts <= t[-1]
    te, ts = te[keep], ts[keep]
    dec = np.interp(ts, t, q) > vdd / 2
    return np.interp(te, t, vin), dec


def ramp_offset(vin, dec):
    """Offset from a ramp up then down: the input midway between the two decisions around the flip,
    each way, averaged. Returns (offset, flip_up, flip_down, step), all in V."""
    k = int(np.argmax(vin))
    up_v, up_d = vin[:k + 1], dec[:k + 1]
    dn_v, dn_d = vin[k:], dec[k:]
    if len(up_v) < 3 or len(dn_v) < 3:
        raise MeasError("ramp has no up and down part (%d, %d decisions)" % (len(up_v), len(dn_v)))
    if np.any(np.diff(up_v) <= 0) or np.any(np.diff(dn_v) >= 0):
        raise MeasError("input is not a ramp up then down")
    flips = []
    for v, d, want in ((up_v, up_d, 1), (dn_v, dn_d, -1)):
        ch = np.diff(d.astype(int))
        idx = np.nonzero(ch)[0]
        if len(idx) != 1 or ch[idx[0]] != want:
            raise MeasError("the %s ramp does not flip exactly once the right way (decisions %s)"
                            % ("up" if want == 1 else "down", "".join("1" if x else "0" for x in d)))
        j = idx[0]
        flips.append(0.5 * (v[j] + v[j + 1]))
    step = float(np.median(np.abs(np.diff(vin))))
    return 0.5 * (flips[0] + flips[1]), flips[0], flips[1], step


def offset_from_file(path):
    c = read_wrdata(path)
    for name in ("v(clk)", "v(q)", "v(inps)"):
        if name not in c:
            raise MeasError("%s: no column %s" % (path, name))
    vin, dec = decisions(c["time"], c["v(clk)"], c["v(q)"], c["v(inps)"] - VREF_INN)
    return ramp_offset(vin, dec)


def read_values(path):
    vals = {}
    with open(path) as f:
        for ln in f:
            if "=" in ln:
                name, val = ln.split("=", 1)
                vals[name.strip()] = float(val.split()[0])
    return vals


def slower(a, b):
    """The worst (larger) of two decision times."""
    return a if a >= b else b


def main(run_dir):
    out = {}
    os10, up10, dn10, step10 = offset_from_file(os.path.join(run_dir, "comp_r10k.txt"))
    os0, _, _, step0 = offset_from_file(os.path.join(run_dir, "comp_r0.txt"))
    out["offset_mv"] = os10 * 1e3
    out["offset_0ohm_mv"] = os0 * 1e3
    out["kick_shift_mv"] = abs(os10 - os0) * 1e3
    out["hysteresis_mv"] = (up10 - dn10) * 1e3
    out["ramp_step_mv"] = max(step10, step0) * 1e3
    tv = read_values(os.path.join(run_dir, "comp_timing.txt"))
    for name in ("tdec_up", "tdec_dn", "clkd_ns", "clku_ns"):
        if name not in tv:
            raise MeasError("comp_timing.txt: no %s" % name)
    if min(tv["tdec_up"], tv["tdec_dn"]) <= 0:
        raise MeasError("decision time not positive: %g, %g" % (tv["tdec_up"], tv["tdec_dn"]))
    out["tdec_ns"] = slower(tv["tdec_up"], tv["tdec_dn"])
    out["clkd_margin_ns"] = tv["clkd_ns"] - out["tdec_ns"]
    # the controller's logic settles between its capture edge (CLKD) and its update edge (CLKU)
    out["update_window_ns"] = tv["clku_ns"] - tv["clkd_ns"]
    return out


if __name__ == "__main__":
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        sys.exit("comp_meas: SIGNOFF_DIR is not set")
    try:
        res = main(run_dir)
    except (MeasError, OSError, ValueError) as e:
        sys.exit("comp_meas: %s" % e)
    for k, v in res.items():
        print("%s = %.4g" % (k, v))
