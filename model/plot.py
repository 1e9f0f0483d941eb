#!/usr/bin/env python3
"""Plots of the loop model's records (run `python3 model/run.py` first):
doc/plots/ctrl_step.png   50 -> 500 uA step, VOUT and code at each LSB, worst-undershoot phase
doc/plots/ctrl_limit.png  limit cycle at 0.5 mA, VOUT and code at each LSB
Exit status non-zero when a trace or the step record is missing."""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as ms  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.environ.get("ELBOW_RAIL_MODEL_OUT", os.path.join(ROOT, "build", "model"))
CASES = ["slow_cold_1.1", "tt_1.2", "fast_hot_1.3"]  # each corner at its own VIN (model/run.py CASES)


def main():
    rows = list(csv.DictReader(open(os.path.join(OUT, "step.csv"))))
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for case in CASES:
        rl = [r for r in rows if r["case"] == case]
        w = max(rl, key=lambda r: float(r["undershoot_mv"]))
        t, v, code, _, _ = ms.read_trace(os.path.join(OUT, "traces", w["name"] + ".txt"))
        t1 = float(w["t_step"])
        m = ms.window(t, t1 - 500, t1 + 3000)
        ax[0].plot((t[m] - t1) / 1e3, v[m] * 1e3, label=f"{case} V, LSB {w['lsb']} uA, phase {float(w['phase_ns']):g} ns")
        ax[1].step((t[m] - t1) / 1e3, code[m], where="post")
    ax[0].axhline(900, color="k", lw=0.5)
    ax[0].axhline(870, color="r", lw=0.5, ls="--")
    ax[0].set_ylabel("VOUT (mV)")
    ax[0].legend(fontsize=8)
    ax[0].set_title("Loop model: 50 -> 500 uA step, worst phase (model/run.py step)", fontsize=9)
    ax[1].set_ylabel("code")
    ax[1].set_xlabel("time after the step (us)")
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "plots", "ctrl_step.png"), dpi=90)

    fig, ax = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for case in CASES:
        t, v, code, _, _ = ms.read_trace(os.path.join(OUT, "traces", f"limit_{case}_load500_off+0+0.txt"))
        m = ms.window(t, 15000, 16500)
        ax[0].plot((t[m] - 15000) / 1e3, v[m] * 1e3, label=f"{case} V")
        ax[1].step((t[m] - 15000) / 1e3, code[m], where="post")
    ax[0].axhline(900, color="k", lw=0.5)
    ax[0].set_ylabel("VOUT (mV)")
    ax[0].legend(fontsize=8)
    ax[0].set_title("Loop model: limit cycle at 0.5 mA (model/run.py limit)", fontsize=9)
    ax[1].set_ylabel("code")
    ax[1].set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "plots", "ctrl_limit.png"), dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
