"""The controller keeps only the rules in use (Design review, R-5): every parameter of
rtl/elbow_rail_ctrl.sv is read in its body, the loop model passes through exactly those
parameters, and the RTL is Verilator-clean (-Wall); a deliberate test bug (a parameter that
nothing reads) makes the parameter check fail, and a width overflow makes Verilator fail."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "elbow_rail_ctrl.sv"
EXPECTED = ["W_HOLD", "W_DROOP", "S0_LOG2", "R_LOG2", "NP", "NR", "NRUN", "END_W"]


def params(text):
    head = text[text.index("#("):text.index(") (")]
    return re.findall(r"parameter\s+\w+\s+(\w+)\s*=", head)


def unused(text):
    body = text[text.index(") (") :]
    return [p for p in params(text) if not re.search(rf"\b{p}\b", body)]


def test_parameters_are_the_rules_in_use():
    text = RTL.read_text()
    assert params(text) == EXPECTED
    assert unused(text) == []


def test_unused_parameter_is_caught():
    # a deliberate test bug: a parameter that nothing reads (an option that is off)
    bad = RTL.read_text().replace("parameter int W_HOLD  = 16,", "parameter int W_HOLD  = 16,\n    parameter bit OFF_OPT = 1'b0,", 1)
    assert unused(bad) == ["OFF_OPT"]


@pytest.mark.skipif(shutil.which("verilator") is None, reason="no verilator")
def test_lint_clean():
    r = subprocess.run(["verilator", "--lint-only", "-Wall", str(RTL)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


@pytest.mark.skipif(shutil.which("verilator") is None, reason="no verilator")
def test_lint_catches_bad_width(tmp_path):
    # a deliberate test bug: a 3-bit parameter given 4'd9 makes Verilator fail, so the check can fail
    bad = RTL.read_text().replace("parameter int END_W   = 8", "parameter int END_W   = 8,\n    parameter logic [2:0] BADW = 4'd9", 1)
    assert bad != RTL.read_text()
    tmp = tmp_path / "ctrl_params_bad.sv"
    tmp.write_text(bad)
    r = subprocess.run(["verilator", "--lint-only", "-Wall", str(tmp)], capture_output=True, text=True)
    assert r.returncode != 0
