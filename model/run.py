#!/usr/bin/env python3
"""Loop-model records and the controller's score table"""
import argparse
import concurrent.futures as cf
import csv
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as ms  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "elbow_rail_loop.sv")
RTL = os.path.join(ROOT, "rtl", "elbow_rail_ctrl.sv")
CLOCK_GATE = os.path.join(ROOT, "rtl", "elbow_rail_cg.sv")

FITS_CSV = os.path.join(ROOT, "model", "fits.csv")
ORDER = [("slow_cold", 1.1), ("slow_cold", 1.3), ("tt", 1.1), ("tt", 1.2), ("tt", 1.3), ("fast_hot", 1.1),
         ("fast_hot", 1.3), ("ff_cold", 1.1), ("ff_cold", 1.3), ("ss_hot", 1.1), ("ss_hot", 1.3),
         ("tt_cold", 1.1), ("tt_cold", 1.3), ("tt_hot", 1.1), ("tt_hot", 1.3)]
NUMBERS = ["k_ua_v2", "vov", "leak_na", "t_dec", "t_cap", "t_upd", "t_drv", "lsb_ua"]


def read_fits(path=FITS_CSV):
    """Every corner and VIN of the model bench's table (make model-fits): every corner at both ends
    of VIN, tt at 1.2 V, and the crossings of process and temperature (ff at -40 C, ss at 105 C,
    tt at both ends)."""
    with open(path) as f:
        rows = list(csv.DictReader(line for line in f if not line.startswith("#")))
    table = {(r["corner"], float(r["vin"])): r for r in rows}
    cases = {}
    for corner, vin in ORDER:
        if (corner, vin) not in table:
            raise ValueError(f"{path}: no row for {corner} at {vin} V")
        r = table[(corner, vin)]
        cases[f"{corner}_{vin:g}"] = dict(corner=corner, vin=vin, **{k: float(r[k]) for k in NUMBERS})
    return cases


CASES = read_fits()
R_LOAD_UA = 50.0  # the 18 kohm's share of every load at 0.9 V
V_REF, V_DROOP = 0.9, 0.87
BAND_MV, RIPPLE_MV = 20.0, 10.0

# Offsets (VREF comparator, VDROOP comparator) in mV: 3 sigma of the pair's difference at 5 mV
# each (10.6) in all four signs, and the VREF comparator alone at its own 3 sigma (14.2).
PAIR, ALONE = 10.6, 14.2
OFFSETS = ([("nominal", 0.0, 0.0)] + [("pair", a, b) for a in (-PAIR, PAIR) for b in (-PAIR, PAIR)]
           + [("alone", a, 0.0) for a in (-ALONE, ALONE)])
LOADS_UA = [50, 100, 250, 500, 750, 1000]
PHASES = [10.0 * k for k in range(10)]
TCLK = 100.0


def lsb_of(tag):
    return round(CASES[tag]["lsb_ua"], 2)


def corner_args(tag):
    return {k: v for k, v in CASES[tag].items() if k not in ("corner", "lsb_ua")}


def steps_args(steps):
    """Plusargs of a load profile: [(t_ns, total load uA), ...] after the first level."""
    args = {}
    for k, (ts, load) in enumerate(steps, start=1):
        args[f"t{k}_ns"], args[f"i{k}_ua"] = ts, load - R_LOAD_UA
    return args


def handover_errors(tr, t0, t1):
    t, v, code, mode, lcode = tr
    return [e for _, e in ms.handovers(t, mode, code, lcode, t0, t1)]


def edges_in(phase, t0, t1):
    """Rising CLK edges in [t0, t1] for a clock whose first edge is at phase."""
    e0 = t0 + (phase - t0) % 100.0
    return np.arange(e0, t1, 100.0)


# ---------------------------------------------------------------- records
# limit: a constant load from start-up, steady state judged from 10 to 20 us
T_SS0, T_SS1 = 10000.0, 20000.0


