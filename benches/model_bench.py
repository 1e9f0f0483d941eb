#!/usr/bin/env python3
"""Model bench"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np
from scipy.optimize import curve_fit

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import array_meas  # noqa: E402
import comp_meas  # noqa: E402
import ipmeas  # noqa: E402
import measure as ms  # noqa: E402
import run as loop  # noqa: E402

FIT_CODE = 128
T_DRV_NS = 1.5  # d_cosim's 0.3 ns, the buffer's drive into the drivers, the drivers' 0.65 ns
# the step deck's stimulus: first CLK edge, reset release, enable
TCLK0_NS, TRST_NS, TEN_NS = 10.0, 200.0, 500.0
PRE_NS = 1000.0
# the prediction's step from 50 to 500 uA, placed so that VOUT crosses VDROOP about 30 ns after
# a rising CLK edge (the first at 10 ns)
PRED_STEP_NS = 7968.0
# The model's step is tried at the transistor step's instant and at each of the next periods, all
# at the same CLK phase, and the one whose codes before the step match the transistor's is kept.
PERIOD_NS = 100.0
MATCH_PERIODS = 10
MATCH_DEPTH = 3


class BenchError(Exception):
    """A simulation, a fit or a figure that failed."""


# ---------------------------------------------------------------- decks
def inline(path, root=ROOT):
    """A deck's lines with every relative .include read in place and $ROOT put in."""
    out = []
    folder = os.path.dirname(path)
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if m and not os.path.isabs(m.group(1)):
                out.extend(inline(os.path.normpath(os.path.join(folder, m.group(1))), root))
            else:
                out.append(line.replace("$ROOT", root))
    return out


