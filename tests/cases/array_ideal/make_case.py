#!/usr/bin/env python3
"""Synthetic array bench outputs with known figures."""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VIN = 1.2
G = 50e-6


# I(k) = 10 nA + k x 8 uA, plus 2.4 uA once bit 7 is on; VDD pin = VIN - I x 1 ohm; VOUT sweeps lose
# 50 uS. Known answers (tests/test_array_meas.py): LSB 8 uA + 2.4 uA / 255, DNL(127->128) +0.29847,
# every other step -0.0011751, worst |INL| 0.14924 at code 127, full scale 2.04241 mA, leakage
# 0.01 uA, gout 50 uS, unit current at VOUT 1.0 V (I(255) - 5 uA) / 255 = 7.98984 uA.
def i_code(k):
    return 10e-9 + k * 8e-6 + (2.4e-6 if k >= 128 else 0.0)


def write(path, rows):
    with open(path, "w") as f:
        f.write(" v-sweep           i(vout)           v(vdd)            v(vin_src)       \n")
        for r in rows:
            f.write(" " + "  ".join("%.10e" % x for x in r) + " \n")


def main():
    write(os.path.join(HERE, "array_code.txt"),
          [(k, i_code(k), VIN - i_code(k), VIN) for k in range(256)])
    for c in (1, 16, 128, 255):
        rows = []
        for n in range(51):                      # VOUT 0.60 .. 1.10 V in 10 mV steps
            v = 0.6 + 0.01 * n
            i = i_code(c) - G * (v - 0.9)
            rows.append((v, i, VIN - i, VIN))
        write(os.path.join(HERE, "array_iv_c%d.txt" % c), rows)


if __name__ == "__main__":
    main()
