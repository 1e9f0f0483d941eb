"""Datasheet curves"""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(os.path.dirname(HERE), "doc", "make_plots.py")


def run(*args):
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True)


def test_ripple_plot_from_a_limit_record(tmp_path):
    p = tmp_path / "limit.csv"
    p.write_text("case,load,kind,ripple_mv\ntt_1.2,50,nominal,4.5\ntt_1.2,500,nominal,2.0\ntt_1.2,500,pair,9.0\n")
    r = run("ripple", str(tmp_path / "r.png"), "t", str(p))
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "r.png").stat().st_size > 1000


def test_missing_or_empty_input_fails(tmp_path):
    assert run("dnl", str(tmp_path / "d.png"), "t", str(tmp_path / "no_run")).returncode != 0
    p = tmp_path / "limit.csv"
    p.write_text("case,load,kind,ripple_mv\ntt_1.2,500,pair,9.0\n")
    assert run("ripple", str(tmp_path / "r.png"), "t", str(p)).returncode != 0
    assert run("nonsense", "a", "b", "c").returncode != 0