def make_run(deck, header, netlist, vdd, title):
    """One run.sp: title, the corner's header with VIN set, the cells, the deck's body, and the
    header's parameters again before .end so that they override the deck's defaults."""
    head = open(header).read()
    if not re.search(r"^\.param vdd=", head, re.M):
        raise BenchError(f"{header}: no '.param vdd=' line")
    head = re.sub(r"^\.param vdd=\S+", f".param vdd={vdd:g}", head, flags=re.M)
    params = [line + "\n" for line in head.splitlines() if line.lower().startswith(".param")]
    body = inline(deck)[1:]
    ends = [i for i, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError(f"{deck}: no .end line")
    body = body[:ends[-1]] + params + body[ends[-1]:]
    return "".join([f"* {title}\n", head, "\n", open(netlist).read(), "\n"] + body)


def simulate(name, deck, post, vdd, env, work):
    """Run one deck in its own folder under work, then its post script; return its figures."""
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(make_run(deck, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, name))
    shutil.copy(os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    print(f"model bench: {name} (VIN {vdd:g} V)", file=sys.stderr, flush=True)
    sim = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(env, PDK="ihp-sg13g2"))
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(sim.stdout + sim.stderr)
    if sim.returncode != 0 or re.search(r"^(Error|.*simulation\(s\) aborted|.*timestep too small)", sim.stdout + sim.stderr, re.M | re.I):
        raise BenchError(f"{name}: ngspice failed (see {folder}/run.log)")
    figs = subprocess.run([sys.executable] + post, cwd=ROOT, capture_output=True, text=True,
                          env=dict(env, SIGNOFF_DIR=folder, SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_SEED=""))
    if figs.returncode != 0:
        raise BenchError(f"{name}: {' '.join(post)} failed: {figs.stderr.strip()}")
    return parse_figures(figs.stdout), folder


def parse_figures(text):
    """name = value lines; anything else is an error."""
    out = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not m:
            raise BenchError(f"unparsed line: {line!r}")
        out[m.group(1)] = float(m.group(2))
    if not out:
        raise BenchError("no figures")
    return out


# ---------------------------------------------------------------- fits
def unit_current(v, k, vov):
    """A unit's current (A) at VDS v (V): K in uA/V^2, square law up to Vov and flat above."""
    v = np.asarray(v, dtype=float)
    tri = k * 1e-6 * (vov - v / 2) * v
    sat = k * 1e-6 * vov * vov / 2
    return np.where(v <= 0, 0.0, np.where(v < vov, tri, sat))


def fit_unit(vds, i_unit):
    """Least-squares K (uA/V^2) and Vov (V) of unit_current to a unit's I(VDS); the worst residual (A)."""
    vds, i_unit = np.asarray(vds, dtype=float), np.asarray(i_unit, dtype=float)
    keep = vds > 0.02
    if keep.sum() < 10 or not np.all(np.isfinite(i_unit)):
        raise BenchError("too few points to fit a unit")
    # fit in uA: the solver's tolerances would stop early on amperes
    try:
        (k, vov), _ = curve_fit(lambda v, k, vov: 1e6 * unit_current(v, k, vov), vds[keep], 1e6 * i_unit[keep],
                                p0=(60.0, 0.7), bounds=([1.0, 0.1], [1000.0, 2.0]))
    except RuntimeError as e:
        raise BenchError(f"unit fit failed: {e}") from None
    resid = float(np.max(np.abs(unit_current(vds[keep], k, vov) - i_unit[keep])))
    return float(k), float(vov), resid


def array_fit(folder):
    """K, Vov and residual from the array deck's code-128 sweep; leakage a unit (nA) at code 0."""
    code_tab, iv_tabs = array_meas.load(folder)
    tab = iv_tabs[FIT_CODE]
    vds = tab["v(vin_src)"] - tab["v-sweep"]
    k, vov, resid = fit_unit(vds, tab["i(vout)"] / FIT_CODE)
    leak = array_meas.code_currents(code_tab)[0] / 255 * 1e9
    return dict(k_ua_v2=k, vov=vov, fit_resid_ua=resid * 1e6, leak_na=max(leak, 0.0))


# ---------------------------------------------------------------- the step, both ways
def undershoot_mv(t, v, t_step, t_end):
    """Mean over 1 us before the step less the minimum from the step to t_end (mV)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    before = (t >= t_step - PRE_NS) & (t < t_step)
    after = (t >= t_step) & (t <= t_end)
    if before.sum() < 2 or after.sum() < 2:
        raise BenchError("the step lies outside the waveform")
    tb, vb = t[before], v[before]
    mean = np.sum(0.5 * (vb[1:] + vb[:-1]) * np.diff(tb)) / (tb[-1] - tb[0])
    return 1e3 * (mean - v[after].min())


def recovery_us(t, v, t_step):
    """Time from the step until VOUT stays within 20 mV of its final mean, as the step bench
    takes it (us)."""
    t, v = np.asarray(t, dtype=float) * 1e-9, np.asarray(v, dtype=float)
    f0, f1 = ipmeas.final_window(t_step * 1e-9)
    if t[-1] < f1 - 1e-12:
        raise BenchError("the run ends too soon after the step for the final mean")
    final = ipmeas.mean(t, v, f0, f1)
    rec, _ = ipmeas.settle_time(t, v, final, ipmeas.BAND, t_step * 1e-9, f1)
    return rec * 1e6


def transistor_step(folder, vdd):
    """The transistor step's start and end (ns), the load before and after it (uA), its undershoot
    (mV) and recovery (us), and the codes in effect before it (see pre_codes)."""
    d = ipmeas.load(os.path.join(folder, "ip.txt"))
    t = d["time"] * 1e9
    prof = ipmeas.vec(d, "iprof")
    ups = ipmeas.rising_edges(t, prof, 0.5 * (prof.max() + prof.min()))
    if len(ups) != 1:
        raise BenchError(f"expected one load step, found {len(ups)}")
    t_step = float(ups[0]) - 5.0
    before = float(np.interp(t_step - 10.0, t, prof))
    after = float(prof.max())
    v = ipmeas.vec(d, "vout")
    return dict(t_step=t_step, t_end=float(t[-1]), i0_ua=1e3 * before, i1_ua=1e3 * after,
                undershoot_mv=undershoot_mv(t, v, t_step, float(t[-1])), recovery_us=recovery_us(t, v, t_step),
                codes=pre_codes(t, ipmeas.code(d, vdd), t_step))


def pre_codes(t, code, t_step, depth=MATCH_DEPTH):
    """The codes in effect just before the step and one, two ... periods before that."""
    t, code = np.asarray(t, dtype=float), np.asarray(code)
    if len(t) != len(code):
        raise BenchError("the time and code columns differ in length")
    try:
        return [int(c) for c in ms.code_at(t, code, t_step - 1.0 - PERIOD_NS * np.arange(depth))]
    except ValueError as e:
        raise BenchError(f"the codes before the step: {e}") from None


def code_distance(a, b):
    """Sum of |differences| of two code lists."""
    return sum(abs(x - y) for x, y in zip(a, b))


def best_match(reference, candidates):
    """Index of the candidate code list nearest to the reference (code_distance), the first of
    equals."""
    if not candidates or any(len(c) != len(reference) for c in candidates):
        raise BenchError("no candidate codes to match, or of another length")
    return int(np.argmin([code_distance(c, reference) for c in candidates]))


def model_step(params, step, work, shifts=1):
    """The loop model with the bench's parameters and the same stimulus, its step at the
    transistor's instant plus k periods for k below shifts; of those, the run whose codes before
    the step match the transistor's (step["codes"], when given). Its undershoot (mV), recovery
    (us), the periods k and the distance in codes."""
    vvp = loop.compile_model(work)
    runs = []
    for k in range(shifts):
        t1 = step["t_step"] + k * PERIOD_NS
        args = dict(params, phase_ns=TCLK0_NS, t_rst_ns=TRST_NS, t_en_ns=TEN_NS, i0_ua=step["i0_ua"],
                    t1_ns=t1, i1_ua=step["i1_ua"], t_end_ns=step["t_end"] + k * PERIOD_NS)
        t, v, code, mode, load = loop.run_case(vvp, os.path.join(work, f"model_trace_{k}.txt"), **args)
        runs.append((t1, t, v, code))
    if "codes" in step:
        cands = [pre_codes(t, code, t1) for t1, t, v, code in runs]
        k = best_match(step["codes"], cands)
        dist = code_distance(cands[k], step["codes"])
    else:
        k, dist = 0, 0
    t1, t, v, code = runs[k]
    return undershoot_mv(t, v, t1, t[-1]), recovery_us(t, v, t1), k, dist


def array_figures(vin, env, work):
    """The array fit at one VIN."""
    tag = f"{vin:g}".replace(".", "v")
    _, folder = simulate(f"array_{tag}", os.path.join(HERE, "array.sp"), ["benches/array_meas.py"], vin, env, work)
    params = dict(array_fit(folder), vin=vin)
    params["lsb_ua"] = 1e6 * float(unit_current(vin - 0.9, params["k_ua_v2"], params["vov"]))
    return params


def comp_timing(vin, env, work):
    """The comparator's slowest decision and its CLKD and CLKU taps after CLK (ns)."""
    comp, _ = simulate("comp", os.path.join(HERE, "comp.sp"), ["benches/comp_meas.py"], vin, env, work)
    for key in ("tdec_ns", "clkd_margin_ns", "update_window_ns"):
        if key not in comp:
            raise BenchError(f"comp bench printed no {key}")
    t_cap = comp["tdec_ns"] + comp["clkd_margin_ns"]
    return dict(t_dec=comp["tdec_ns"], t_cap=t_cap, t_upd=t_cap + comp["update_window_ns"], t_drv=T_DRV_NS)


def model_args(params):
    return {k: v for k, v in params.items() if k not in ("fit_resid_ua", "lsb_ua")}


def blocks(env, work, vdd):
    """Block figures at both ends of VIN and the corner's own, and the model's step prediction."""
    # the comparator's timing at the corner's own VIN serves both ends of VIN
    timing = comp_timing(vdd, env, work)
    rows = [dict(array_figures(v, env, work), **timing) for v in sorted({1.1, 1.3, vdd})]
    with open(os.path.join(work, "model_params.csv"), "w") as f:
        keys = ["corner"] + list(rows[0])
        f.write(",".join(keys) + "\n")
        for r in rows:
            f.write(",".join([env.get("SIGNOFF_CORNER", "")] + [f"{r[k]:.6g}" for k in keys[1:]]) + "\n")
    own = [r for r in rows if r["vin"] == vdd][0]
    step = dict(t_step=PRED_STEP_NS, t_end=PRED_STEP_NS + 5100.0, i0_ua=0.0, i1_ua=450.0)
    figures = {f"lsb_ua_{r['vin']:g}".replace(".", "v"): r["lsb_ua"] for r in rows}
    figures.update(t_dec_ns=own["t_dec"], t_cap_ns=own["t_cap"], t_upd_ns=own["t_upd"],
                   fit_resid_ua=max(r["fit_resid_ua"] for r in rows),
                   undershoot_pred_mv=model_step(model_args(own), step, work)[0])
    return figures


def compare(env, work, vdd):
    """The transistor step and the model at the same CLK phase and the same codes before the step,
    parameters from the blocks at this corner. The limit cycle's state at a given instant is not
    reproduced by the model after 5 us, and the code in effect at the step moves the undershoot
    by about 2 mV a code at the typical corner."""
    params = dict(array_figures(vdd, env, work), **comp_timing(vdd, env, work))
    _, folder = simulate("step", os.path.join(HERE, "step.sp"), ["benches/ipmeas.py", "step"], vdd, env, work)
    step = transistor_step(folder, vdd)
    model, model_rec, shift, dist = model_step(model_args(params), step, work, MATCH_PERIODS)
    return dict(lsb_ua=params["lsb_ua"], t_dec_ns=params["t_dec"], t_cap_ns=params["t_cap"],
                t_upd_ns=params["t_upd"], step_start_us=step["t_step"] * 1e-3,
                model_shift_periods=shift, model_code_distance=dist,
                undershoot_tr_mv=step["undershoot_mv"], undershoot_model_mv=model,
                recovery_tr_us=step["recovery_us"], recovery_model_us=model_rec,
                undershoot_error_pct=100.0 * abs(model - step["undershoot_mv"]) / step["undershoot_mv"])


MODES = {"blocks": blocks, "compare": compare}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        raise BenchError(f"usage: {argv[0]} {{{'|'.join(MODES)}}}")
    env = dict(os.environ)
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
        if not env.get(key):
            raise BenchError(f"{key} is not set")
    figures = MODES[argv[1]](env, env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"]))
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, array_meas.MeasError, comp_meas.MeasError, ipmeas.MeasureError, OSError, ValueError,
            RuntimeError) as e:
        sys.exit(f"model bench: {e}")
