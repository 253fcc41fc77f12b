#------------------------------------------------------------------------------
# bench.py  -  the model bench: transistor runs, fit, model runs, figures
#------------------------------------------------------------------------------
"""The sign-off command bench `model`: python3 model/bench.py, from the root.

At one corner (signoff's $SIGNOFF_* environment): simulates the transistors
($SIGNOFF_HEADER, $SIGNOFF_NETLIST and kavs_amp from cir/kavs_amp.spice) in
four decks (model/decks.py: ac with the fit's probes, among them PG over O1
and the class-AB load against its gate, swing, step, wake),
fits every parameter of model/kavs_amp.va to them (model/fit.py), simulates
the model (build/model/kavs_amp.osdi, from `make model`) in the same decks
and in a 1 kHz duty cycle, runs the model with the committed card of the
corner (model/params/CORNER.lib) in the open-loop deck, writes params.json,
and prints "name = number" figures: the locked row's ugb_err_pct, the other
errors, each beside the transistor and model values, avg_ua_1khz, the fit's
residuals, and card_ugb_err_pct, the committed card against the
transistors.  Exits 1, printing no figure, when a simulation, a measure or
a fit fails, or the corner has no committed card.  Decks, logs and raw
files stay in $SIGNOFF_DIR/tr, $SIGNOFF_DIR/model and $SIGNOFF_DIR/card.
"""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from kavs.measure import (MeasureError, cross_time, dc_gain_db, settling_time,  # noqa: E402
                          time_mean, ugb_pm)
from kavs.post import PostError, read_params  # noqa: E402
from kavs.raw import RawError, read_raw  # noqa: E402
from model import decks  # noqa: E402
from model import fit  # noqa: E402
from model.decks import CL, VCM  # noqa: E402

VA = os.path.join(ROOT, "model", "kavs_amp.va")
OSDI = os.path.join(ROOT, "build", "model", "kavs_amp.osdi")
AMP = os.path.join(ROOT, "cir", "kavs_amp.spice")
CARDS = os.path.join(ROOT, "model", "params")   # the committed cards, CORNER.lib
WAKE_BAND = 1e-3          # V: the specification's 1 mV
SETTLE = 1e-6             # s: settled values are means over the last 1 us
SLEW_TOL = 0.01           # the slew calibration stops within 1% ...
SLEW_TOL_FAIL = 0.03      # ... and fails beyond 3% after SLEW_ITER model runs
SLEW_ITER = 4
SERVO_TOL = 1e-3          # V: a DC servo that misses its level by more has failed


class BenchError(RuntimeError):
    """A simulation, a measure or a fit that failed."""


def git(*args):
    r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    return r.stdout.strip() if r.returncode == 0 else None


def say(msg):
    print("model: " + msg, file=sys.stderr, flush=True)


# ---- the run's environment ----
def environment():
    env = {}
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
              "SIGNOFF_CORNER", "PDK_ROOT"):
        v = os.environ.get(k)
        if not v:
            raise BenchError("%s is not set (run under signoff)" % k)
        env[k] = v
    env["vdd"] = float(env["SIGNOFF_VDD"])
    for k in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP"):
        env[k] = os.environ.get(k, "")
    # the compiled model, and the source it was compiled from (make model)
    if not os.path.isfile(OSDI) or not os.path.isfile(OSDI + ".src"):
        raise BenchError("%s is missing (make model)" % os.path.relpath(OSDI, ROOT))
    with open(VA, "rb") as fh:
        digest = hashlib.sha256(fh.read()).hexdigest()
    with open(OSDI + ".src") as fh:
        if fh.read().split()[:1] != [digest]:
            raise BenchError("%s was compiled from another model/kavs_amp.va (make model)"
                             % os.path.relpath(OSDI, ROOT))
    return env


