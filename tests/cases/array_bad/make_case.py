#!/usr/bin/env python3
"""Broken array bench outputs."""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
IDEAL = os.path.join(HERE, "..", "array_ideal")


def lines(name):
    with open(os.path.join(IDEAL, name)) as f:
        return f.read().splitlines(True)


def put(name, ls):
    with open(os.path.join(HERE, name), "w") as f:
        f.writelines(ls)


# Each file is one from array_ideal with one fault, and each must make benches/array_meas.py fail.
# Run array_ideal/make_case.py first.
def main():
    code = lines("array_code.txt")
    hdr, rows = code[0], code[1:]

    def edit(k, col, text):
        r = rows[k].split()
        r[col] = text
        return " " + "  ".join(r) + " \n"

    # a current as text, as nan; code 255 missing; v(vin_src) missing; codes 100 and 101 swapped
    put("code_text.txt", [hdr] + rows[:50] + [edit(50, 1, "abc")] + rows[51:])
    put("code_nan.txt", [hdr] + rows[:50] + [edit(50, 1, "nan")] + rows[51:])
    put("code_short.txt", [hdr] + rows[:255])
    put("code_header.txt", [hdr.replace("v(vin_src)", "")] +
        [" " + "  ".join(r.split()[:3]) + " \n" for r in rows])
    put("code_order.txt", [hdr] + rows[:100] + [rows[101], rows[100]] + rows[102:])

    # every current negated, so full scale lies below code 0 and there is no LSB
    flipped = []
    for r in rows:
        f = r.split()
        f[1] = "%.10e" % (-float(f[1]))
        flipped.append(" " + "  ".join(f) + " \n")
    put("code_flipped.txt", [hdr] + flipped)

    # code-255 sweep cut at VOUT 0.95 V, so VIN - 0.2 V = 1.0 V lies outside it
    iv = lines("array_iv_c255.txt")
    put("iv255_narrow.txt", [iv[0]] + [r for r in iv[1:] if float(r.split()[0]) <= 0.95 + 1e-9])


if __name__ == "__main__":
    main()
