#!/usr/bin/env python3
"""Synthetic comp bench outputs."""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD, T = 1.2, 100e-9


# A comparator with a known offset decides 1 ns after each rising CLK edge and holds Q; INP steps at
# mid-period from -2 to +2 mV and back in 0.5 mV steps, as the bench's fine ramp does.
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


# Offsets 1.3 mV (10 kohm) and 0.4 mV (0 ohm) flip between 1.0 and 1.5 mV and between 0 and 0.5 mV,
# so offset_mv is 1.25, offset_0ohm_mv 0.25 and kick_shift_mv 1.0. tdec_ns is 1.2 whichever sign is
# slower, clkd_margin_ns 4.0 - 1.2 = 2.8 and update_window_ns 10.5 - 4.0 = 6.5.
for name, up, dn in (("comp_ok", 1.2, 0.9), ("comp_ok_swapped", 0.9, 1.2)):
    d = os.path.join(HERE, name)
    os.makedirs(d, exist_ok=True)
    wave(1.3e-3, os.path.join(d, "comp_r10k.txt"))
    wave(0.4e-3, os.path.join(d, "comp_r0.txt"))
    timing(up, dn, os.path.join(d, "comp_timing.txt"))