def limit_cases():
    for tag in CASES:
        for load in LOADS_UA:
            for kind, off_reg, off_droop in OFFSETS:
                name = f"limit_{tag}_load{load}_off{off_reg:+g}{off_droop:+g}"
                yield name, dict(case=tag, lsb=lsb_of(tag), load=load, kind=kind, off_reg=off_reg,
                                 off_droop=off_droop), dict(
                    corner_args(tag), i0_ua=load - R_LOAD_UA, off_reg_mv=off_reg, off_droop_mv=off_droop,
                    t_end_ns=T_SS1)


def limit_measure(meta, tr):
    t, v, code, mode, lcode = tr
    vlow = ms.vmin(t, v, T_SS0, T_SS1)
    r = dict(meta, ripple_mv=1e3 * ms.ripple_pp(t, v, T_SS0, T_SS1),
             own_err_mv=1e3 * (ms.mean(t, v, T_SS0, T_SS1) - V_REF) - meta["off_reg"],
             droop_margin_mv=1e3 * (vlow - V_DROOP) - meta["off_droop"],
             searches=ms.searches_in(t, code, edges_in(0.0, T_SS0, T_SS1)),
             handover=handover_errors(tr, 1000.0, T_SS1))
    r["fail"] = int(r["searches"] > 0 or r["ripple_mv"] > RIPPLE_MV)
    return r


# walk: start-up into 50 uA, then levels of 4 us; each level judged over its last 1.5 us, from
# 2.5 us after its step
WALK = [(0.0, 50), (6000.0, 250), (10000.0, 1000), (14000.0, 500), (18000.0, 100), (22000.0, 50),
        (26000.0, 1000)]
WALK_END = 30000.0
JUDGE_NS = 1500.0


def walk_cases():
    for tag in CASES:
        for ph in PHASES:
            yield f"walk_{tag}_ph{ph:g}", dict(case=tag, lsb=lsb_of(tag), phase_ns=ph), dict(
                corner_args(tag), phase_ns=ph, i0_ua=WALK[0][1] - R_LOAD_UA, t_end_ns=WALK_END,
                **steps_args(WALK[1:]))


def walk_levels(t, v, code, phase, levels, t_end):
    """Per level: (load, mean error mV, ripple mV, searches) over its judged window."""
    out = []
    ends = [ts for ts, _ in levels[1:]] + [t_end]
    for (ts, load), end in zip(levels, ends):
        # stop short of the next step's own instant
        a, b = end - JUDGE_NS, end - 1.0
        out.append((load, 1e3 * (ms.mean(t, v, a, b) - V_REF), 1e3 * ms.ripple_pp(t, v, a, b),
                    ms.searches_in(t, code, edges_in(phase, a, b))))
    return out


def walk_measure(meta, tr):
    t, v, code, mode, lcode = tr
    r = dict(meta, handover=handover_errors(tr, 1000.0, WALK_END))
    fails = 0
    for k, (load, err, rip, srch) in enumerate(walk_levels(t, v, code, meta["phase_ns"], WALK, WALK_END), 1):
        bad = abs(err) > BAND_MV or rip > RIPPLE_MV or srch > 0
        r.update({f"level{k}_load_ua": load, f"level{k}_err_mv": err, f"level{k}_ripple_mv": rip,
                  f"level{k}_searches": srch, f"level{k}_fail": int(bad)})
        fails += bad
    r["fail"] = fails
    return r


# step: 50 -> 500 uA at ten phases after 12 us at 50 uA, and in each of the next periods, so that
# it meets every state of the limit cycle; the release 5 us later is recorded
T_STEP, T_REL = 12000.0, 5000.0
STATES = 8


def step_cases():
    for tag in CASES:
        for state in range(STATES):
            for ph in PHASES:
                t1 = T_STEP + TCLK * state + ph
                yield f"step_{tag}_s{state}_ph{ph:g}", dict(case=tag, lsb=lsb_of(tag), state=state, phase_ns=ph,
                                                            t_step=t1), dict(
                    corner_args(tag), i0_ua=0.0, t_end_ns=t1 + 2 * T_REL,
                    **steps_args([(t1, 500), (t1 + T_REL, 50)]))


