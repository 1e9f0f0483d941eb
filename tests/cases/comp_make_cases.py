#!/usr/bin/env python3
"""Writes the synthetic inputs of tests/test_comp_meas.py (run once; the files are committed).

A comparator model with a known offset decides on each rising CLK edge (10 MHz, 1.2 V):
Q takes (INP - 0.9 V > offset) 1 ns after the edge and holds it. INP steps at mid-period,
-2 mV to +2 mV and back in 0.5 mV steps, as the bench's fine ramp does.
  comp_ok/        offset +1.3 mV with the 10 kohm source, +0.4 mV with 0 ohm; tdec_up 1.2 > tdec_dn 0.9
  comp_ok_swapped/ the same, tdec_up 0.9 < tdec_dn 1.2 (the worst must not depend on the order)
Expected: offset_mv = 1.25 (flips at 1.0/1.5 mV each way), offset_0ohm_mv = 0.25, kick_shift_mv = 1.0,
tdec_ns = 1.2, clkd_margin_ns = 4.0 - 1.2 = 2.8, update_window_ns = 10.5 - 4.0 = 6.5.
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD, T = 1.2, 100e-9


def wave(offset, path):
    vins = [-2e-3 + 0.5e-3 * k for k in range(9)] + [2e-3 - 0.5e-3 * k for k in range(1, 9)]
    rows = []
    q = 0.0
    for k, v in enumerate(vins):
        te = 50e-9 + k * T
        qn = VDD if v > offset else 0.0
        rows.append((te - 0.5e-9, 0.0, q, 0.9 + v))
        rows.append((te + 0.5e-9, VDD, q, 0.9 + v))
        rows.append((te + 1.0e-9, VDD, qn, 0.9 + v))
        rows.append((te + 49.5e-9, VDD, qn, 0.9 + v))
        rows.append((te + 50.5e-9, 0.0, qn, 0.9 + v))
        nxt = vins[k + 1] if k + 1 < len(vins) else v
        rows.append((te + 51.0e-9, 0.0, qn, 0.9 + nxt))
        q = qn
    with open(path, "w") as f:
        f.write(" time            v(clk)          v(q)            v(inps)\n")
        for r in rows:
            f.write(" %.8e  %.8e  %.8e  %.8e\n" % r)


def timing(up, dn, path):
    with open(path, "w") as f:
        f.write("tdec_up = %.6e\ntdec_dn = %.6e\nclkd_ns = %.6e\nclku_ns = %.6e\n" % (up, dn, 4.0, 10.5))


for name, up, dn in (("comp_ok", 1.2, 0.9), ("comp_ok_swapped", 0.9, 1.2)):
    d = os.path.join(HERE, name)
    os.makedirs(d, exist_ok=True)
    wave(1.3e-3, os.path.join(d, "comp_r10k.txt"))
    wave(0.4e-3, os.path.join(d, "comp_r0.txt"))
    timing(up, dn, os.path.join(d, "comp_timing.txt"))
