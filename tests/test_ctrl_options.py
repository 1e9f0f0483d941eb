"""Round 4's optional release rules (BISECT, N_LO, BOOT_Q, DN_BACK, BS_SAR) stay off by default
and stay lint-clean when on (Verilator -Wall, the same check as the default RTL)."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

RTL = Path(__file__).resolve().parents[1] / "rtl" / "elbow_rail_ctrl.sv"
OPTS = {"BISECT": "1'b0", "N_LO": "0", "BOOT_Q": "1'b0", "DN_BACK": "1'b0", "BS_SAR": "0", "ND_CAP": "2"}


def test_defaults_are_round3():
    text = RTL.read_text()
    for name, value in OPTS.items():
        m = re.search(rf"parameter\s+\w+\s+{name}\s*=\s*([^,\s/]+)", text)
        assert m, name
        assert m.group(1) == value, (name, m.group(1))


@pytest.mark.skipif(shutil.which("verilator") is None, reason="no verilator")
@pytest.mark.parametrize("params", [
    ["-GBISECT=1", "-GBS_SAR=0", "-GN_LO=2", "-GLO_LOG2=4", "-GBOOT_Q=1"],
    ["-GBISECT=1", "-GBS_SAR=2", "-GDN_BACK=1", "-GND_CAP=0", "-GN_DN=2"],
])
def test_options_lint_clean(params):
    r = subprocess.run(["verilator", "--lint-only", "-Wall", *params, str(RTL)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


@pytest.mark.skipif(shutil.which("verilator") is None, reason="no verilator")
def test_lint_catches_bad_width(tmp_path):
    # a deliberate test bug: a 3-bit log2 overflowing makes Verilator fail, so the check can fail
    bad = RTL.read_text().replace("parameter int LO_LOG2   = 6,", "parameter int LO_LOG2   = 6,\n    parameter logic [2:0] BADW = 4'd9,")
    assert bad != RTL.read_text()
    tmp = tmp_path / "ctrl_options_bad.sv"
    tmp.write_text(bad)
    r = subprocess.run(["verilator", "--lint-only", "-Wall", str(tmp)], capture_output=True, text=True)
    assert r.returncode != 0