def step_parts(tr, t1, t_rec):
    """Recovery's parts (ns): sensing (step to the first move up by more than the track's),
    refill (to VOUT back at VREF), search (to the hand-over) and settling (the rest)."""
    t, v, code, mode, lcode = tr
    dc = np.diff(code, prepend=code[0])
    t_jump = ms.first_after(t, dc > ms.KICK, t1)
    t_ref = ms.first_after(t, v >= V_REF, t_jump)
    hand = [h for h, _ in ms.handovers(t, mode, code, lcode, t1, t1 + T_REL)]
    t_hand = hand[-1] if hand else t_jump
    return dict(sensing_ns=t_jump - t1, refill_ns=t_ref - t_jump, search_ns=t_hand - t_jump,
                settling_ns=max(0.0, t1 + t_rec - max(t_hand, t_ref)))


def step_measure(meta, tr):
    t, v, code, mode, lcode = tr
    t1 = meta["t_step"]
    t2 = t1 + T_REL
    fin = ms.mean(t, v, t2 - 2000, t2)
    rec = ms.settle_time(t, v, t1, fin, BAND_MV * 1e-3, t2)
    r = dict(meta, undershoot_mv=1e3 * ms.undershoot(t, v, t1), recovery_us=rec / 1e3, final_mv=1e3 * fin,
             rel_overshoot_mv=1e3 * ms.overshoot(t, v, t2),
             rel_recovery_us=ms.settle_time(t, v, t2, ms.mean(t, v, t[-1] - 2000, t[-1]), BAND_MV * 1e-3,
                                            t[-1]) / 1e3,
             handover=handover_errors(tr, t1, t[-1]), **step_parts(tr, t1, rec))
    r["fail"] = int(r["undershoot_mv"] > 120.0 or r["recovery_us"] > 2.0)
    return r


# start-up: reset, enable at 1 us, into 0.5 and 1 mA
T_EN = 1000.0


def startup_cases():
    for tag in CASES:
        for load in (500, 1000):
            yield f"startup_{tag}_load{load}", dict(case=tag, lsb=lsb_of(tag), load=load), dict(
                corner_args(tag), i0_ua=load - R_LOAD_UA, t_rst_ns=200, t_en_ns=T_EN, t_end_ns=12000)


def startup_measure(meta, tr):
    t, v, code, mode, lcode = tr
    r = dict(meta, startup_us=ms.settle_time(t, v, T_EN, V_REF, BAND_MV * 1e-3, t[-1]) / 1e3,
             overshoot_mv=1e3 * (ms.vmax(t, v, T_EN, t[-1]) - V_REF),
             final_mv=1e3 * ms.mean(t, v, t[-1] - 2000, t[-1]), vout_t0_mv=1e3 * v[0],
             handover=handover_errors(tr, T_EN, t[-1]))
    r["fail"] = int(r["startup_us"] > 10.0 or r["overshoot_mv"] > 50.0)
    return r


# second: a second step inside a search, both directions, 200, 300 and 500 ns after the first
DT2_NS = [200.0, 300.0, 500.0]
T2_END = 8000.0


def second_cases():
    for tag in CASES:
        for kind, (i0, i1, i2) in (("up", (50, 500, 1000)), ("down", (1000, 500, 50))):
            for dt in DT2_NS:
                yield f"second_{tag}_{kind}_dt{dt:g}", dict(case=tag, lsb=lsb_of(tag), kind=kind, dt_ns=dt,
                                                           t_step=T_STEP, t_second=T_STEP + dt), dict(
                    corner_args(tag), i0_ua=i0 - R_LOAD_UA, t_end_ns=T_STEP + dt + T2_END,
                    **steps_args([(T_STEP, i1), (T_STEP + dt, i2)]))


