#!/usr/bin/env python3
"""Plot of a whole-IP run."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ipmeas  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print(f"usage: {argv[0]} IP_TXT OUT_PNG TITLE", file=sys.stderr)
        return 2
    d = ipmeas.load(argv[1])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    t = d["time"] * 1e6
    fig, (a, b) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=90)
    a.plot(t, ipmeas.vec(d, "vout"), lw=0.8)
    for y in (ipmeas.VREF - ipmeas.BAND, ipmeas.VREF + ipmeas.BAND):
        a.axhline(y, color="grey", lw=0.6, ls="--")
    a.axhline(ipmeas.VDROOP, color="tab:red", lw=0.6, ls=":")
    a.set_ylabel("VOUT (V)")
    a.set_title(argv[3], fontsize=9)
    b.step(t, ipmeas.code(d, vdd), where="post", lw=0.8, color="tab:green")
    b.set_ylabel("code D[7:0]")
    b.set_xlabel("time (us)")
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(argv[2])), exist_ok=True)
    fig.savefig(argv[2])
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
