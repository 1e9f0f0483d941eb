#!/usr/bin/env python3
"""Measurements of the array bench."""
import os
import sys

import numpy as np

N_CODES = 256
IV_CODES = (1, 16, 128, 255)
VOUT_NOM = 0.9
GOUT_HALF_SPAN = 0.0201     # V: the slope is fitted over 0.88 .. 0.92 V (5 mV steps: 9 points)
VDS_UNIT = 0.2              # V: where the unit current is quoted
CODE_COLUMNS = ("v-sweep", "i(vout)", "v(vdd)", "v(vin_src)")
IV_COLUMNS = ("v-sweep", "i(vout)", "v(vdd)", "v(vin_src)")


class MeasError(Exception):
    """The bench's output is missing or cannot be read as expected."""


def read_table(path, columns):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) and return {column: array}."""
    if not os.path.isfile(path):
        raise MeasError("missing file %s" % path)
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines:
        raise MeasError("empty file %s" % path)
    header = tuple(h.lower() for h in lines[0])
    if header != tuple(columns):
        raise MeasError("%s: header %s, expected %s" % (path, " ".join(lines[0]), " ".join(columns)))
    rows = lines[1:]
    if not rows:
        raise MeasError("%s: no data rows" % path)
    try:
        data = np.array([[float(x) for x in r] for r in rows], dtype=float)
    except ValueError as e:
        raise MeasError("%s: not a number (%s)" % (path, e))
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise MeasError("%s: rows do not all have %d columns" % (path, len(columns)))
    if not np.all(np.isfinite(data)):
        raise MeasError("%s: NaN or infinite values" % path)
    return {c: data[:, k] for k, c in enumerate(columns)}


def code_currents(tab):
    """I(code) for codes 0..255 from the code sweep; checks the sweep is complete and in order."""
    codes = tab["v-sweep"]
    if len(codes) != N_CODES:
        raise MeasError("code sweep has %d points, expected %d" % (len(codes), N_CODES))
    if np.max(np.abs(codes - np.arange(N_CODES))) > 1e-6:
        raise MeasError("code sweep is not 0, 1, ..., 255 in order")
    return tab["i(vout)"]


def linearity(i_code):
    """End-point LSB, DNL per step (index k-1 holds the step k-1 -> k) and INL per code."""
    i_code = np.asarray(i_code, dtype=float)
    if i_code.shape != (N_CODES,):
        raise MeasError("need %d code currents, got %s" % (N_CODES, i_code.shape))
    lsb = (i_code[-1] - i_code[0]) / (N_CODES - 1)
    if not lsb > 0:
        raise MeasError("full scale %.4g A is not above code 0 (%.4g A): no LSB" % (i_code[-1], i_code[0]))
    dnl = np.diff(i_code) / lsb - 1.0
    inl = (i_code - i_code[0]) / lsb - np.arange(N_CODES)
    return lsb, dnl, inl


def worst(values):
    """Index and value of the largest |value| (the first such if tied)."""
    values = np.asarray(values, dtype=float)
    k = int(np.argmax(np.abs(values)))
    return k, float(values[k])


def output_conductance(vout, i_out, v0=VOUT_NOM, half_span=GOUT_HALF_SPAN):
    """-dI/dVOUT around v0 (least-squares line over |VOUT - v0| <= half_span), in siemens."""
    vout = np.asarray(vout, dtype=float)
    i_out = np.asarray(i_out, dtype=float)
    sel = np.abs(vout - v0) <= half_span
    if np.count_nonzero(sel) < 3:
        raise MeasError("fewer than 3 sweep points within %.3f V of %.3f V" % (half_span, v0))
    slope = np.polyfit(vout[sel], i_out[sel], 1)[0]
    return -float(slope)


def current_at(vout, i_out, v):
    """I at VOUT = v, linear between sweep points; v must lie inside the sweep."""
    vout = np.asarray(vout, dtype=float)
    i_out = np.asarray(i_out, dtype=float)
    if np.any(np.diff(vout) <= 0):
        raise MeasError("VOUT sweep is not increasing")
    if not (vout[0] - 1e-9 <= v <= vout[-1] + 1e-9):
        raise MeasError("VOUT %.3f V lies outside the sweep %.3f..%.3f V" % (v, vout[0], vout[-1]))
    return float(np.interp(v, vout, i_out))


def measure(code_tab, iv_tabs, sample=False):
    """All figures from the tables; returns an ordered list of (name, value). A mismatch sample
    (sample=True) has no VOUT sweeps and gives the code sweep's figures only."""
    i_code = code_currents(code_tab)
    vin = float(np.median(code_tab["v(vin_src)"]))
    lsb, dnl, inl = linearity(i_code)
    k_dnl, _ = worst(dnl)
    _, inl_worst = worst(inl)
    figures = [
        ("ifs_ma", i_code[255] * 1e3),
        ("ileak_ua", i_code[0] * 1e6),
        ("lsb_ua", lsb * 1e6),
        ("dnl_lsb", abs(float(dnl[k_dnl]))),
        ("dnl_code", k_dnl + 1),
        ("inl_lsb", abs(inl_worst)),
        ("dnl127_lsb", float(dnl[127])),
    ]
    if sample:
        return figures
    if 255 not in iv_tabs:
        raise MeasError("no VOUT sweep at code 255")
    t255 = iv_tabs[255]
    gout = output_conductance(t255["v-sweep"], t255["i(vout)"])
    i_unit = current_at(t255["v-sweep"], t255["i(vout)"], vin - VDS_UNIT) / 255.0
    return figures + [
        ("gout_us", gout * 1e6),
        ("i_unit_ua", i_unit * 1e6),
    ]


