#!/usr/bin/env python3
"""IR-drop part of the array DNL."""
import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")    # one core: a small solve
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

PX, PY, N = 3.2, 2.6, 18                 # column and row pitch, cells a side (grid + dummy ring)
XR, YT = (N - 1) * PX, (N - 1) * PY
# Unit current linearised about VIN 1.2 V, VOUT 0.9 V, gate at 0 V, tt, 27 C (ngspice op on one unit)
I0, GS, GD = 10.81e-6, 39.9e-6, -27.3e-6
# Copy of what layout/array_core.tcl draws (um): strap widths and centres (from the row's unit), trunk centres and widths, bar centres
# and heights; the feed's height on the left trunk
NET = {
    "VIN": dict(w=2.35, dy=0.075, trunk_x=(-5.25, XR + 5.25), trunk_w=1.5, bar_y=(-5.25, YT + 4.95), bar_h=1.5),
    "VOUT": dict(w=1.725, dy=-1.1375, trunk_x=(-3.25, XR + 3.25), trunk_w=1.5, bar_y=(-3.35, YT + 2.85), bar_h=1.3),
}
FEED_Y = 10.5

COLBIT = "7 6 7 5 7 6 7 c c 7 6 7 5 7 6 7".split()


def bitof(c, r):
    """Bit of grid column c, row r (0..15), as layout/array_core.tcl places them; None = spare."""
    b = COLBIT[c]
    if b != "c":
        return int(b)
    d = r if r < 8 else 15 - r
    if d <= 3:
        return 4
    if d <= 5:
        return 3
    if d == 6:
        return 2
    if c == 7:
        return 1
    return 0 if r == 7 else None


class Network:
    """One supply net: row straps, trunks, bars; node 0 is the feed."""

    def __init__(self, g, rsh):
        self.names = {"feed": 0}
        self.edges = []
        self.rsh = rsh
        lt, rt = g["trunk_x"]
        rows_y = [j * PY + g["dy"] for j in range(N)]
        for j in range(N):                                   # row straps
            xs = [lt] + [i * PX for i in range(1, N - 1)] + [rt]
            nodes = [("L", j)] + [("u", i, j) for i in range(1, N - 1)] + [("R", j)]
            for a, b, xa, xb in zip(nodes, nodes[1:], xs, xs[1:]):
                self.res(a, b, (xb - xa) / g["w"])
        for side in "LR":                                    # trunks, bottom bar to top bar
            ys = [g["bar_y"][0]] + rows_y + [g["bar_y"][1]]
            nodes = [(side, "bot")] + [(side, j) for j in range(N)] + [(side, "top")]
            for a, b, ya, yb in zip(nodes, nodes[1:], ys, ys[1:]):
                if side == "L" and ya < FEED_Y <= yb:       # the feed sits on the left trunk
                    self.res(a, "feed", (FEED_Y - ya) / g["trunk_w"])
                    self.res("feed", b, max(yb - FEED_Y, 1e-6) / g["trunk_w"])
                else:
                    self.res(a, b, (yb - ya) / g["trunk_w"])
        for end in ("bot", "top"):                           # bars
            self.res(("L", end), ("R", end), (rt - lt) / g["bar_h"])

    def node(self, n):
        return self.names.setdefault(n, len(self.names))

    def res(self, a, b, squares):
        self.edges.append((self.node(a), self.node(b), self.rsh * squares))

    def drops(self, inject):
        """Node voltages (against the feed) for currents drawn out of the named nodes."""
        n = len(self.names)
        if not hasattr(self, "z"):
            gm = np.zeros((n, n))
            for a, b, r in self.edges:
                gm[a, a] += 1 / r; gm[b, b] += 1 / r; gm[a, b] -= 1 / r; gm[b, a] -= 1 / r
            self.z = np.linalg.inv(gm[1:, 1:])
        i = np.zeros(n)
        for name, cur in inject.items():
            i[self.names[name]] -= cur
        v = np.zeros(n)
        v[1:] = self.z @ i[1:]
        return v


def array_current(code, vin_net, vout_net):
    on = [("u", c + 1, r + 1) for c in range(16) for r in range(16)
          if bitof(c, r) is not None and (code >> bitof(c, r)) & 1]
    cur = {u: I0 for u in on}
    for _ in range(3):                                       # currents and drops, to convergence
        dv_in = vin_net.drops(cur)                           # VIN falls where current is drawn
        dv_out = vout_net.drops({u: -c for u, c in cur.items()})   # VOUT rises where it is put in
        cur = {u: I0 + GS * dv_in[vin_net.names[u]] + GD * dv_out[vout_net.names[u]] for u in on}
    return sum(cur.values())


def main():
    counts = {}
    for c in range(16):
        for r in range(16):
            counts[bitof(c, r)] = counts.get(bitof(c, r), 0) + 1
    assert all(counts[b] == 2 ** b for b in range(8)) and counts[None] == 1
    # Metal4 and Metal5 sheet resistance, typical and high, from the kit's Magic extraction rules
    for label, rsh in (("typical, 0.088 ohm/sq", 0.088), ("high corner, 0.103 ohm/sq", 0.103)):
        vin_net, vout_net = Network(NET["VIN"], rsh), Network(NET["VOUT"], rsh)
        i = np.array([array_current(k, vin_net, vout_net) for k in range(256)])
        lsb = (i[255] - i[0]) / 255
        dnl = np.diff(i) / lsb - 1
        k = int(np.argmax(np.abs(dnl)))
        strap = {n: rsh * (NET[n]["trunk_x"][1] - NET[n]["trunk_x"][0]) / NET[n]["w"] for n in NET}
        print("%s: row strap end to end VIN %.2f ohm, VOUT %.2f ohm; full scale %.4f mA "
              "(%.2f %% below 255 ideal units)" % (label, strap["VIN"], strap["VOUT"], i[255] * 1e3,
                                                   100 * (1 - i[255] / (255 * I0))))
        print("  systematic DNL: 127->128 %+.5f LSB; worst %+.5f LSB at step %d->%d" %
              (dnl[127], dnl[k], k, k + 1))


if __name__ == "__main__":
    main()