def second_measure(meta, tr):
    t, v, code, mode, lcode = tr
    t2 = meta["t_second"]
    fin = ms.mean(t, v, t[-1] - 2000, t[-1])
    r = dict(meta, vmin_mv=1e3 * ms.vmin(t, v, meta["t_step"], t[-1]),
             vmax_mv=1e3 * ms.vmax(t, v, meta["t_step"], t[-1]),
             recovery_us=ms.settle_time(t, v, t2, fin, BAND_MV * 1e-3, t[-1]) / 1e3,
             final_err_mv=1e3 * (fin - V_REF), ripple_end_mv=1e3 * ms.ripple_pp(t, v, t[-1] - 2000, t[-1]),
             searches_end=ms.searches_in(t, code, edges_in(0.0, t[-1] - 2000, t[-1] - 50)),
             handover=handover_errors(tr, meta["t_step"], t[-1]))
    r["fail"] = int(not math.isfinite(r["recovery_us"]) or abs(r["final_err_mv"]) > BAND_MV
                    or r["searches_end"] > 0)
    return r


# light: start-up into 50 uA judged as the loadreg bench judges its first level, over 4.5 to 6 us.
# A few mV of either comparator's offset move the period in which the climb passes VDROOP and
# VREF, and with it the start-up's path (a lift from between the two, or a drain from above).
LIGHT_OFFSETS_MV = [(r, d) for d in (-4.0, -2.0, 0.0, 2.0, 4.0) for r in (-4.0, 0.0, 4.0)]
T_LIGHT0, T_LIGHT1 = 4500.0, 6000.0


def light_cases():
    for tag in CASES:
        for off_reg, off_droop in LIGHT_OFFSETS_MV:
            yield f"light_{tag}_off{off_reg:+g}{off_droop:+g}", dict(
                case=tag, lsb=lsb_of(tag), off_reg=off_reg, off_droop=off_droop), dict(
                corner_args(tag), i0_ua=50 - R_LOAD_UA, off_reg_mv=off_reg, off_droop_mv=off_droop,
                t_end_ns=T_LIGHT1)


def light_measure(meta, tr):
    t, v, code, mode, lcode = tr
    a, b = T_LIGHT0, T_LIGHT1 - 1.0
    r = dict(meta, err_mv=1e3 * (ms.mean(t, v, a, b) - V_REF) - meta["off_reg"],
             ripple_mv=1e3 * ms.ripple_pp(t, v, a, b), searches=ms.searches_in(t, code, edges_in(0.0, a, b)),
             overshoot_mv=1e3 * (ms.vmax(t, v, 0.0, b) - V_REF), handover=handover_errors(tr, 0.0, b))
    r["fail"] = int(abs(r["err_mv"]) > BAND_MV or r["ripple_mv"] > RIPPLE_MV or r["searches"] > 0)
    return r


# fom: the step from 50 uA to other loads into other capacitors, for the datasheet (not scored)
FOM_CASES = ["tt_1.2", "slow_cold_1.1", "fast_hot_1.3"]
FOM_LOADS_UA = [250, 500, 1000]
FOM_CAPS_NF = [0.47, 1.0, 2.2]


def fom_cases():
    for tag in FOM_CASES:
        for load in FOM_LOADS_UA:
            for cap in FOM_CAPS_NF:
                for ph in PHASES:
                    t1 = T_STEP + ph
                    yield f"fom_{tag}_to{load}_c{cap:g}_ph{ph:g}", dict(
                        case=tag, lsb=lsb_of(tag), load=load, c_nf=cap, phase_ns=ph, t_step=t1), dict(
                        corner_args(tag), i0_ua=0.0, c_out_nf=cap, t_end_ns=t1 + T_REL,
                        **steps_args([(t1, load)]))


def fom_measure(meta, tr):
    t, v, code, mode, lcode = tr
    t1 = meta["t_step"]
    fin = ms.mean(t, v, t[-1] - 2000, t[-1])
    return dict(meta, undershoot_mv=1e3 * ms.undershoot(t, v, t1),
                recovery_us=ms.settle_time(t, v, t1, fin, BAND_MV * 1e-3, t[-1]) / 1e3)


