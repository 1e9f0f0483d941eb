#!/usr/bin/env python3
"""Synthetic code sweep of a mismatch sample."""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VIN = 1.2


# A sample has no VOUT sweeps. I(k) = 5 nA + k x 10 uA, less 2 uA once bit 7 is on. Known
# answers (tests/test_array_meas.py): LSB (2550 - 2) uA / 255 = 9.99216 uA, DNL(127->128)
# 8 uA / LSB - 1 = -0.19937 (the worst), full scale 2.548005 mA, leakage 0.005 uA.
def i_code(k):
    return 5e-9 + k * 10e-6 - (2e-6 if k >= 128 else 0.0)


def main():
    with open(os.path.join(HERE, "array_code.txt"), "w") as f:
        f.write(" v-sweep           i(vout)           v(vdd)            v(vin_src)       \n")
        for k in range(256):
            i = i_code(k)
            f.write(" " + "  ".join("%.10e" % x for x in (k, i, VIN - i, VIN)) + " \n")


if __name__ == "__main__":
    main()
