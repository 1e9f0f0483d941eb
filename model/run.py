#!/usr/bin/env python3
"""Run the elbow-rail loop model (model/elbow_rail_loop.sv around rtl/elbow_rail_ctrl.sv) in Icarus.

    python3 model/run.py [limit] [step] [startup] [loadreg] [second] [bench] [--cross] [--phases N]
                         [--jobs N] [--out build/model] [-P NAME=VALUE]...

Records (each writes build/model/<record>.csv and prints `name = value` figures, marked model):
  loadreg  benches/loadreg.sp's profile (50u, 250u, 1m, 500u, 100u, 50u) at three clock phases
  bench    the transistor startup and step benches as run (for the model-schematic comparison)
  limit    limit cycle at loads 50 uA..1 mA, three LSBs, comparator offsets 0 and +-3 sigma (15 mV)
  step     50 -> 500 uA step (10 ns edge) at ten phases within the clock period, then the release
  startup  reset, enable at 1 us, 0.5 mA and 1 mA, each LSB (the review case is LSB 7.92 uA)
  second   a second step inside a search (Design review, R-9): 50 -> 500 uA then 1 mA, and
           1 mA -> 500 uA then 50 uA, the second 200, 300 and 500 ns after the first
No record named: all six. -P overrides a controller parameter (any of rtl/elbow_rail_ctrl.sv's,
e.g. NP, END_W, W_DROOP) for exploration; the figures of record use the RTL defaults.
Searches are counted as in benches/ipmeas.py: periods whose code, sampled at each rising CLK
edge, moves by more than 3 (the track's largest move).
--cross adds the ff / -40 C / 1.3 V crossing to every record.
Exit status non-zero when a compile, a run or a measurement fails.
"""
import argparse
import concurrent.futures as cf
import csv
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as ms  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "elbow_rail_loop.sv"), os.path.join(ROOT, "rtl", "elbow_rail_ctrl.sv")]

# Corner parameters from the block benches (schematic):
# - array bench (benches/array.sp, code 128, VOUT 0.6..1.1 V): least-squares fit of
#   I_unit = K (Vov v - v^2/2), v = VIN - VOUT, made at each (corner, VIN): the round-2 fits at the
#   corner's own VIN (array_iv.csv), and round 3's runs of the same deck with `.param vdd=1.1` or 1.3
#   at its end (residual <= 0.09 uA a unit in every fit). Moving only Vov one for one with VIN
#   (the unit's VSG is VIN) is 5 to 12 % off the bench at the other VIN, so each VIN has its fit.
#   Leakage 0.06 uA for all 255 units at fast_hot (0.25 nA a unit), 0 at slow_cold;
# - sa_comp bench: decision t_dec after CLK, CLKD (t_cap) and CLKU (t_upd) after CLK, at the
#   corner's own VIN (used at both VIN); t_drv is d_cosim's 0.3 ns, the 2.5 kohm output into the
#   driver's input, and the drivers' <= 0.65 ns.
TIMING = {
    "slow_cold": dict(leak_na=0.01, t_dec=2.3, t_cap=5.2, t_upd=13.5, t_drv=1.5),
    "tt": dict(leak_na=0.05, t_dec=1.8, t_cap=3.9, t_upd=10.3, t_drv=1.5),
    "fast_hot": dict(leak_na=0.25, t_dec=1.3, t_cap=3.0, t_upd=7.9, t_drv=1.5),
    "ff_cold": dict(leak_na=0.05, t_dec=1.3, t_cap=3.0, t_upd=7.9, t_drv=1.5),  # the crossing, --cross
}
# (corner, VIN): (K uA/V^2, Vov V)
FITS = {
    ("slow_cold", 1.1): (88.1, 0.552), ("slow_cold", 1.3): (83.5, 0.720),
    ("tt", 1.1): (64.7, 0.637), ("tt", 1.2): (61.5, 0.732), ("tt", 1.3): (60.0, 0.818),
    ("fast_hot", 1.1): (49.8, 0.734), ("fast_hot", 1.3): (45.8, 0.922),
    ("ff_cold", 1.1): (78.0, 0.668), ("ff_cold", 1.3): (70.6, 0.854),
}