# walk25: the 2.5 us walk, a record of transients (not scored)
WALK25 = [(0.0, 50), (5500.0, 250), (8000.0, 1000), (10500.0, 500), (13000.0, 100), (15500.0, 50)]


def walk25_cases():
    for tag in CASES:
        for ph in PHASES:
            yield f"walk25_{tag}_ph{ph:g}", dict(case=tag, lsb=lsb_of(tag), phase_ns=ph), dict(
                corner_args(tag), phase_ns=ph, i0_ua=0.0, t_end_ns=18000.0, **steps_args(WALK25[1:]))


def walk25_measure(meta, tr):
    t, v, code, mode, lcode = tr
    r = dict(meta)
    ends = [ts for ts, _ in WALK25[1:]] + [18000.0]
    for k, ((ts, load), b) in enumerate(zip(WALK25, ends), 1):
        a = max(ts, 1000.0)
        r[f"level{k}_vmin_mv"] = 1e3 * ms.vmin(t, v, a, b)
        r[f"level{k}_vmax_mv"] = 1e3 * ms.vmax(t, v, a, b)
        r[f"level{k}_err_mv"] = 1e3 * (ms.mean(t, v, 0.5 * (a + b), b) - V_REF)
    return r


RECORDS = {"limit": (limit_cases, limit_measure), "walk": (walk_cases, walk_measure),
           "step": (step_cases, step_measure), "startup": (startup_cases, startup_measure),
           "second": (second_cases, second_measure), "light": (light_cases, light_measure),
           "fom": (fom_cases, fom_measure), "walk25": (walk25_cases, walk25_measure)}
SCORED = ["limit", "walk", "step", "startup", "second", "light"]


# ---------------------------------------------------------------- running
def compile_model(out, rtl=RTL, defines=()):
    vvp = os.path.join(out, "loop.vvp")
    cmd = ["iverilog", "-g2012", "-o", vvp] + [f"-D{d}" for d in defines] + [MODEL, rtl, CLOCK_GATE]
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


def run_record(rec, vvp, out, jobs, keep, only=None):
    cases, meas = RECORDS[rec]
    todo = [c for c in cases() if only is None or re.search(only, c[0])]

    def one(name, meta, args):
        trace = os.path.join(out, "traces", name + ".txt")
        row = meas(dict(meta, name=name), run_case(vvp, trace, **args))
        if not keep:
            os.remove(trace)
        return row

    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        rows = list(ex.map(lambda j: one(*j), todo))
    with open(os.path.join(out, f"{rec}.csv"), "w", newline="") as f:
        fields = list(dict.fromkeys(k for r in rows for k in r))
        w = csv.DictWriter(f, fieldnames=fields)
        w.writeheader()
        w.writerows(rows)
    return rows


def count_flops(rtl):
    """Flip-flops of the RTL after Yosys's generic synthesis."""
    # the clock gate instantiates the kit's cell in synthesis, so its Liberty is read first
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                       "sg13g2_stdcell_typ_1p20V_25C.lib")
    script = f"read_liberty -lib {lib}; read_slang {rtl} {CLOCK_GATE}; synth -top elbow_rail_ctrl -flatten; tee -o /dev/stdout stat"
    r = subprocess.run(["yosys", "-q", "-p", script],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"yosys failed:\n{r.stdout}{r.stderr}")
    counts = re.findall(r"^\s*(\d+)\s+\$_(?:S?DFF|DFFE|SDFFE|SDFFCE|DLATCH)\w*", r.stdout, re.M)
    if not counts:
        raise RuntimeError("yosys printed no flip-flop count")
    return sum(int(n) for n in counts)


