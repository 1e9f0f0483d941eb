#!/usr/bin/env python3
"""Run the elbow-rail loop model (model/elbow_rail_loop.sv around rtl/elbow_rail_ctrl.sv) in Icarus.

    python3 model/run.py [limit] [step] [startup] [--jobs N] [--out build/model] [-P NAME=VALUE]...

Records (each writes build/model/<record>.csv and prints `name = value` figures, marked model):
  limit    limit cycle at loads 50 uA..1 mA, three LSBs, comparator offsets 0 and +-3 sigma (15 mV)
  step     50 -> 500 uA step (10 ns edge) at ten phases within the clock period, then the release
  startup  reset, enable at 1 us, 0.5 mA and 1 mA, each LSB (the review case is LSB 6.3 uA)
No record named: all three. -P overrides a controller parameter (KICK, N_RUN, G_MAX, W_HOLD,
S0_LOG2, SKIP_STALE) for exploration; the figures of record use the RTL defaults.
Exit status non-zero when a compile, a run or a measurement fails.
"""
import argparse
import concurrent.futures as cf
import csv
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as ms  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "elbow_rail_loop.sv"), os.path.join(ROOT, "rtl", "elbow_rail_ctrl.sv")]

# Hand-entered corner parameters for now (later taken from the block benches):
# LSB at VDS 0.2 V (uA), the corner's VIN (V), off-leakage per unit (nA).
CORNERS = {
    6.3: dict(name="slow_cold", vin=1.1, leak_na=1.0),
    10.0: dict(name="tt", vin=1.2, leak_na=2.0),
    15.0: dict(name="fast_hot", vin=1.3, leak_na=20.0),
}
LOADS_UA = [50, 100, 250, 500, 750, 1000]  # total load; 18 kohm gives 50 uA at 0.9 V
SIGMA_MV = 5.0
OFFSETS = [(0.0, 0.0), (-3 * SIGMA_MV, 3 * SIGMA_MV), (3 * SIGMA_MV, -3 * SIGMA_MV),
           (-3 * SIGMA_MV, -3 * SIGMA_MV), (3 * SIGMA_MV, 3 * SIGMA_MV)]
V_DROOP = 0.87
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


def corner_args(lsb):
    c = CORNERS[lsb]
    return dict(lsb_ua=lsb, vin=c["vin"], leak_na=c["leak_na"])


# ---------------- records ----------------
def limit_cases():
    for lsb in CORNERS:
        for load in LOADS_UA:
            for off_reg, off_droop in OFFSETS:
                name = f"limit_lsb{lsb:g}_load{load}_off{off_reg:+g}{off_droop:+g}"
                yield name, dict(lsb=lsb, load=load, off_reg=off_reg, off_droop=off_droop), dict(
                    corner_args(lsb), i0_ua=load - R_LOAD_UA, off_reg_mv=off_reg, off_droop_mv=off_droop,
                    t_end_ns=20000)


def limit_measure(meta, tr):
    t, v, code, mode, gain = tr
    t0, t1 = 10000.0, 20000.0  # steady state: 9 us after enable
    vmin = ms.vmin(t, v, t0, t1)
    return dict(meta, ripple_mv=1e3 * ms.ripple_pp(t, v, t0, t1), mean_mv=1e3 * ms.mean(t, v, t0, t1),
                vmin_mv=1e3 * vmin, droop_margin_mv=1e3 * (vmin - (V_DROOP + meta["off_droop"] * 1e-3)),
                code_min=int(code[ms.window(t, t0, t1)].min()), code_max=int(code[ms.window(t, t0, t1)].max()),
                searches=ms.search_entries(t, mode, gain, t0, t1))


T_STEP = 12000.0
T_REL = 6000.0  # release this long after the step


def step_cases():
    for lsb in CORNERS:
        for k in range(10):
            t1 = T_STEP + 10.0 * k  # the clock's rising edges are at multiples of 100 ns
            yield f"step_lsb{lsb:g}_ph{k}", dict(lsb=lsb, phase_ns=10.0 * k, t_step=t1), dict(
                corner_args(lsb), i0_ua=0.0, t1_ns=t1, i1_ua=450.0, t2_ns=t1 + T_REL, i2_ua=0.0,
                t_end_ns=t1 + 2 * T_REL)


def step_measure(meta, tr):
    t, v, code, mode, gain = tr
    t1 = meta["t_step"]
    t2 = t1 + T_REL
    fin1 = ms.mean(t, v, t2 - 2000, t2)
    fin2 = ms.mean(t, v, t2 + T_REL - 2000, t2 + T_REL)
    return dict(meta, undershoot_mv=1e3 * ms.undershoot(t, v, t1), vmin_mv=1e3 * ms.vmin(t, v, t1, t2),
                recovery_us=ms.settle_time(t, v, t1, fin1, 0.020, t2) / 1e3, final_mv=1e3 * fin1,
                rel_overshoot_mv=1e3 * ms.overshoot(t, v, t2), rel_vmax_mv=1e3 * ms.vmax(t, v, t2, t2 + T_REL),
                rel_recovery_us=ms.settle_time(t, v, t2, fin2, 0.020, t2 + T_REL) / 1e3, rel_final_mv=1e3 * fin2,
                searches_step=ms.search_entries(t, mode, gain, t1, t2), searches_rel=ms.search_entries(t, mode, gain, t2, t2 + T_REL))