def make_case(corner, vin):
    k, vov = FITS[(corner, vin)]
    c = dict(corner=corner, vin=vin, k_ua_v2=k, vov=vov, **TIMING[corner])
    v = vin - 0.9  # VDS at VOUT 0.9 V
    c["lsb_ua"] = k * ((vov - v / 2) * v if v < vov else vov * vov / 2)
    return c


# The sign-off cases: each corner at VIN 1.1 and 1.3 V (the regulation rows), and tt at 1.2 V.
CASES = {f"{c}_{v:g}": make_case(c, v) for c, v in
         [("slow_cold", 1.1), ("slow_cold", 1.3), ("tt", 1.1), ("tt", 1.2), ("tt", 1.3),
          ("fast_hot", 1.1), ("fast_hot", 1.3)]}
CROSS = {f"ff_cold_{v:g}": make_case("ff_cold", v) for v in (1.1, 1.3)}
# the corner's own supply (the startup, step and ripple rows' `at`)
NATIVE = ["slow_cold_1.1", "tt_1.2", "fast_hot_1.3"]
LOADS_UA = [50, 100, 250, 500, 750, 1000]  # total load; 18 kohm gives 50 uA at 0.9 V
SIGMA_MV = 5.0
OFFSETS = [(0.0, 0.0), (-3 * SIGMA_MV, 3 * SIGMA_MV), (3 * SIGMA_MV, -3 * SIGMA_MV),
           (-3 * SIGMA_MV, -3 * SIGMA_MV), (3 * SIGMA_MV, 3 * SIGMA_MV)]
V_DROOP = 0.87
TAGS = list(CASES)  # main() adds the crossing with --cross
R_LOAD_UA = 50.0  # the 18 kohm part of every load at 0.9 V


def compile_model(out, params):
    tag = "_".join(f"{k}{v}" for k, v in sorted(params.items())) or "default"
    vvp = os.path.join(out, f"loop_{tag}.vvp")
    cmd = ["iverilog", "-g2012", "-o", vvp] + [f"-Pelbow_rail_loop.{k}={v}" for k, v in params.items()] + SOURCES
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(vvp):
        sys.exit(f"compile failed: {' '.join(cmd)}\n{r.stdout}{r.stderr}")
    return vvp


def run_case(vvp, trace, **args):
    cmd = ["vvp", "-n", vvp] + [f"+{k}={v}" for k, v in args.items()] + [f"+trace={trace}"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"run failed ({r.returncode}): {' '.join(cmd)}\n{r.stdout}{r.stderr}")
    return ms.read_trace(trace)


def lsb_of(tag):
    return round({**CASES, **CROSS}[tag]["lsb_ua"], 2)


def corner_args(tag):
    c = {**CASES, **CROSS}[tag]
    return {k: v for k, v in c.items() if k not in ("corner", "lsb_ua")}


# ---------------- records ----------------
def limit_cases():
    for tag in TAGS:
        for load in LOADS_UA:
            for off_reg, off_droop in OFFSETS:
                name = f"limit_{tag}_load{load}_off{off_reg:+g}{off_droop:+g}"
                yield name, dict(case=tag, lsb=lsb_of(tag), load=load, off_reg=off_reg, off_droop=off_droop), dict(
                    corner_args(tag), i0_ua=load - R_LOAD_UA, off_reg_mv=off_reg, off_droop_mv=off_droop,
                    t_end_ns=20000)


def limit_measure(meta, tr):
    t, v, code, mode, lo, hi = tr
    t0, t1 = 10000.0, 20000.0  # steady state: 9 us after enable
    vmin = ms.vmin(t, v, t0, t1)
    return dict(meta, ripple_mv=1e3 * ms.ripple_pp(t, v, t0, t1), mean_mv=1e3 * ms.mean(t, v, t0, t1),
                vmin_mv=1e3 * vmin, droop_margin_mv=1e3 * (vmin - (V_DROOP + meta["off_droop"] * 1e-3)),
                code_min=int(code[ms.window(t, t0, t1)].min()), code_max=int(code[ms.window(t, t0, t1)].max()),
                searches=ms.search_entries(t, mode, t0, t1),
                searches_code=ms.searches_in(t, code, np.arange(t0, t1, 100.0)))