# ---- kavs_amp for the transistor decks: cir/kavs_amp.spice without its
# .include lines (the run's netlist defines the blocks), and kavs_amp_x, the
# same body with O1 and VPRE as ports and kavs_cs on VDDS ----
def amp_include(path_out):
    with open(AMP) as fh:
        lines = [l for l in fh.read().splitlines() if not re.match(r"\s*\.include\b", l, re.I)]
    head = [k for k, l in enumerate(lines) if re.match(r"\s*\.subckt\s+kavs_amp\s", l, re.I)]
    if len(head) != 1:
        raise BenchError("cir/kavs_amp.spice: no single .subckt kavs_amp")
    h = head[0]
    end = next((k for k in range(h, len(lines)) if re.match(r"\s*\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise BenchError("cir/kavs_amp.spice: kavs_amp has no .ends")
    ports = lines[h].split()[2:]
    body = lines[h + 1:end]
    nets = set()
    variant = [".subckt kavs_amp_x %s %s" % (" ".join(ports), " ".join(decks.EXTRA_PORTS))]
    cs_lines = 0
    for l in body:
        t = l.split(";")[0].split()
        if t and t[0][:1].upper() == "X":
            nets.update(n.upper() for n in t[1:-1])
            if t[-1].lower() == "kavs_cs":
                vpos = _subckt_port(lines_netlist(), "kavs_cs", "VDD")
                t[1 + vpos] = "VDDS"
                t[-1:] = ["PG", "kavs_cs_x"]
                cs_lines += 1
            variant.append(" ".join(t))
        else:
            variant.append(l)
    variant.append(".ends kavs_amp_x")
    if cs_lines != 1:
        raise BenchError("kavs_amp holds %d instances of kavs_cs, the bench expects one" % cs_lines)
    for p in ("O1", "VPRE"):
        if p not in nets:
            raise BenchError("kavs_amp has no net %s to bring out" % p)
    with open(path_out, "w") as fh:
        fh.write("* kavs_amp from cir/kavs_amp.spice, .include lines dropped\n")
        fh.write("\n".join(lines) + "\n\n")
        fh.write("* kavs_cs_x: the run's kavs_cs with the load's gate PG as a port\n")
        fh.write("\n".join(cs_variant(lines_netlist())) + "\n\n")
        fh.write("* kavs_amp_x: kavs_amp with O1, VPRE, the second stage's supply and its\n"
                 "* load's gate PG as ports\n")
        fh.write("\n".join(variant) + "\n")
    return ports


def cs_variant(lines):
    """kavs_cs_x: the run's kavs_cs, its internal net PG (the class-AB load's
    gate) added as a last port."""
    head = [k for k, l in enumerate(lines)
            if len(l.split()) > 1 and l.split()[0].lower() == ".subckt"
            and l.split()[1].lower() == "kavs_cs"]
    if len(head) != 1:
        raise BenchError("the run's netlist defines kavs_cs %d times, the bench expects one"
                         % len(head))
    h = head[0]
    end = next((k for k in range(h, len(lines)) if re.match(r"\s*\.ends\b", lines[k], re.I)),
               None)
    if end is None or h + 1 < len(lines) and lines[h + 1].lstrip().startswith("+"):
        raise BenchError("kavs_cs in the run's netlist: no .ends, or its port list runs on")
    t = lines[h].split()
    if "PG" in (p.upper() for p in t[2:]):
        raise BenchError("kavs_cs has a port PG already")
    body = lines[h + 1:end]
    if not any("PG" in (n.upper() for n in l.split(";")[0].split()[1:]) for l in body):
        raise BenchError("kavs_cs has no net PG (the class-AB load's gate) to bring out")
    return ([".subckt kavs_cs_x %s PG" % " ".join(t[2:])] + body + [".ends kavs_cs_x"])


_NETLIST = []


def lines_netlist():
    if not _NETLIST:
        with open(os.environ["SIGNOFF_NETLIST"]) as fh:
            _NETLIST.extend(fh.read().splitlines())
    return _NETLIST


def _subckt_port(lines, name, port):
    for l in lines:
        t = l.split()
        if len(t) > 2 and t[0].lower() == ".subckt" and t[1].lower() == name:
            up = [p.upper() for p in t[2:]]
            if port in up:
                return up.index(port)
            raise BenchError("%s has no port %s" % (name, port))
    raise BenchError("the run's netlist defines no %s" % name)


# ---- running ngspice: one deck a process, in its own folder ----
def run(folder, name, text, outputs):
    for o in outputs:
        if os.path.exists(os.path.join(folder, o)):
            os.remove(os.path.join(folder, o))
    with open(os.path.join(folder, name + ".spice"), "w") as fh:
        fh.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(folder, name + ".log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", name + ".spice"], cwd=folder, env=env,
                           stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, name + ".log"), errors="replace") as fh:
        errors = [l.strip() for l in fh if re.search(r"\berror\b", l, re.I)]
    where = os.path.relpath(os.path.join(folder, name + ".log"), ROOT)
    if r.returncode != 0:
        raise BenchError("ngspice exited %d on %s (%s)" % (r.returncode, name, where))
    if errors:
        raise BenchError("ngspice reported an error in %s: %s (%s)" % (name, errors[0], where))
    for o in outputs:
        if not os.path.isfile(os.path.join(folder, o)):
            raise BenchError("%s wrote no %s (%s)" % (name, o, where))


def one_plot(folder, name):
    plots = read_raw(os.path.join(folder, name))
    if len(plots) != 1:
        raise BenchError("%s holds %d plots, one expected" % (name, len(plots)))
    return plots[0]


def prepare(folder, env):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"),
                os.path.join(folder, ".spiceinit"))


