"""Controller logic bench"""
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "model", "logic_bench.py")
RTL = os.path.join(ROOT, "rtl", "elbow_rail_ctrl.sv")


def figures(args, tmp_path):
    r = subprocess.run([sys.executable, BENCH, "--out", str(tmp_path / "out")] + args, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-2000:]
    got = {k: int(v) for k, v in re.findall(r"^(\w+) = (\d+)$", r.stdout, re.M)}
    assert "failures" in got, r.stdout
    return got


def planted(tmp_path, old, new, what):
    src = open(RTL).read()
    assert old in src, f"the planted bug no longer applies: {old!r}"
    p = tmp_path / "elbow_rail_ctrl.sv"
    p.write_text(f"// deliberate test bug: {what}\n" + src.replace(old, new, 1))
    return str(p)


def test_product_passes_the_short_runs(tmp_path):
    got = figures(["--only", "overload|injection|enable_reset|step_tt_1.2_ph(0|50)$"], tmp_path)
    assert got["failures"] == 0 and got["droops_checked"] >= 2 and got["levels_judged"] >= 4


def test_wrap_is_caught(tmp_path):
    rtl = planted(tmp_path, "    else if (x > 255) sat = 8'd255;\n", "", "the code wraps above 255")
    got = figures(["--rtl", rtl, "--only", "overload"], tmp_path)
    assert got["wraps"] > 0 or got["saturation_lost"] > 0


def test_enable_ignored_is_caught(tmp_path):
    rtl = planted(tmp_path, "    if (!en_act) n_s = S_OFF;", "", "EN low no longer clears the code")
    got = figures(["--rtl", rtl, "--only", "enable_reset"], tmp_path)
    assert got["off_code"] > 0


def test_missing_rtl_fails(tmp_path):
    r = subprocess.run([sys.executable, BENCH, "--out", str(tmp_path), "--rtl", str(tmp_path / "missing.sv")],
                       capture_output=True, text=True)
    assert r.returncode != 0
