#!/usr/bin/env python3
"""Writes the code sweep of a mismatch sample of the array bench (no VOUT sweeps: the deck skips them
in a sample, Design review R-12), for a synthetic array with known figures (ngspice wrdata format).

The array: I(k) = 5 nA + k * 10 uA, less 2 uA once bit 7 is on (k >= 128): the MSB a fifth of a unit
short. VIN = 1.2 V, VDD pin = VIN - I * 1 ohm.
Known answers (checked in tests/test_array_meas.py): LSB = (2550 - 2) uA / 255 = 9.99216 uA,
DNL(127->128) = 8 uA / LSB - 1 = -0.19937 (the worst, at code 128), full scale 2.548005 mA,
leakage 0.005 uA.
Run from anywhere: python3 tests/cases/array_sample/make_case.py
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VIN = 1.2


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