# ---- the transistor runs ----
def tr_runs(folder, dut, vdd):
    out = {}
    run(folder, "ac", decks.ac(dut, ROOT, vdd), ["ac.raw", "ac.txt", "drv.raw", "ld.raw",
                                                 "v1n.raw", "v1p.raw"])
    op = read_params(os.path.join(folder, "ac.txt"), ["v_out", "v_ib", "i_ib", "v_o1", "v_pre",
                                                      "v_pg"])
    if abs(op["v_out"] - 0.5 * vdd) > SERVO_TOL:
        raise BenchError("ac: the servo left OUT at %.4g V, not VDD/2" % op["v_out"])
    p = one_plot(folder, "ac.raw")
    out["ac"] = dict(op=op, f=p.scale.real, h_out=p.get("h_out"), h_o1=p.get("h_o1"),
                     z_o1=p.get("z_o1"), z_pre=p.get("z_pre"), z_out=p.get("z_out"),
                     h_pg=p.get("h_pg"))
    p = one_plot(folder, "drv.raw")
    out["drv"] = (p.scale, p.get("i_drv"))
    p = one_plot(folder, "ld.raw")
    out["ld"] = (p.scale, p.get("i_ld"))
    p = one_plot(folder, "v1n.raw")
    out["v1n"] = (p.scale, p.get("i_sink"))
    p = one_plot(folder, "v1p.raw")
    out["v1p"] = (p.scale, p.get("i_src"))
    out["swing"] = swing_run(folder, dut, vdd)
    out["step"] = step_run(folder, dut)
    run(folder, "wake", decks.wake(dut, ROOT), ["wake.raw"])
    out["wake"] = one_plot(folder, "wake.raw")
    return out


def swing_run(folder, dut, vdd):
    run(folder, "swing", decks.swing(dut, ROOT, vdd), ["swing.txt"])
    levels = decks.swing_levels(vdd)
    names = ["vo_%d" % k for k in range(len(levels))] + ["gain_%d" % k for k in range(len(levels))]
    r = read_params(os.path.join(folder, "swing.txt"), ["n"] + names)
    for k, v in enumerate(levels):
        if abs(r["vo_%d" % k] - v) > SERVO_TOL:
            raise BenchError("swing: the servo left OUT at %.4g V, not %.4g V"
                             % (r["vo_%d" % k], v))
    return np.array(levels), np.array([r["gain_%d" % k] for k in range(len(levels))])


def step_run(folder, dut):
    run(folder, "step", decks.step(dut, ROOT), ["step.raw"])
    p = one_plot(folder, "step.raw")
    t, v = p.scale, p.get("v(out)")
    rise = fit.slew_rate(t, v, decks.STEP_T1, decks.STEP_T2)
    fall = fit.slew_rate(t, v, decks.STEP_T2, decks.STEP_TSTOP)
    return rise, fall