T_STEP = 12000.0
T_REL = 6000.0  # release this long after the step


def step_cases():
    for tag in TAGS:
        for k in range(10):
            t1 = T_STEP + 10.0 * k  # the clock's rising edges are at multiples of 100 ns
            yield f"step_{tag}_ph{k}", dict(case=tag, lsb=lsb_of(tag), phase_ns=10.0 * k, t_step=t1), dict(
                corner_args(tag), i0_ua=0.0, t1_ns=t1, i1_ua=450.0, t2_ns=t1 + T_REL, i2_ua=0.0,
                t_end_ns=t1 + 2 * T_REL)


def step_measure(meta, tr):
    t, v, code, mode, lo, hi = tr
    t1 = meta["t_step"]
    t2 = t1 + T_REL
    fin1 = ms.mean(t, v, t2 - 2000, t2)
    fin2 = ms.mean(t, v, t2 + T_REL - 2000, t2 + T_REL)
    return dict(meta, undershoot_mv=1e3 * ms.undershoot(t, v, t1), vmin_mv=1e3 * ms.vmin(t, v, t1, t2),
                recovery_us=ms.settle_time(t, v, t1, fin1, 0.020, t2) / 1e3, final_mv=1e3 * fin1,
                rel_overshoot_mv=1e3 * ms.overshoot(t, v, t2), rel_vmax_mv=1e3 * ms.vmax(t, v, t2, t2 + T_REL),
                rel_recovery_us=ms.settle_time(t, v, t2, fin2, 0.020, t2 + T_REL) / 1e3, rel_final_mv=1e3 * fin2,
                searches_step=ms.search_entries(t, mode, t1, t2), searches_rel=ms.search_entries(t, mode, t2, t2 + T_REL))


# A second step inside a search (Design review, R-9), both directions, at every case: up,
# 50 -> 500 uA, then 1 mA DT2 later (inside the droop search); down, 1 mA -> 500 uA, then 50 uA
# DT2 later (inside the release search). Loads are totals (the 18 kohm's 50 uA included).
DT2_NS = [200.0, 300.0, 500.0]
T2_END = 8000.0  # after the second step


def second_cases():
    for tag in TAGS:
        for kind, (i0, i1, i2) in (("up", (50, 500, 1000)), ("down", (1000, 500, 50))):
            for dt in DT2_NS:
                t1 = T_STEP
                yield f"second_{tag}_{kind}_dt{dt:g}", dict(case=tag, lsb=lsb_of(tag), kind=kind, dt_ns=dt,
                                                           t_step=t1, t_second=t1 + dt), dict(
                    corner_args(tag), phase_ns=0.0, i0_ua=i0 - R_LOAD_UA, t1_ns=t1, i1_ua=i1 - R_LOAD_UA,
                    t2_ns=t1 + dt, i2_ua=i2 - R_LOAD_UA, t_end_ns=t1 + dt + T2_END)


def second_measure(meta, tr):
    t, v, code, mode, lo, hi = tr
    t2 = meta["t_second"]
    fin = ms.mean(t, v, t[-1] - 2000, t[-1])
    return dict(meta, vmin_mv=1e3 * ms.vmin(t, v, meta["t_step"], t[-1]),
                vmax_mv=1e3 * ms.vmax(t, v, meta["t_step"], t[-1]),
                recovery_us=ms.settle_time(t, v, t2, fin, 0.020, t[-1]) / 1e3, final_mv=1e3 * fin,
                final_err_mv=1e3 * (fin - 0.9), ripple_end_mv=1e3 * ms.ripple_pp(t, v, t[-1] - 2000, t[-1]),
                searches_end=ms.searches_in(t, code, np.arange(t[-1] - 2000, t[-1] - 50, 100.0)))


