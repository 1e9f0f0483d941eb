#!/usr/bin/env python3
"""Datasheet curves"""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import array_meas  # noqa: E402


def dnl_inl(run_dirs, out, title):
    """DNL and INL against code, one line for each array run folder."""
    fig, (a, b) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=90)
    for d in run_dirs:
        code_tab = array_meas.read_table(os.path.join(d, "array_code.txt"), array_meas.CODE_COLUMNS)
        _, dnl, inl = array_meas.linearity(array_meas.code_currents(code_tab))
        label = os.path.basename(os.path.normpath(d))
        a.plot(np.arange(1, 256), dnl, lw=0.7, label=label)
        b.plot(np.arange(256), inl, lw=0.7, label=label)
    for ax, name in ((a, "DNL (LSB)"), (b, "INL (LSB)")):
        ax.axhline(0.5, color="grey", lw=0.6, ls="--")
        ax.axhline(-0.5, color="grey", lw=0.6, ls="--")
        ax.set_ylabel(name)
    a.set_title(title, fontsize=9)
    a.legend(fontsize=7, ncol=3)
    b.set_xlabel("code")
    fig.tight_layout()
    fig.savefig(out)


def ripple_vs_load(limit_csv, out, title):
    """Peak-to-peak ripple against load in steady state, each case at nominal offsets."""
    rows = [r for r in csv.DictReader(open(limit_csv)) if r["kind"] == "nominal"]
    if not rows:
        raise ValueError(f"{limit_csv}: no nominal rows")
    fig, ax = plt.subplots(figsize=(9, 3.8), dpi=90)
    for k, case in enumerate(dict.fromkeys(r["case"] for r in rows)):
        rl = sorted((int(r["load"]), float(r["ripple_mv"])) for r in rows if r["case"] == case)
        # past the colour cycle's ten, dashed lines keep each case apart
        ax.plot([x for x, _ in rl], [y for _, y in rl], marker="o", ms=3, lw=0.8, ls="-" if k < 10 else "--",
                label=case.replace("_", " ") + " V")
    ax.axhline(10, color="grey", lw=0.6, ls="--")
    ax.set_xlabel("load (uA)")
    ax.set_ylabel("ripple p-p (mV)")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, ncol=1, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    fig.tight_layout()
    fig.savefig(out)


def main(argv):
    if len(argv) < 4 or argv[1] not in ("dnl", "ripple"):
        print(f"usage: {argv[0]} dnl OUT_PNG TITLE ARRAY_RUN_DIR...\n       {argv[0]} ripple OUT_PNG TITLE LIMIT_CSV",
              file=sys.stderr)
        return 2
    try:
        if argv[1] == "dnl":
            dnl_inl(argv[4:], argv[2], argv[3])
        else:
            ripple_vs_load(argv[4], argv[2], argv[3])
    except (OSError, ValueError, KeyError, array_meas.MeasError) as e:
        print(f"make_plots: {e}", file=sys.stderr)
        return 1
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
