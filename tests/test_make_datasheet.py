"""Tests of the datasheet generator."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(os.path.dirname(HERE), "doc", "make_datasheet.py")


def run(*args):
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True)


def test_rows_with_limits_and_sources():
    r = run(os.path.join(HERE, "cases", "datasheet_run"), "a test run")
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert "| ripple | startup.ripple_mv | <= 10 | mV | slow_cold | 12.5 | schematic |" in lines
    assert "| function_tt | startup.vout_err_mv | <= 20 | mV | tt | 0.8139 | schematic |" in lines
    assert "Figures of a test run." in r.stdout
    # rows of the configuration that the run did not give stand listed, not dropped
    assert "Rows with no figure in this run:" in r.stdout and "full_scale" in r.stdout


def test_missing_run_fails():
    r = run(os.path.join(HERE, "cases", "no_such_run"), "x")
    assert r.returncode != 0 and r.stdout == ""