T_EN = 1000.0


def startup_cases():
    for tag in TAGS:
        for load in (500, 1000):
            yield f"startup_{tag}_load{load}", dict(case=tag, lsb=lsb_of(tag), load=load), dict(
                corner_args(tag), i0_ua=load - R_LOAD_UA, t_rst_ns=200, t_en_ns=T_EN, t_end_ns=12000)


def startup_measure(meta, tr):
    t, v, code, mode, lo, hi = tr
    su = ms.settle_time(t, v, T_EN, 0.9, 0.020, t[-1])
    return dict(meta, startup_us=su / 1e3, overshoot_mv=1e3 * (ms.vmax(t, v, T_EN, t[-1]) - 0.9),
                final_mv=1e3 * ms.mean(t, v, t[-1] - 2000, t[-1]), vout_t0_mv=1e3 * v[0],
                searches=ms.search_entries(t, mode, T_EN, t[-1]))


# loadreg as benches/loadreg.sp: reset 0.2 us, enable 0.5 us, sink (beyond the 18 kohm's 50 uA)
# 0 until 5.5 us, then 200, 950, 450, 50, 0 uA, 2.5 us each, 10 ns edges; each level's mean over
# its last half. Clock phases: the bench's first edge at 10 ns, and 40 and 70 ns.
LOADREG_STEPS = [(5500.0, 200.0), (8000.0, 950.0), (10500.0, 450.0), (13000.0, 50.0), (15500.0, 0.0)]
LOADREG_LEVELS = [(3000.0, 5500.0, 50), (5500.0, 8000.0, 250), (8000.0, 10500.0, 1000),
                  (10500.0, 13000.0, 500), (13000.0, 15500.0, 100), (15500.0, 18000.0, 50)]


LOADREG_PHASES = [10.0, 40.0, 70.0]  # --phases N: N phases 0, 100/N, ... ns


def loadreg_cases():
    for tag in TAGS:
        for ph in LOADREG_PHASES:
            args = dict(corner_args(tag), phase_ns=ph, i0_ua=0.0, t_rst_ns=200, t_en_ns=500, t_end_ns=18000)
            for k, (ts, i) in enumerate(LOADREG_STEPS, start=1):
                args[f"t{k}_ns"], args[f"i{k}_ua"] = ts, i
            yield f"loadreg_{tag}_ph{ph:g}", dict(case=tag, lsb=lsb_of(tag), phase_ns=ph), args


def loadreg_measure(meta, tr):
    t, v, code, mode, lo, hi = tr
    out = dict(meta)
    worst = 0.0
    for k, (a, b, load) in enumerate(LOADREG_LEVELS, start=1):
        m = ms.mean(t, v, 0.5 * (a + b), b)
        out[f"level{k}_err_mv"] = 1e3 * (m - 0.9)
        out[f"level{k}_ripple_mv"] = 1e3 * ms.ripple_pp(t, v, 0.5 * (a + b), b)
        out[f"level{k}_vmax_mv"] = 1e3 * ms.vmax(t, v, a, b)
        e0 = 0.5 * (a + b) + (meta["phase_ns"] - 0.5 * (a + b)) % 100.0  # first rising CLK edge
        edges = np.arange(e0, min(b, t[-1]) - 1.0, 100.0)
        out[f"level{k}_searches"] = ms.searches_in(t, code, edges)
        worst = max(worst, abs(m - 0.9))
    out["vout_err_mv"] = 1e3 * worst
    return out


# The two transistor benches that were run at tt (benches/startup.sp, benches/step.sp), for the
# model-against-schematic comparison: first CLK edge at 10 ns, reset released at 0.2 us.
def bench_cases():
    for tag in TAGS:
        yield f"bench_startup_{tag}", dict(case=tag, lsb=lsb_of(tag), bench="startup"), dict(
            corner_args(tag), phase_ns=10.0, i0_ua=450.0, t_rst_ns=200, t_en_ns=1000, t_end_ns=12000)
        yield f"bench_step_{tag}", dict(case=tag, lsb=lsb_of(tag), bench="step"), dict(
            corner_args(tag), phase_ns=10.0, i0_ua=0.0, t_rst_ns=200, t_en_ns=500, t1_ns=4968.0, i1_ua=450.0,
            t2_ns=8500.0, i2_ua=0.0, t_end_ns=12000)