def iv_rows(code_tab, iv_tabs):
    """Rows (code, vin, vout, vds, i) for the model's table I(code, VIN - VOUT)."""
    rows = []
    vin_c = code_tab["v(vin_src)"]
    for k, (c, i) in enumerate(zip(code_tab["v-sweep"], code_tab["i(vout)"])):
        rows.append((int(round(c)), vin_c[k], VOUT_NOM, vin_c[k] - VOUT_NOM, i))
    for code in sorted(iv_tabs):
        t = iv_tabs[code]
        for v, i, vi in zip(t["v-sweep"], t["i(vout)"], t["v(vin_src)"]):
            rows.append((code, vi, v, vi - v, i))
    return rows


def load(run_dir, sample=False):
    """The code sweep, and at nominal models (sample=False) the VOUT sweeps, which must all be there."""
    code_tab = read_table(os.path.join(run_dir, "array_code.txt"), CODE_COLUMNS)
    if sample:
        return code_tab, {}
    iv_tabs = {c: read_table(os.path.join(run_dir, "array_iv_c%d.txt" % c), IV_COLUMNS) for c in IV_CODES}
    return code_tab, iv_tabs


def is_sample(seed):
    """True for a mismatch sample: SIGNOFF_SEED holds its seed (a whole number); empty at nominal models."""
    seed = (seed or "").strip()
    if not seed:
        return False
    if not seed.isdigit():
        raise MeasError("SIGNOFF_SEED %r is not a seed" % seed)
    return True


def main(argv=None, seed=None):
    argv = sys.argv[1:] if argv is None else argv
    run_dir = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("array_meas: no run folder (SIGNOFF_DIR unset, no argument)", file=sys.stderr)
        return 2
    try:
        sample = is_sample(os.environ.get("SIGNOFF_SEED") if seed is None else seed)
        code_tab, iv_tabs = load(run_dir, sample)
        figures = measure(code_tab, iv_tabs, sample)
        rows = iv_rows(code_tab, iv_tabs)
    except MeasError as e:
        print("array_meas: %s" % e, file=sys.stderr)
        return 1
    with open(os.path.join(run_dir, "array_iv.csv"), "w") as f:
        f.write("code,vin_v,vout_v,vds_v,i_a\n")
        for r in rows:
            f.write("%d,%.6f,%.6f,%.6f,%.9e\n" % r)
    for name, value in figures:
        if isinstance(value, int):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