def wake_figures(p, vdd, kind):
    """W1's wake-up time from EN, its settled OUT and its charge from VDD while
    awake; W2's awake supply (the bias input not counted) and its BIAS_OK's
    rise from EN, where the macro has one."""
    t = p.scale
    t0, ton = decks.WAKE_T0, decks.WAKE_TON
    awake = t <= t0 + ton
    out1 = p.get("v(out1)")
    final = time_mean(t, out1, t0 + ton - SETTLE, t0 + ton)
    t_wake = settling_time(t[awake], out1[awake], final, WAKE_BAND, t0)
    i2 = -p.get("i(vdd2)")
    if kind == "tr":
        i2 = i2 - p.get("i(vds2)")
    i_on = time_mean(t, i2, t0 + ton - 2 * SETTLE, t0 + ton)
    q1 = time_mean(t, -p.get("i(vdd1)"), t0, t0 + ton) * ton
    t_ok = None
    if "v(bok_2)" in p:
        t_ok = cross_time(t, p.get("v(bok_2)"), 0.5 * vdd, rising=True, t_from=t0) - t0
    return dict(t_wake=t_wake, final=final, i_on=i_on, q1=q1, t_ok=t_ok)


# ---- the fit ----
def fit_all(tr, vdd):
    ac = tr["ac"]
    f, op = ac["f"], ac["op"]
    ugb_tr = ugb_pm(f, ac["h_out"])[0]

    # the class-AB load: PG's coupling to O1 (kab, tab), and the load against
    # its gate (s3, its gm/I at PG's DC level, the replica's gate); the
    # replica's current is the second stage's supply with the driver off
    # (O1 at 0 V in the driver's sweep)
    kab, tab, cpl_rms = fit.fit_coupling(f, ac["h_pg"], fit.AC_F_MAX_UGB * ugb_tr)
    vsg_q = vdd - op["v_pg"]
    v, i = tr["ld"]
    vsg, i_ld = vdd - np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    i_ld_q = float(np.interp(vsg_q, vsg[::-1], i_ld[::-1]))
    s3, gm_i3, ld_rms = fit.fit_load(vsg, i_ld, i_ld_q, vsg_q)
    v, i = tr["drv"]
    if abs(v[0]) > 1e-9:
        raise BenchError("the driver's sweep does not start at O1 = 0 V")
    i_rep = float(i[0])
    if not 0 < i_rep < 0.5 * i_ld_q:
        raise BenchError("the load's replica draws %.4g A (the load %.4g A)" % (i_rep, i_ld_q))
    drv = (v, i - i_rep)
    say("class-AB load: kab %.4g, tab %.4g s (rms %.3g); s3 %.4g V, gm/I %.4g /V (rms %.3g); "
        "replica %.4g A" % (kab, tab, cpl_rms, s3, gm_i3, ld_rms, i_rep))
    ab_fixed = dict(gm3=gm_i3 * i_ld_q, kab=kab, tab=tab)

    par, ac_rms, ac_worst = fit.fit_ac(f, ac["h_out"], ac["h_o1"], ac["z_o1"], ac["z_out"], CL,
                                       fixed=ab_fixed)
    say("ac fit: rms %.4g, worst %.4g" % (ac_rms, ac_worst))
    par.update(kab=kab, tab=tab, s3=s3, vsg3=vsg_q, irep=i_rep)
    par["gm1_ac"], par["g1_ac"] = par["gm1"], par["g1"]      # see stage1
    par["v1q"] = op["v_o1"]
    par["v1pre"] = op["v_pre"]
    if not op["i_ib"] > 0 or not op["v_ib"] > 0:
        raise BenchError("ac: no bias input current (%.4g A at %.4g V)" % (op["i_ib"], op["v_ib"]))
    par["ibnom"] = op["i_ib"]
    par["rib"] = op["v_ib"] / op["i_ib"]
    par["rpre"] = fit.precharge_r(ac["z_pre"][0], ac["z_o1"][0])

    # supplies: W2 awake (second stage on VDDS), W3..W5 asleep
    w = tr["wake"]
    t = w.scale
    t0, ton, tstop = decks.WAKE_T0, decks.WAKE_TON, decks.WAKE_TSTOP
    if not t[-1] > tstop - SETTLE:
        raise BenchError("wake: the run stopped at %.4g s" % t[-1])
    t_lo, t_hi = t0 + ton - 2 * SETTLE, t0 + ton
    i_cs = time_mean(t, -w.get("i(vds2)"), t_lo, t_hi) - i_rep     # the load's, replica off
    i_core = time_mean(t, -w.get("i(vdd2)"), t_lo, t_hi)
    ioff = max(time_mean(t, -w.get("i(vdd%d)" % k), tstop - 5 * SETTLE, t[-1]) for k in (3, 4, 5))
    if not ioff > 0:
        raise BenchError("wake: the sleep current is not positive (%.4g A)" % ioff)
    par["ioff"] = ioff
    par["icore"] = i_core
    if not i_core > 0:
        raise BenchError("wake: the core draws no current awake")

    # the first stage's range at v1: its full current out of and into O1 against
    # O1's voltage, each over its value at v1q
    v, i = tr["v1n"]
    lo = v <= op["v_o1"]
    par["vt1n"], par["k1n"], r1n = fit.fit_rail(v[lo], i[lo], float(np.interp(op["v_o1"], v, i)))
    v, i = tr["v1p"]
    hi = v >= op["v_o1"]
    par["vt1p"], par["k1p"], r1p = fit.fit_rail(vdd - v[hi], i[hi],
                                                float(np.interp(op["v_o1"], v, i)))
    say("first-stage range: vt1n %.4g V, k1n %.4g (rms %.3g); vt1p %.4g V, k1p %.4g (rms %.3g)"
        % (par["vt1n"], par["k1n"], r1n, par["vt1p"], par["k1p"], r1p))

    # the driver's weak-inversion slope, from its swept transfer
    s2, drv_rms = fit.fit_driver(*drv, i_cs)
    par["s2"] = s2
    say("driver fit: s2 %.4g V, rms %.3g" % (s2, drv_rms))

    # slew: start from i1max = SR cc; calibrate_slew sets it on the model
    rise, fall = tr["step"]
    par["i1max"] = 0.5 * (rise + fall) * par["cc"]
    stage1(par, vdd)

    # swing: soft limits, with the load current read at OUT = 0.3 V (an
    # estimate first, then i2q from the fitted load's rail factor there)
    levels, gains = tr["swing"]
    sw, sw_rms = fit.fit_swing(levels, gains, vdd, dict(par, i2q=i_cs))
    par.update(sw)
    fp = fit.rail_factor(vdd - VCM, sw["vtp"], sw["kp"])[0]
    # i_cs = i2q fp e^(-lam (VCM - vdd/2)), lam = g2 / (2 i2q): a few fixed-point steps
    par["i2q"] = i_cs / fp
    for _ in range(8):
        lam = par["g2"] / (2.0 * par["i2q"])
        par["i2q"] = i_cs / (fp * math.exp(-lam * (VCM - 0.5 * vdd)))
    say("swing fit: vtn %.4g V, kn %.4g, vtp %.4g V, kp %.4g, rms %.3g dB"
        % (sw["vtn"], sw["kn"], sw["vtp"], sw["kp"], sw_rms))

    # bias state: its switch-on td where W2's core current (all but the second
    # stage) first stays above half its final value; its width tw and lag tb,
    # with cpg, the capacitance the replica's sink pulls down, from W2's
    # second-stage current (load and replica, OUT held still, AB low) over its
    # final value, against the model's load and gate x driven by W2's own O1
    # (fit.load_wake); toff from its fall after EN falls
    wf = wake_figures(w, vdd, "tr")
    n = -w.get("i(vds2)") / (i_cs + i_rep)
    tg = np.linspace(0.0, min(4e-6, decks.WAKE_TAB), 401)
    ng = np.interp(t0 + tg, t, n)
    core = -w.get("i(vdd2)") / i_core
    td = fit.core_start(tg, np.interp(t0 + tg, t, core))
    v1g = np.interp(t0 + tg, t, w.get("v(o1_2)"))
    tw, tb, cpg, lag_rms = fit.fit_load_wake(tg, ng, v1g, td, i_rep, kab, vsg_q, s3, gm_i3)
    par["td"], par["tw"], par["tb"], par["cpg"] = td, tw, tb, cpg
    par["toff"] = fit.fall_toff(t, n, t0 + ton)
    # BIAS_OK: high above the bias state and the start-up clock that the model
    # has when the transistors' flag rises
    if wf["t_ok"] is not None:
        b_ok = float(fit.bias_state_step(np.array([wf["t_ok"]]), td, tw, tb)[0])
        par["bok"] = float(np.clip(b_ok, 0.05, 0.95))
        par["cok"] = 1.0 - math.exp(-wf["t_ok"] / (2.0 * td))
    else:
        par["bok"], par["cok"] = 0.5, 0.0
        say("the transistor macro has no BIAS_OK: bok left at the model's 0.5, cok at 0")
    say("bias state: td %.4g s, tw %.4g s, tb %.4g s; cpg %.4g F; rms %.3g; toff %.4g s; "
        "bok %.3g, cok %.3g" % (td, tw, tb, cpg, lag_rms, par["toff"], par["bok"], par["cok"]))

    # offset: the buffer's settled error, less what the finite gain explains
    a0 = par["gm1_ac"] * par["gm2"] / (par["g1_ac"] * par["g2"])
    par["vos"] = (wf["final"] - VCM) + (VCM - 0.5 * vdd) / a0

    # the load's gm at x = 0 from its fitted gm/I, at the model's i2q
    par["gm3"] = gm_i3 * par["i2q"]

    fit.driver_shape(par["gm2"], par["i2q"], s2)        # FitError if gm2/i2q is out of reach
    fit.driver_shape(par["gm3"], par["i2q"], s3)        # the same for the load
    info = dict(ac_rms=ac_rms, ac_worst=ac_worst, swing_rms_db=sw_rms, lag_rms=lag_rms,
                drv_rms=drv_rms, rail1_rms=max(r1n, r1p), cpl_rms=cpl_rms, ld_rms=ld_rms)
    return par, info, wf