def bench_measure(meta, tr):
    t, v, code, mode, lo, hi = tr
    if meta["bench"] == "startup":
        su = ms.settle_time(t, v, 1000.0, 0.9, 0.020, t[-1])
        return dict(meta, startup_us=su / 1e3, overshoot_mv=1e3 * (ms.vmax(t, v, 1000.0, t[-1]) - 0.9),
                    ripple_mv=1e3 * ms.ripple_pp(t, v, t[-1] - 4000, t[-1]),
                    err_mv=1e3 * (ms.mean(t, v, t[-1] - 4000, t[-1]) - 0.9))
    t1, t2 = 4968.0, 8500.0
    fin1 = ms.mean(t, v, t2 - 1000, t2)
    fin2 = ms.mean(t, v, t[-1] - 1000, t[-1])
    return dict(meta, mean_before_mv=1e3 * ms.mean(t, v, t1 - 1000, t1),
                undershoot_mv=1e3 * (ms.mean(t, v, t1 - 1000, t1) - ms.vmin(t, v, t1, t2)),
                recovery_us=ms.settle_time(t, v, t1, fin1, 0.020, t2) / 1e3,
                rel_overshoot_mv=1e3 * (ms.vmax(t, v, t2, t[-1]) - fin1),
                rel_recovery_us=ms.settle_time(t, v, t2, fin2, 0.020, t[-1]) / 1e3)


RECORDS = {"limit": (limit_cases, limit_measure), "step": (step_cases, step_measure),
           "startup": (startup_cases, startup_measure), "loadreg": (loadreg_cases, loadreg_measure),
           "bench": (bench_cases, bench_measure), "second": (second_cases, second_measure)}