# ---------------------------------------------------------------- score table
def score(res, p):
    """The score table: failing points of each scored record, and the figures behind them."""
    lim = res["limit"]
    for kind in ("nominal", "pair", "alone"):
        rl = [r for r in lim if r["kind"] == kind]
        n = len(CASES) * len(LOADS_UA) * sum(o[0] == kind for o in OFFSETS)
        assert len(rl) == n, (kind, len(rl))
        p(f"score_limit_{kind}_fail", sum(r["fail"] for r in rl), f"of {n}")
    w = ms.worst([(abs(r["own_err_mv"]), f"{r['case']} {r['load']} uA {r['kind']}") for r in lim])
    p("score_limit_own_err_mv", w[0], f"worst |mean - (VREF + offset)|, {w[1]}")
    w = ms.worst([(r["droop_margin_mv"], f"{r['case']} {r['load']} uA") for r in lim if r["kind"] == "nominal"], min)
    p("score_limit_droop_margin_mv", w[0], f"VOUT min - VDROOP, nominal, {w[1]}")

    walk = res["walk"]
    nlev = sum(1 for k in walk[0] if k.endswith("_fail") and k.startswith("level"))
    p("score_walk_fail", sum(r["fail"] for r in walk), f"of {len(walk) * nlev} levels")
    for k in range(1, nlev + 1):
        p(f"score_walk_level{k}_fail", sum(r[f"level{k}_fail"] for r in walk),
          f"{walk[0][f'level{k}_load_ua']} uA, of {len(walk)}")
    w = ms.worst([(abs(r[f"level{k}_err_mv"]), f"{r['case']} level {k} ph {r['phase_ns']:g}")
                  for r in walk for k in range(1, nlev + 1)])
    p("score_walk_err_mv_worst", w[0], w[1])

    st = res["step"]
    p("score_step_fail", sum(r["fail"] for r in st), f"of {len(st)} steps (phase and limit-cycle state)")
    p("score_step_over_120mv", sum(r["undershoot_mv"] > 120.0 for r in st))
    p("score_step_over_2us", sum(r["recovery_us"] > 2.0 for r in st))
    w = ms.worst([(r["undershoot_mv"], f"{r['case']} state {r['state']} ph {r['phase_ns']:g}") for r in st])
    p("score_step_undershoot_mv_worst", w[0], w[1])
    w = ms.worst([(r["recovery_us"], f"{r['case']} state {r['state']} ph {r['phase_ns']:g}") for r in st])
    p("score_step_recovery_us_worst", w[0], w[1])
    for part in ("sensing_ns", "refill_ns", "search_ns", "settling_ns"):
        p(f"score_step_{part}_worst", max(r[part] for r in st))

    su = res["startup"]
    p("score_startup_fail", sum(r["fail"] for r in su), f"of {len(su)}")
    p("score_startup_us_worst", max(r["startup_us"] for r in su))
    p("score_startup_overshoot_mv_worst", max(r["overshoot_mv"] for r in su))

    se = res["second"]
    p("score_second_fail", sum(r["fail"] for r in se), f"of {len(se)}")

    li = res["light"]
    p("score_light_fail", sum(r["fail"] for r in li), f"of {len(li)} start-ups into 50 uA, judged 4.5 to 6 us")
    w = ms.worst([(r["ripple_mv"], f"{r['case']} offsets {r['off_reg']:+g} / {r['off_droop']:+g} mV") for r in li])
    p("score_light_ripple_mv_worst", w[0], w[1])

    hand = [(e, r["case"]) for rec in SCORED for r in res[rec] for e in r["handover"]]
    if hand:
        p("score_handover_min", min(hand)[0], f"codes, {min(hand)[1]}")
        p("score_handover_max", max(hand)[0], f"codes, {max(hand)[1]}")
    p("score_handovers", len(hand))


