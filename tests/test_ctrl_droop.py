"""The Icarus self-checking bench (tests/logic/ctrl_droop.sh): DROOP never lowers the code and
raises it at once in TRACK and SAR (inside the bracket) and every W_DROOP periods in HOLD. It
passes on the RTL with every mode visited, catches a SAR that moves to the middle of its bracket
on DROOP (a deliberate test bug applied to a copy of the RTL: the middle can lie below the code),
and fails when the RTL is missing."""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tests", "logic", "ctrl_droop.sh")
RTL = os.path.join(ROOT, "rtl", "elbow_rail_ctrl.sv")


def figures(text):
    f = dict((k, int(v)) for k, v in re.findall(r"^(\w+) = (\d+)$", text, re.M))
    assert "droop_misses" in f, f"no figure printed:\n{text}"
    return f


def test_droop_raises_in_every_mode():
    r = subprocess.run(["bash", SCRIPT], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    f = figures(r.stdout)
    assert f["droop_misses"] == 0
    for mode in ("track", "sar", "hold"):
        assert f[f"checked_{mode}"] >= 3, f"mode {mode} hardly visited: {f}"


def test_bench_catches_sar_droop_to_middle(tmp_path):
    src = open(RTL).read()
    bad = src.replace("n.code = c_ge_hi ? s.code : c_jhi;", "n.code = m_lh;", 1)
    assert bad != src
    p = tmp_path / "bad_ctrl.sv"
    p.write_text("// deliberate test bug: DROOP in SAR moves the code to the middle of the bracket\n" + bad)
    r = subprocess.run(["bash", SCRIPT, str(p)], capture_output=True, text=True)
    assert r.returncode != 0
    assert figures(r.stdout)["droop_misses"] > 0


def test_missing_rtl_fails(tmp_path):
    r = subprocess.run(["bash", SCRIPT, str(tmp_path / "no_such.sv")], capture_output=True, text=True)
    assert r.returncode != 0