def summarize(rec, rows, p):
    """Print the record's figures as name = value (all from the model)."""
    if rec == "limit":
        for tag in TAGS:
            rl = [r for r in rows if r["case"] == tag]
            nom = [r for r in rl if r["off_reg"] == 0 and r["off_droop"] == 0]
            r500 = [r for r in nom if r["load"] == 500]
            p(f"limit_{tag}_ripple_mv_500ua", r500[0]["ripple_mv"])
            w = ms.worst([(r["ripple_mv"], r["load"]) for r in nom])
            p(f"limit_{tag}_ripple_mv_worst", w[0], f"at {w[1]} uA")
            w = ms.worst([(r["droop_margin_mv"], r["load"]) for r in nom], min)
            p(f"limit_{tag}_droop_margin_mv_nominal", w[0], f"VOUT min - VDROOP, at {w[1]} uA")
            w = ms.worst([(r["droop_margin_mv"], f"{r['load']} uA off {r['off_reg']:+g}/{r['off_droop']:+g} mV")
                          for r in rl], min)
            p(f"limit_{tag}_droop_margin_mv_3sigma", w[0], w[1])
            p(f"limit_{tag}_searches_nominal", sum(r["searches"] for r in nom))
            p(f"limit_{tag}_searches_3sigma", sum(r["searches"] for r in rl if r not in nom))
            w = ms.worst([(abs(r["mean_mv"] - 900.0 - r["off_reg"]), r["load"]) for r in nom])
            p(f"limit_{tag}_mean_err_mv_worst", w[0], f"|mean - (VREF + offset)|, at {w[1]} uA")
    elif rec == "step":
        for tag in TAGS:
            rl = [r for r in rows if r["case"] == tag]
            for key, pick in (("undershoot_mv", max), ("recovery_us", max), ("rel_overshoot_mv", max),
                              ("rel_recovery_us", max)):
                w = ms.worst([(r[key], r["phase_ns"]) for r in rl], pick)
                p(f"step_{tag}_{key}_worst", w[0], f"phase {w[1]:g} ns")
            p(f"step_{tag}_undershoot_mv_best", min(r["undershoot_mv"] for r in rl))
    elif rec == "loadreg":
        for tag in TAGS:
            rl = [r for r in rows if r["case"] == tag]
            w = ms.worst([(r["vout_err_mv"], r["phase_ns"]) for r in rl])
            p(f"loadreg_{tag}_vout_err_mv_worst", w[0], f"worst level, phase {w[1]:g} ns")
            for k in range(1, len(LOADREG_LEVELS) + 1):
                w = ms.worst([(abs(r[f"level{k}_err_mv"]), r[f"level{k}_err_mv"]) for r in rl])
                p(f"loadreg_{tag}_level{k}_err_mv", w[1], f"{LOADREG_LEVELS[k - 1][2]} uA, worst phase")
    elif rec == "second":
        for tag in TAGS:
            for kind in ("up", "down"):
                rl = [r for r in rows if r["case"] == tag and r["kind"] == kind]
                w = ms.worst([(r["recovery_us"], r["dt_ns"]) for r in rl])
                p(f"second_{tag}_{kind}_recovery_us_worst", w[0], f"second step {w[1]:g} ns after the first")
                w = ms.worst([(abs(r["final_err_mv"]), r["final_err_mv"]) for r in rl])
                p(f"second_{tag}_{kind}_final_err_mv_worst", w[1], "mean of the last 2 us - 0.9 V")
                p(f"second_{tag}_{kind}_vmin_mv", min(r["vmin_mv"] for r in rl))
                p(f"second_{tag}_{kind}_vmax_mv", max(r["vmax_mv"] for r in rl))
    elif rec == "bench":
        for r in rows:
            base = f"bench_{r['bench']}_{r['case']}"
            for key in [k for k in r if k not in ("case", "lsb", "bench", "name")]:
                p(f"{base}_{key}", r[key])
    elif rec == "startup":
        for r in rows:
            base = f"startup_{r['case']}_load{r['load']}"
            p(f"{base}_us", r["startup_us"])
            p(f"{base}_overshoot_mv", r["overshoot_mv"])
            p(f"{base}_final_mv", r["final_mv"])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("records", nargs="*", default=[], help="limit, step, startup, loadreg, second, bench (default: all)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "model"))
    ap.add_argument("--cross", action="store_true", help="also the ff / -40 C / 1.3 V crossing")
    ap.add_argument("--phases", type=int, default=0, help="loadreg: N clock phases instead of 10, 40, 70 ns")
    ap.add_argument("-P", dest="params", action="append", default=[], metavar="NAME=VALUE")
    a = ap.parse_args(argv)
    records = a.records or list(RECORDS)
    bad = [r for r in records if r not in RECORDS]
    if bad:
        ap.error(f"unknown record(s): {bad}")
    params = dict(x.split("=", 1) for x in a.params)
    if a.phases:
        LOADREG_PHASES[:] = [100.0 * k / a.phases for k in range(a.phases)]
    if a.cross:
        TAGS.extend(CROSS)
    os.makedirs(os.path.join(a.out, "traces"), exist_ok=True)
    vvp = compile_model(a.out, params)

    def p(name, value, note=""):
        print(f"{name} = {value:.4g}" + (f"   # model; {note}" if note else "   # model"))

    print(f"# loop model, Icarus; controller parameters: {params or 'RTL defaults'}")
    for rec in records:
        cases, meas = RECORDS[rec]
        jobs = list(cases())
        with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
            futs = [ex.submit(run_case, vvp, os.path.join(a.out, "traces", n + ".txt"), **args)
                    for n, meta, args in jobs]
            rows = [meas(dict(meta, name=n), f.result()) for (n, meta, args), f in zip(jobs, futs)]
        with open(os.path.join(a.out, f"{rec}.csv"), "w", newline="") as f:
            fields = list(dict.fromkeys(k for r in rows for k in r))
            w = csv.DictWriter(f, fieldnames=fields)
            w.writeheader()
            w.writerows(rows)
        summarize(rec, rows, p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