# ---- the model ----
def stage1(par, vdd):
    """gm1 and g1 of the model from the ac fit's, given v1's rails and i1max."""
    par["gm1"], par["g1"] = fit.stage1_at_q(par["gm1_ac"], par["g1_ac"], par["i1max"],
                                            par["v1q"], vdd, par["vt1n"], par["k1n"],
                                            par["vt1p"], par["k1p"])


# as model/kavs_amp.va lists them: first stage, compensation, second stage,
# class-AB load, supply, bias input, wake-up and precharge, BIAS_OK
PARAM_ORDER = ("gm1", "i1max", "tf", "g1", "c1", "v1q", "vos", "vt1n", "k1n", "vt1p", "k1p",
               "cc", "rz",
               "gm2", "s2", "i2q", "g2", "co", "vtn", "kn", "vtp", "kp",
               "gm3", "s3", "kab", "tab", "vsg3", "cpg",
               "icore", "irep", "ioff",
               "rib", "ibnom", "td", "tw", "tb", "toff", "v1pre", "rpre",
               "bok", "cok")


def model_card(par, path):
    missing = [k for k in PARAM_ORDER if k not in par]
    if missing:
        raise BenchError("the fit gave no %s" % ", ".join(missing))
    with open(path, "w") as fh:
        fh.write("* kavs_amp_fit: the Verilog-A model's parameters, fitted at this corner\n")
        fh.write(".model kavs_amp_fit kavs_amp\n")
        for k in PARAM_ORDER:
            fh.write("+ %s=%.9g\n" % (k, par[k]))


