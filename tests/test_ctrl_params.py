"""Controller keeps only the rules in use"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "elbow_rail_ctrl.sv"
CG = ROOT / "rtl" / "elbow_rail_cg.sv"


def constants(text):
    """Names declared by localparam, including lists such as TRACK = 0, CLIMB_UP = 1."""
    names = []
    for decl in re.findall(r"localparam\b([^;]*);", text):
        names += re.findall(r"(\w+)\s*=", decl)
    return names


def unused(text):
    return [c for c in constants(text) if len(re.findall(rf"\b{c}\b", text)) < 2]


def test_no_option_parameters_and_every_constant_used():
    text = RTL.read_text()
    assert not re.search(r"\bparameter\b", text), "a module parameter is an option"
    assert constants(text), "no constants found: the parser no longer reads the RTL"
    assert unused(text) == []


def test_unused_constant_is_caught():
    # a deliberate test bug: a constant that nothing reads
    bad = RTL.read_text().replace("  // capture", "  localparam int OFF_OPT = 0;\n\n  // reset release", 1)
    assert unused(bad) == ["OFF_OPT"]


@pytest.mark.skipif(shutil.which("verilator") is None, reason="no verilator")
def test_lint_clean():
    r = subprocess.run(["verilator", "--lint-only", "-Wall", str(RTL), str(CG)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


@pytest.mark.skipif(shutil.which("verilator") is None, reason="no verilator")
def test_lint_catches_bad_width(tmp_path):
    # a deliberate test bug: a 3-bit constant given 4'd9 makes Verilator fail, so the check can fail
    src = RTL.read_text()
    bad = src.replace("  // capture", "  localparam logic [2:0] BADW = 4'd9;\n  logic [2:0] badw_use;\n"
                      "  assign badw_use = BADW;\n\n  // capture", 1)
    assert bad != src
    tmp = tmp_path / "elbow_rail_ctrl.sv"
    tmp.write_text(bad)
    r = subprocess.run(["verilator", "--lint-only", "-Wall", str(tmp), str(CG)], capture_output=True, text=True)
    assert r.returncode != 0