T_EN = 1000.0


def startup_cases():
    for lsb in CORNERS:
        for load in (500, 1000):
            yield f"startup_lsb{lsb:g}_load{load}", dict(lsb=lsb, load=load), dict(
                corner_args(lsb), i0_ua=load - R_LOAD_UA, t_rst_ns=200, t_en_ns=T_EN, t_end_ns=12000)


def startup_measure(meta, tr):
    t, v, code, mode, gain = tr
    su = ms.settle_time(t, v, T_EN, 0.9, 0.020, t[-1])
    return dict(meta, startup_us=su / 1e3, overshoot_mv=1e3 * (ms.vmax(t, v, T_EN, t[-1]) - 0.9),
                final_mv=1e3 * ms.mean(t, v, t[-1] - 2000, t[-1]), vout_t0_mv=1e3 * v[0],
                searches=ms.search_entries(t, mode, gain, T_EN, t[-1]))


RECORDS = {"limit": (limit_cases, limit_measure), "step": (step_cases, step_measure),
           "startup": (startup_cases, startup_measure)}


def summarize(rec, rows, p):
    """Print the record's figures as name = value (all from the model)."""
    if rec == "limit":
        for lsb in CORNERS:
            rl = [r for r in rows if r["lsb"] == lsb]
            nom = [r for r in rl if r["off_reg"] == 0 and r["off_droop"] == 0]
            r500 = [r for r in nom if r["load"] == 500]
            p(f"limit_lsb{lsb:g}_ripple_mv_500ua", r500[0]["ripple_mv"])
            w = ms.worst([(r["ripple_mv"], r["load"]) for r in nom])
            p(f"limit_lsb{lsb:g}_ripple_mv_worst", w[0], f"at {w[1]} uA")
            w = ms.worst([(r["droop_margin_mv"], r["load"]) for r in nom], min)
            p(f"limit_lsb{lsb:g}_droop_margin_mv_nominal", w[0], f"VOUT min - VDROOP, at {w[1]} uA")
            w = ms.worst([(r["droop_margin_mv"], f"{r['load']} uA off {r['off_reg']:+g}/{r['off_droop']:+g} mV")
                          for r in rl], min)
            p(f"limit_lsb{lsb:g}_droop_margin_mv_3sigma", w[0], w[1])
            p(f"limit_lsb{lsb:g}_searches_nominal", sum(r["searches"] for r in nom))
            p(f"limit_lsb{lsb:g}_searches_3sigma", sum(r["searches"] for r in rl if r not in nom))
            w = ms.worst([(abs(r["mean_mv"] - 900.0 - r["off_reg"]), r["load"]) for r in nom])
            p(f"limit_lsb{lsb:g}_mean_err_mv_worst", w[0], f"|mean - (VREF + offset)|, at {w[1]} uA")
    elif rec == "step":
        for lsb in CORNERS:
            rl = [r for r in rows if r["lsb"] == lsb]
            for key, pick in (("undershoot_mv", max), ("recovery_us", max), ("rel_overshoot_mv", max),
                              ("rel_recovery_us", max)):
                w = ms.worst([(r[key], r["phase_ns"]) for r in rl], pick)
                p(f"step_lsb{lsb:g}_{key}_worst", w[0], f"phase {w[1]:g} ns")
            p(f"step_lsb{lsb:g}_undershoot_mv_best", min(r["undershoot_mv"] for r in rl))
    elif rec == "startup":
        for r in rows:
            base = f"startup_lsb{r['lsb']:g}_load{r['load']}"
            p(f"{base}_us", r["startup_us"])
            p(f"{base}_overshoot_mv", r["overshoot_mv"])
            p(f"{base}_final_mv", r["final_mv"])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("records", nargs="*", default=[], help="limit, step, startup (default: all)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "model"))
    ap.add_argument("-P", dest="params", action="append", default=[], metavar="NAME=VALUE")
    a = ap.parse_args(argv)
    records = a.records or list(RECORDS)
    bad = [r for r in records if r not in RECORDS]
    if bad:
        ap.error(f"unknown record(s): {bad}")
    params = dict(x.split("=", 1) for x in a.params)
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
            w = csv.DictWriter(f, fieldnames=list(rows[0]))
            w.writeheader()
            w.writerows(rows)
        summarize(rec, rows, p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
