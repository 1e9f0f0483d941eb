#!/usr/bin/env python3
"""Controller logic bench"""
import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run  # noqa: E402

CHECKS = os.path.join(run.ROOT, "model", "elbow_rail_checks.sv")
FIGURES = ["off_code", "wraps", "saturation_lost", "droops_unanswered", "level_mean", "level_ripple",
           "level_search"]
# a long load profile: levels of 8 us after start-up into 50 uA, taking every ordered pair of the
# specification's loads once (a release drains only through the load: 1 mA to 50 uA takes about 5 us)
PROFILE_LOADS = [100, 50, 250, 50, 500, 50, 750, 50, 1000, 100, 250, 100, 500, 100, 750, 100, 1000, 250,
                 500, 250, 750, 250, 1000, 500, 750, 500, 1000, 750, 1000, 50]


VCD_START_NS, VCD_END_NS = 10000.0, 20000.0


def scenarios():
    """(name, case, plusargs) of every run."""
    tt = "tt_1.2"
    # steady state at each load, judged over the last 10 us of 20
    for load in run.LOADS_UA:
        for case in ("slow_cold_1.1", tt, "fast_hot_1.3"):
            yield f"steady_{case}_{load}ua", case, dict(i0_ua=load - run.R_LOAD_UA, t_end_ns=20000.0,
                                                         t_judge_ns=10000.0, t_first_ns=20000.0)
    # the step at ten phases: every droop answered
    for ph in run.PHASES:
        yield f"step_{tt}_ph{ph:g}", tt, dict(i0_ua=0.0, t_end_ns=16000.0,
                                             **run.steps_args([(12000.0 + ph, 500)]))
    # EN low for 2 us under 1 mA, then RST_N pulsed
    yield "enable_reset", "slow_cold_1.1", dict(i0_ua=950.0, t_en_off_ns=10000.0, t_en_on_ns=12000.0,
                                                t_rst_off_ns=20000.0, t_rst_on_ns=20500.0, t_end_ns=30000.0)
    # overload and injection: the code saturates and holds at 255 and at 0
    yield "overload", "slow_cold_1.1", dict(i0_ua=2500.0, t_full_ns=16000.0, t_end_ns=20000.0)
    yield "injection", "fast_hot_1.3", dict(i0_ua=450.0, t_end_ns=16000.0, t_zero_ns=11000.0,
                                            **run.steps_args([(8000.0, -400)]))
    # the long load profile at both ends of VIN
    steps = [(8000.0 * (k + 1), load) for k, load in enumerate(PROFILE_LOADS)]
    for case in ("slow_cold_1.3", "fast_hot_1.1"):
        yield f"profile_{case}", case, dict(i0_ua=0.0, t_end_ns=steps[-1][0] + 8000.0, t_first_ns=8000.0,
                                            **run.steps_args(steps))


CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")


def compile_bench(out, rtl, defines, netlist=None):
    """The loop model with the checks around the RTL, or around a gate-level netlist of it (the
    kit's cell models without their timing, and no mode to read)."""
    vvp = os.path.join(out, "logic.vvp")
    design = [rtl, run.CLOCK_GATE] if netlist is None else [netlist, os.path.join(CELLS, "sg13g2_stdcell.v"),
                                            os.path.join(CELLS, "sg13g2_udp.v")]
    if netlist is not None:
        defines = list(defines) + ["MODE_PATH=0"]
    cmd = (["iverilog", "-g2012", "-gno-specify", "-o", vvp, "-s", "elbow_rail_loop", "-s", "elbow_rail_checks"]
           + [f"-D{d}" for d in defines] + [run.MODEL, CHECKS] + design)
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(vvp):
        sys.exit(f"logic bench: compile failed: {' '.join(cmd)}\n{r.stdout}{r.stderr}")
    return vvp


def run_one(vvp, out, name, case, args):
    plus = dict(run.corner_args(case), **args)
    cmd = ["vvp", "-n", vvp] + [f"+{k}={v}" for k, v in plus.items()] + [f"+trace={os.path.join(out, name)}.txt"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(out, name + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"{name}: vvp failed ({r.returncode})")
    got = dict(re.findall(r"^(\w+) = (\d+)$", r.stdout, re.M))
    missing = [k for k in FIGURES + ["levels", "droops"] if k not in got]
    if missing:
        raise RuntimeError(f"{name}: no figure {missing}")
    return {k: int(v) for k, v in got.items()}


def main(argv=None):
    ap = argparse.ArgumentParser(description="Self-checking runs of the controller in the loop model.")
    ap.add_argument("--rtl", default=run.RTL)
    ap.add_argument("-D", dest="defines", action="append", default=[])
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or os.path.join(run.ROOT, "build", "logic_bench"))
    ap.add_argument("--only", metavar="REGEX", help="only the runs whose name matches")
    ap.add_argument("--netlist", help="a gate-level netlist of the controller in place of the RTL")
    ap.add_argument("--vcd", help="write only the controller's activity in steady regulation at 50 uA, tt, "
                    "from 10 to 20 us, into this file")
    a = ap.parse_args(argv)
    os.makedirs(a.out, exist_ok=True)
    vvp = compile_bench(a.out, a.rtl, a.defines, a.netlist)
    if a.vcd:
        run_one(vvp, a.out, "vcd_tt_50ua", "tt_1.2", dict(i0_ua=0.0, t_end_ns=VCD_END_NS, t_judge_ns=10000.0,
                                                          t_first_ns=VCD_END_NS, vcd=a.vcd, t_vcd_ns=VCD_START_NS))
        print(f"vcd_window_us = {(VCD_END_NS - VCD_START_NS) / 1e3:g}")
        return 0
    total = {k: 0 for k in FIGURES}
    levels = droops = 0
    for name, case, args in scenarios():
        if a.only and not re.search(a.only, name):
            continue
        try:
            got = run_one(vvp, a.out, name, case, args)
        except RuntimeError as e:
            sys.exit(f"logic bench: {e}")
        bad = {k: got[k] for k in FIGURES if got[k]}
        print(f"# {name}: {got['levels']} levels, {got['droops']} droops" + (f", failed {bad}" if bad else ""),
              file=sys.stderr, flush=True)
        for k in FIGURES:
            total[k] += got[k]
        levels += got["levels"]
        droops += got["droops"]
    for k in FIGURES:
        print(f"{k} = {total[k]}")
    print(f"levels_judged = {levels}")
    print(f"droops_checked = {droops}")
    print(f"failures = {sum(total.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