def calibrate_slew(folder, dut, par, sr_tr, card, vdd):
    """Scale i1max until the model's mean slew meets the transistors'."""
    for _ in range(SLEW_ITER):
        model_card(par, card)
        rise, fall = step_run(folder, dut)
        ratio = sr_tr / (0.5 * (rise + fall))
        if abs(ratio - 1.0) <= SLEW_TOL:
            return rise, fall
        par["i1max"] *= ratio
        stage1(par, vdd)
    if abs(ratio - 1.0) > SLEW_TOL_FAIL:
        raise fit.FitError("slew calibration: the model's slew is %.1f%% off after %d runs"
                           % (100 * abs(1.0 / ratio - 1.0), SLEW_ITER))
    model_card(par, card)
    return step_run(folder, dut)


def card_ugb(top, env, vdd):
    """UGB and phase margin of the model with the committed card of this
    corner, model/params/CORNER.lib, in the open-loop deck; run in
    $SIGNOFF_DIR/card.  A missing card fails the bench."""
    src = os.path.join(CARDS, env["SIGNOFF_CORNER"] + ".lib")
    if not os.path.isfile(src):
        raise BenchError("no committed card %s for this corner" % os.path.relpath(src, ROOT))
    folder = os.path.join(top, "card")
    prepare(folder, env)
    shutil.copy(src, os.path.join(folder, "card.inc"))
    dut = decks.Dut("model", env["SIGNOFF_HEADER"], ["card.inc"], decks.MODEL_PORTS, OSDI)
    run(folder, "ac", decks.ac(dut, ROOT, vdd), ["ac.raw", "ac.txt"])
    p = one_plot(folder, "ac.raw")
    return ugb_pm(p.scale.real, p.get("h_out"))


