"""The Icarus reset test (tests/logic/ctrl_reset.sh) passes on the RTL, and catches a state
register (the code among it) left without reset (a deliberate test bug applied to a copy of the RTL)."""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB = os.path.join(ROOT, "tests", "logic", "ctrl_reset_tb.sv")
RTL = os.path.join(ROOT, "rtl", "elbow_rail_ctrl.sv")
CG = os.path.join(ROOT, "rtl", "elbow_rail_cg.sv")


def unknowns(text):
    m = re.search(r"^unknown_outputs = (\d+)$", text, re.M)
    assert m, f"no figure printed:\n{text}"
    return int(m.group(1))


def test_reset_script_reports_zero():
    r = subprocess.run(["bash", os.path.join(ROOT, "tests", "logic", "ctrl_reset.sh")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert unknowns(r.stdout) == 0


def test_reset_test_catches_missing_reset(tmp_path):
    src = open(RTL).read()
    bad = src.replace("      moving_q <= S_OFF;", "      moving_q <= moving_q;  // deliberate test bug: no reset", 1)
    assert bad != src
    p = tmp_path / "bad_ctrl.sv"
    p.write_text("// deliberate test bug: the code register is not reset\n" + bad)
    vvp = tmp_path / "bad.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), TB, str(p), CG], check=True)
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    assert unknowns(r.stdout) > 0