def summarize(rec, rows, p):
    """Per case figures of one record."""
    for tag in CASES:
        rl = [r for r in rows if r["case"] == tag]
        if rec == "limit":
            nom = [r for r in rl if r["kind"] == "nominal"]
            p(f"limit_{tag}_ripple_mv_500ua", [r for r in nom if r["load"] == 500][0]["ripple_mv"])
            w = ms.worst([(r["ripple_mv"], r["load"]) for r in nom])
            p(f"limit_{tag}_ripple_mv_worst", w[0], f"at {w[1]} uA")
            p(f"limit_{tag}_fail", sum(r["fail"] for r in rl), f"of {len(rl)} (load, offset) points")
        elif rec == "walk":
            w = ms.worst([(abs(r[k]), r[k]) for r in rl for k in r if re.fullmatch(r"level\d+_err_mv", k)])
            p(f"walk_{tag}_err_mv_worst", w[1])
            p(f"walk_{tag}_fail", sum(r["fail"] for r in rl), "levels")
        elif rec == "step":
            for key in ("undershoot_mv", "recovery_us", "rel_overshoot_mv", "rel_recovery_us"):
                w = ms.worst([(r[key], (r["state"], r["phase_ns"])) for r in rl])
                p(f"step_{tag}_{key}_worst", w[0], f"state {w[1][0]}, phase {w[1][1]:g} ns")
            p(f"step_{tag}_fail", sum(r["fail"] for r in rl), f"of {len(rl)}")
        elif rec == "startup":
            for r in rl:
                p(f"startup_{tag}_load{r['load']}_us", r["startup_us"])
                p(f"startup_{tag}_load{r['load']}_overshoot_mv", r["overshoot_mv"])
        elif rec == "second":
            p(f"second_{tag}_fail", sum(r["fail"] for r in rl), f"of {len(rl)}")
        elif rec == "fom" and rl:
            for load in FOM_LOADS_UA:
                for cap in FOM_CAPS_NF:
                    rc = [r for r in rl if r["load"] == load and r["c_nf"] == cap]
                    w = ms.worst([(r["undershoot_mv"], r["phase_ns"]) for r in rc])
                    p(f"fom_{tag}_to{load}_c{cap:g}_undershoot_mv_worst", w[0], f"phase {w[1]:g} ns")
                    p(f"fom_{tag}_to{load}_c{cap:g}_recovery_us_worst", max(r["recovery_us"] for r in rc))
        elif rec == "light":
            p(f"light_{tag}_fail", sum(r["fail"] for r in rl), f"of {len(rl)}")
            p(f"light_{tag}_overshoot_mv_worst", max(r["overshoot_mv"] for r in rl))
        if rec in SCORED:
            hand = [e for r in rl for e in r["handover"]]
            if hand:
                p(f"{rec}_{tag}_handover_range", min(hand), f"to {max(hand):+.1f} codes, {len(hand)} searches")


def main(argv=None):
    ap = argparse.ArgumentParser(description="Loop-model records; `score` runs the scored ones and "
                                 "prints the score table.")
    ap.add_argument("records", nargs="*", default=["score"],
                    help=f"{', '.join(RECORDS)} or score (default)")
    ap.add_argument("--rtl", default=RTL, help="controller RTL (default: the product's)")
    ap.add_argument("-D", dest="defines", action="append", default=[], metavar="NAME=VALUE",
                    help="a define for the model, e.g. MODE_PATH=dut.mode")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "model"))
    ap.add_argument("--keep", action="store_true", help="keep every trace")
    ap.add_argument("--only", metavar="REGEX", help="only the cases whose name matches (traces kept)")
    a = ap.parse_args(argv)
    records = SCORED if a.records == ["score"] else a.records
    bad = [r for r in records if r not in RECORDS]
    if bad:
        ap.error(f"unknown record(s): {bad}")
    os.makedirs(os.path.join(a.out, "traces"), exist_ok=True)
    vvp = compile_model(a.out, a.rtl, a.defines)

    def p(name, value, note=""):
        print(f"{name} = {value:.4g}   # model" + (f"; {note}" if note else ""), flush=True)

    print(f"# loop model, Icarus; {os.path.relpath(a.rtl, ROOT)}", flush=True)
    res = {}
    for rec in records:
        print(f"# running {rec}", flush=True)
        res[rec] = run_record(rec, vvp, a.out, a.jobs, a.keep or a.only is not None, a.only)
        if a.only is None:
            summarize(rec, res[rec], p)
    if a.records == ["score"] and a.only is None:
        score(res, p)
        print(f"score_flops = {count_flops(a.rtl)}   # yosys synth of the RTL", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