def main():
    env = environment()
    vdd = env["vdd"]
    top = env["SIGNOFF_DIR"]
    trdir, mdir = os.path.join(top, "tr"), os.path.join(top, "model")
    prepare(trdir, env)
    prepare(mdir, env)
    ports = amp_include(os.path.join(trdir, "amp.inc"))
    unknown = [p for p in ports if p.upper() not in decks.MODEL_PORTS]
    if unknown:
        raise BenchError("kavs_amp has port(s) %s that the bench does not drive" % ", ".join(unknown))
    dut_tr = decks.Dut("tr", env["SIGNOFF_HEADER"], [env["SIGNOFF_NETLIST"], "amp.inc"], ports)
    card = os.path.join(mdir, "model.inc")
    dut_m = decks.Dut("model", env["SIGNOFF_HEADER"], ["model.inc"], decks.MODEL_PORTS, OSDI)

    # transistors, then the fit
    say("transistor runs at %s" % env["SIGNOFF_CORNER"])
    tr = tr_runs(trdir, dut_tr, vdd)
    par, info, wf_tr = fit_all(tr, vdd)
    ac = tr["ac"]
    ugb_tr, pm_tr = ugb_pm(ac["f"], ac["h_out"])
    gain_tr = dc_gain_db(ac["f"], ac["h_out"])
    rise_tr, fall_tr = tr["step"]

    # the model: slew calibrated, then the same decks and the duty cycle
    say("model runs")
    rise_m, fall_m = calibrate_slew(mdir, dut_m, par, 0.5 * (rise_tr + fall_tr), card, vdd)
    run(mdir, "ac", decks.ac(dut_m, ROOT, vdd), ["ac.raw", "ac.txt"])
    pm_plot = one_plot(mdir, "ac.raw")
    ugb_m, pm_m = ugb_pm(pm_plot.scale.real, pm_plot.get("h_out"))
    gain_m = dc_gain_db(pm_plot.scale.real, pm_plot.get("h_out"))
    run(mdir, "wake", decks.wake(dut_m, ROOT), ["wake.raw"])
    wf_m = wake_figures(one_plot(mdir, "wake.raw"), vdd, "model")
    lv, g_tr = tr["swing"]
    _, g_m = swing_run(mdir, dut_m, vdd)
    run(mdir, "duty", decks.duty(dut_m, ROOT), ["duty.raw"])
    d = one_plot(mdir, "duty.raw")
    tn = decks.DUTY_N * decks.DUTY_TPER
    avg = time_mean(d.scale, -d.get("i(vdd)"), 0.0, tn)
    # asleep: the last 100 us before the second wake
    i_sleep_m = time_mean(d.scale, -d.get("i(vdd)"), decks.DUTY_TPER + decks.DUTY_TEN - 100e-6,
                          decks.DUTY_TPER + decks.DUTY_TEN - 1e-6)
    # each wake in the duty run must settle by READY at its latest (EN + DUTY_TREADY)
    duty_err = max(abs(np.interp(k * decks.DUTY_TPER + decks.DUTY_TEN + decks.DUTY_TREADY,
                                 d.scale, d.get("v(out)")) - wf_m["final"])
                   for k in range(decks.DUTY_N))

    # the committed card of this corner (model/params/CORNER.lib, what users
    # load; CORNER.json, the same parameters, feeds the sequencer's d_cosim
    # cases) in the same open-loop deck, against the transistors of this run
    ugb_card, pm_card = card_ugb(top, env, vdd)

    poles, zero = fit.poles_zero(par, CL)
    fig = [
        ("ugb_err_pct", 100 * abs(ugb_m - ugb_tr) / ugb_tr),
        ("ugb_hz_tr", ugb_tr), ("ugb_hz_model", ugb_m),
        ("pm_err_deg", abs(pm_m - pm_tr)),
        ("pm_deg_tr", pm_tr), ("pm_deg_model", pm_m),
        ("gain_db_tr", gain_tr), ("gain_db_model", gain_m),
        ("slew_err_pct", 100 * max(abs(rise_m - rise_tr) / rise_tr,
                                   abs(fall_m - fall_tr) / fall_tr)),
        ("slew_rise_vus_tr", rise_tr * 1e-6), ("slew_rise_vus_model", rise_m * 1e-6),
        ("slew_fall_vus_tr", fall_tr * 1e-6), ("slew_fall_vus_model", fall_m * 1e-6),
        ("wake_err_pct", 100 * abs(wf_m["t_wake"] - wf_tr["t_wake"]) / wf_tr["t_wake"]),
        ("t_wake_us_tr", wf_tr["t_wake"] * 1e6), ("t_wake_us_model", wf_m["t_wake"] * 1e6),
        ("t_bias_ok_us_model", wf_m["t_ok"] * 1e6),
        ("idd_on_ua_tr", wf_tr["i_on"] * 1e6), ("idd_on_ua_model", wf_m["i_on"] * 1e6),
        ("q_wake_err_pct", 100 * abs(wf_m["q1"] - wf_tr["q1"]) / wf_tr["q1"]),
        ("idd_off_na_tr", par["ioff"] * 1e9), ("idd_off_na_model", i_sleep_m * 1e9),
        ("swing_err_db", float(np.max(np.abs(g_m - g_tr)))),
        ("gain_lo_db_tr", g_tr[0]), ("gain_lo_db_model", g_m[0]),
        ("gain_hi_db_tr", g_tr[-1]), ("gain_hi_db_model", g_m[-1]),
        ("avg_ua_1khz", avg * 1e6),
        ("duty_err_mv", duty_err * 1e3),
        ("fp1_hz", poles[0]), ("fp2_hz", poles[1]), ("fz_hz", zero),
        ("fab_p_hz", fit.ab_doublet(par)[0]), ("fab_z_hz", fit.ab_doublet(par)[1]),
        ("kab", par["kab"]), ("tab_us", par["tab"] * 1e6),
        ("ac_fit_rms", info["ac_rms"]), ("lag_fit_rms", info["lag_rms"]),
        ("swing_fit_rms_db", info["swing_rms_db"]), ("drv_fit_rms", info["drv_rms"]),
        ("rail1_fit_rms", info["rail1_rms"]),
        ("ab_coupling_fit_rms", info["cpl_rms"]), ("load_fit_rms", info["ld_rms"]),
    ]
    # the committed card's figures stay out of params.json, which records this
    # run's own fit
    card_fig = [
        ("card_ugb_err_pct", 100 * abs(ugb_card - ugb_tr) / ugb_tr),
        ("card_ugb_hz", ugb_card),
        ("card_pm_err_deg", abs(pm_card - pm_tr)),
        ("card_pm_deg", pm_card),
    ]
    if wf_tr["t_ok"] is not None:
        fig.insert(fig.index(("t_bias_ok_us_model", wf_m["t_ok"] * 1e6)),
                   ("t_bias_ok_us_tr", wf_tr["t_ok"] * 1e6))
    for k, v in fig + card_fig:
        if not math.isfinite(v):
            raise BenchError("figure %s is not finite" % k)
    with open(os.path.join(top, "params.json"), "w") as fh:
        head = git("rev-parse", "HEAD")
        json.dump({"generated_by": "model/bench.py",
                   "commit": head,
                   "commit_dirty": (bool(git("status", "--porcelain", "--untracked-files=no"))
                                    if head else None),
                   "corner": env["SIGNOFF_CORNER"], "process": env["SIGNOFF_PROCESS"],
                   "vdd": vdd, "temp": float(env["SIGNOFF_TEMP"]) if env["SIGNOFF_TEMP"] else None,
                   "core": ("extracted" if any("kavs_core, extracted" in l for l in lines_netlist())
                            else "schematic"),
                   "params": {k: par[k] for k in PARAM_ORDER},
                   "figures": dict(fig)}, fh, indent=1, sort_keys=True)
        fh.write("\n")
    for k, v in fig + card_fig:
        print("%s = %.6g" % (k, v))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError, MeasureError, PostError, RawError, ValueError,
            OSError) as e:
        say("FAILED: %s" % e)
        sys.exit(1)
