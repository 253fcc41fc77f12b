#------------------------------------------------------------------------------
# seq_model.py  -  the sequencer's bench around the model: run and check
#------------------------------------------------------------------------------
"""The model bench of `make logic`: python3 tb/seq_model.py, from the root.

For each fitted parameter set model/params/CORNER.json (parameters, vdd,
temp): copies the template tb/seq_model.spice into OUT/CORNER/, writes
seq_model_set.inc beside it (.param vdd, t_es; .options temp; the .model card
by model/bench.py's model_card), runs ngspice from the project root, and
checks seq_model.raw against the cases below.  Needs
build/model/kavs_amp.osdi compiled from model/kavs_amp.va (make model) and
build/seq/kavs_seqm.vvp (make logic compiles it).

A failure is counted, per case, for each:
  READY rising with OUT more than 1 mV from its settled value, or OUT leaving
    that band while READY stays high in the case's window
  READY high with EN or BIAS_OK low for longer than GRACE
  PRE not high GRACE after an EN rise
  READY rising with PRE high, with no PRE fall since the last EN rise, or
    less than half a clock period after PRE's fall (the same clock edge)
  READY rising while the bench's bias input is off
  an expected READY that never comes, a second READY in one window, a READY
    where the case expects none
  a case that cannot be read: no run, a vector missing, a measure that fails,
    OUT not settled at the run's end, case 12's BIAS_OK not just before an edge
  PRE high or READY low at the run's end in a case that expects a READY (its
    settled OUT is not the awake buffer's: OUT is then not checked)
and, for a whole run, each message of d_cosim or the Icarus shim about its
timing, and each pair of inputs that can change an output (a clock rise, an
EN edge, a reset fall, a BIAS_OK fall while its EN is high) within 1.5 ns of
each other but not at one time: ngspice 45's d_cosim can drop the first one's
output (doc/failures.md).  The check is kavs.post's dcosim_scan, which the
wake and sequencer cases benches' post scripts run too.
Prints a table a set, then model_cosim_failures = N, and the worst OUT error
at READY and smallest margin when they measured.  Exit status 1 only when
the bench cannot start (a build missing); failures are figures.
"""

import argparse
import glob
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from kavs.measure import MeasureError, time_mean, value_at  # noqa: E402
from kavs.post import PostError, crossings, dcosim_scan, read_params  # noqa: E402
from kavs.raw import RawError, read_raw  # noqa: E402
from model.bench import BenchError, model_card  # noqa: E402

DECK = os.path.join(ROOT, "tb", "seq_model.spice")
VA = os.path.join(ROOT, "model", "kavs_amp.va")
OSDI = os.path.join(ROOT, "build", "model", "kavs_amp.osdi")
VVP = os.path.join(ROOT, "build", "seq", "kavs_seqm.vvp")   # the path the deck names

BAND = 1e-3          # V: the specification's 1 mV
SETTLE = 1e-6        # s: settled OUT is its mean over the run's last 1 us ...
DRIFT = 0.1e-3       # V: ... over which it may move at most a tenth of the band
GRACE = 20e-9        # s: bridges and d_cosim take 2 to 4 ns; the model's BIAS_OK ps
ES_BEFORE = 20e-9    # s: case 12's BIAS_OK aimed this far before a clock edge ...
ES_WINDOW = (5e-9, 60e-9)   # ... and must land within this before it

# ---- the cases, as tb/seq_model.spice builds them ----
# en: EN's (rise, fall) times by seq_model.txt's names (None: stays high);
# ib: the bias input's (on, off) times (0: from the start); windows: (from,
# to) in which exactly one READY must rise; a READY outside them fails.
ON = [("0", None)]
CASES = [
    (1, "OUT 0 V, EN 10 ns after an edge", [("t_ea", None)], ON, [("t_ea", "tstop")]),
    (2, "OUT VDD, EN 10 ns after an edge", [("t_ea", None)], ON, [("t_ea", "tstop")]),
    (3, "OUT 0 V, EN 10 ns before an edge", [("t_eb", None)], ON, [("t_eb", "tstop")]),
    (4, "OUT VDD, EN 10 ns before an edge", [("t_eb", None)], ON, [("t_eb", "tstop")]),
    (5, "OUT 0 V, EN mid-cycle", [("t_em", None)], ON, [("t_em", "tstop")]),
    (6, "OUT VDD, EN mid-cycle", [("t_em", None)], ON, [("t_em", "tstop")]),
    (7, "IBIAS absent", [("t_ea", None)], [], []),
    (8, "IBIAS late, off 1 us, back", [("t_ea", None)], [("t_ib", "t_int"), ("t_ret", None)],
     [("t_ib", "t_int"), ("t_ret", "tstop")]),
    (9, "OUT VDD, EN low 100 ns in the wake", [("t_ea", "t_off9"), ("t_on9", None)], ON,
     [("t_on9", "tstop")]),
    (10, "EN falls with PRE high", [("t_ea", "t_off10")], ON, []),
    (11, "EN falls after PRE, before READY", [("t_ea", "t_off11")], ON, []),
    (12, "OUT 0 V, BIAS_OK just before an edge", [("t_es", None)], ON, [("t_es", "tstop")]),
    (13, "OUT VDD, BIAS_OK just before an edge", [("t_es", None)], ON, [("t_es", "tstop")]),
]
TIMES = ("vdd", "vin", "tclk", "t_ea", "t_eb", "t_em", "t_es", "t_ib", "t_int", "t_ret",
         "t_off9", "t_on9", "t_off10", "t_off11", "tstop")


class CaseError(ValueError):
    """A case that cannot be read."""


def osdi_ok():
    """The compiled model exists and was compiled from model/kavs_amp.va."""
    if not (os.path.isfile(OSDI) and os.path.isfile(OSDI + ".src")):
        return "build/model/kavs_amp.osdi is missing (make model)"
    with open(VA, "rb") as fh:
        digest = hashlib.sha256(fh.read()).hexdigest()
    with open(OSDI + ".src") as fh:
        if fh.read().split()[:1] != [digest]:
            return "build/model/kavs_amp.osdi was compiled from another model/kavs_amp.va"
    return None


# ---- one parameter set: its folder, its deck, its run ----
def prepare(pset, folder):
    """Writes the deck and its set file; returns (name, vdd, temp)."""
    with open(pset) as fh:
        d = json.load(fh)
    name = os.path.splitext(os.path.basename(pset))[0]
    vdd, temp, par = d.get("vdd"), d.get("temp"), d.get("params")
    if not isinstance(vdd, (int, float)) or not vdd > 0 or not isinstance(temp, (int, float)):
        raise CaseError("%s: no vdd or temp" % pset)
    # case 12: EN placed so that BIAS_OK, t_bias_ok_us_model after EN (the model
    # bench's wake deck), rises ES_BEFORE before the first edge 0.5 us on
    t_ok = d.get("figures", {}).get("t_bias_ok_us_model")
    if not isinstance(t_ok, (int, float)) or not t_ok > 0:
        raise CaseError("%s: no figure t_bias_ok_us_model, to place case 12" % pset)
    tclk = 500e-9
    k = math.ceil((0.5e-6 + t_ok * 1e-6 + ES_BEFORE) / tclk)
    t_es = k * tclk - ES_BEFORE - t_ok * 1e-6
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    shutil.copy(DECK, folder)
    card = os.path.join(folder, "card.inc")
    model_card(dict(par or {}), card)
    with open(card) as fh:
        body = fh.read()
    os.remove(card)
    with open(os.path.join(folder, "seq_model_set.inc"), "w") as fh:
        fh.write("* the fitted parameter set %s: its supply, temperature and card\n" % name)
        fh.write(".param vdd=%.6g\n.param t_es=%.6g\n.options temp=%.6g\n" % (vdd, t_es, temp))
        fh.write(body)
    return name, vdd, temp


def simulate(folder):
    """ngspice from the project root; its log beside the deck."""
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", os.path.join(folder, "seq_model.spice")],
                           cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise CaseError("ngspice exited %d (see %s)" % (r.returncode,
                                                        os.path.join(folder, "ngspice.log")))
    for f in ("seq_model.raw", "seq_model.txt"):
        if not os.path.isfile(os.path.join(folder, f)):
            raise CaseError("ngspice wrote no %s" % f)


# ---- logic levels as intervals ----
def edges(t, v, lvl):
    """[(time, rising)] of v through lvl."""
    return crossings(t, v, lvl)


def highs(t, v, lvl):
    """Intervals [(a, b)] in which v >= lvl."""
    out, start = [], (t[0] if v[0] >= lvl else None)
    for x, up in edges(t, v, lvl):
        if up:
            start = x
        elif start is not None:
            out.append((start, x))
            start = None
    if start is not None:
        out.append((start, t[-1]))
    return out


def union(spans):
    """The union of intervals, as sorted disjoint intervals."""
    out = []
    for a, b in sorted(spans):
        if out and a <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], b))
        else:
            out.append((a, b))
    return out


def inside(x, spans):
    return any(a <= x < b for a, b in spans)


def overlap(spans_a, spans_b):
    """Intersections of two lists of intervals."""
    out = []
    for a0, a1 in spans_a:
        for b0, b1 in spans_b:
            lo, hi = max(a0, b0), min(a1, b1)
            if hi > lo:
                out.append((lo, hi))
    return sorted(out)


def last_exit(t, v, final, t0, t1):
    """Last time in t0..t1 that v left |v - final| <= BAND (t0 if never out)."""
    keep = (t >= t0) & (t <= t1)
    tw, ew = t[keep], np.abs(v[keep] - final)
    out = np.nonzero(ew > BAND)[0]
    if out.size == 0:
        return t0
    j = int(out[-1])
    if j + 1 >= tw.size:
        return tw[j]
    a = (ew[j] - BAND) / (ew[j] - ew[j + 1])
    return float(tw[j] + a * (tw[j + 1] - tw[j]))


# ---- the checks of one case ----
def check_case(case, p, prm):
    """(failures, messages, figures): figures a list of (ready_s, err_V, margin_s)."""
    k, _, en_s, ib_s, win_s = case
    t = np.asarray(p.scale, dtype=float)
    tclk, lvl = prm["tclk"], 0.5 * prm["vdd"]
    tstop = prm["tstop"]
    T = dict(prm, **{"0": 0.0})

    def at(n):
        return tstop if n is None else T[n]

    out = np.asarray(p.get("o%d" % k), dtype=float)
    en = np.asarray(p.get("en%d" % k), dtype=float)
    pre = np.asarray(p.get("pre%d" % k), dtype=float)
    rdy = np.asarray(p.get("rdy%d" % k), dtype=float)
    ok = np.asarray(p.get("ok%d" % k), dtype=float)
    if t[-1] < tstop - 1e-12:
        raise CaseError("the run ends at %.4g s, before tstop" % t[-1])
    fails, msgs, figs = 0, [], []

    def fail(msg):
        nonlocal fails
        fails += 1
        msgs.append(msg)

    # the schedule seen at the pins must be the case's
    en_hi = highs(t, en, lvl)
    want = [(at(a), at(b)) for a, b in en_s]
    if len(en_hi) != len(want) or any(abs(a - c) > 5e-9 or abs(b - d) > 5e-9
                                      for (a, b), (c, d) in zip(en_hi, want)):
        raise CaseError("EN is not the case's: %s" % en_hi)
    ib_on = [(at(a), at(b)) for a, b in ib_s]
    windows = [(at(a), at(b)) for a, b in win_s]
    ok_hi = highs(t, ok, lvl)
    rises = [x for x, up in edges(t, rdy, lvl) if up]
    rdy_hi = highs(t, rdy, lvl)
    pre_falls = [x for x, up in edges(t, pre, lvl) if not up]

    # settled OUT: the run's last 1 us, with EN high and the bias on; it is the
    # awake buffer's only with PRE low and READY high there
    final = None
    if windows:
        keep = t >= tstop - SETTLE
        if np.ptp(out[keep]) > DRIFT:
            raise CaseError("OUT moves %.3g mV over the last 1 us: not settled"
                            % (np.ptp(out[keep]) * 1e3))
        if np.max(pre[keep]) > lvl or np.min(rdy[keep]) < lvl:
            fail("PRE high or READY low over the last 1 us: no settled OUT to check against")
        else:
            final = time_mean(t, out, tstop - SETTLE, tstop)

    # PRE high at every EN rise
    for a, _ in en_hi:
        if a > t[0] and not value_at(t, pre, min(a + GRACE, tstop)) > lvl:
            fail("PRE not high %.0f ns after EN's rise at %.4f us" % (GRACE * 1e9, a * 1e6))

    # READY high with EN or BIAS_OK low, longer than GRACE
    low = []
    for spans in (en_hi, ok_hi):
        edges_ = [t[0]] + [x for s in spans for x in s] + [t[-1]]
        gaps = [(edges_[2 * i], edges_[2 * i + 1]) for i in range(len(edges_) // 2)]
        low += [(a, b) for a, b in gaps if b > a]
    for a, b in overlap(rdy_hi, union(low)):
        if b - a > GRACE:
            fail("READY high with EN or BIAS_OK low, %.4f to %.4f us" % (a * 1e6, b * 1e6))

    for y in rises:
        # PRE low, fallen in this wake and on an earlier clock edge
        t_en = max([a for a, _ in en_hi if a <= y] or [t[0]])
        fell = [x for x in pre_falls if t_en <= x <= y]
        if value_at(t, pre, y) > lvl or not fell:
            fail("READY rose at %.4f us before PRE fell" % (y * 1e6))
        elif y - fell[-1] < 0.5 * tclk:
            fail("READY rose at %.4f us, %.0f ns after PRE fell: the same clock edge"
                 % (y * 1e6, (y - fell[-1]) * 1e9))
        # the bias input on
        if not inside(y, ib_on):
            fail("READY rose at %.4f us without the bias input" % (y * 1e6))
        # expected?
        w = [(a, b) for a, b in windows if a <= y < b]
        if not w:
            fail("READY rose at %.4f us where the case expects none" % (y * 1e6))
            continue
        a, b = w[0]
        if final is None:
            continue
        # OUT within 1 mV of its settled value from the rise to the window's
        # end or READY's fall
        fall = [e for _, e in rdy_hi if e > y]
        end = min([b] + fall[:1])
        err = abs(value_at(t, out, y) - final)
        keep = (t >= y) & (t <= end)
        worst = max([err] + list(np.abs(out[keep] - final)))
        margin = y - last_exit(t, out, final, a, y)
        figs.append((y - a, err, margin))
        if err > BAND:
            fail("READY rose at %.4f us with OUT %.3f mV from settled" % (y * 1e6, err * 1e3))
        elif worst > BAND:
            fail("OUT %.3f mV from settled while READY high after %.4f us"
                 % (worst * 1e3, y * 1e6))

    # one READY in each window
    for a, b in windows:
        n = len([y for y in rises if a <= y < b])
        if n == 0:
            fail("no READY from %.4f to %.4f us" % (a * 1e6, b * 1e6))
        elif n > 1:
            fail("%d READY rises from %.4f to %.4f us" % (n, a * 1e6, b * 1e6))

    # case 12, 13: BIAS_OK must land just before an edge, or the case tested nothing
    if en_s[0][0] == "t_es":
        r = [a for a, _ in ok_hi if a > T["t_es"]]
        if not r:
            raise CaseError("BIAS_OK never rises")
        lead = math.ceil(r[0] / tclk) * tclk - r[0]
        if not ES_WINDOW[0] <= lead <= ES_WINDOW[1]:
            raise CaseError("BIAS_OK rose %.1f ns before an edge, not %.0f to %.0f ns"
                            % (lead * 1e9, ES_WINDOW[0] * 1e9, ES_WINDOW[1] * 1e9))
        msgs.append("BIAS_OK %.1f ns before an edge" % (lead * 1e9))
    return fails, msgs, figs


def cosim_checks(folder):
    """Messages about the co-simulation's timing (kavs.post.dcosim_scan): d_cosim's
    and the shim's own in ngspice.log, and pairs of output-changing inputs too
    close in seq_model_events.txt (the deck's eprint of every d_cosim input)."""
    inputs = (["clk", "rst_n"] + ["d_en%d" % c[0] for c in CASES]
              + ["d_ok%d" % c[0] for c in CASES])
    return dcosim_scan(os.path.join(folder, "seq_model_events.txt"),
                       os.path.join(folder, "ngspice.log"), inputs)


def column(figs, i, scale, fmt):
    """One figure of each READY of a case, scaled, or '-' for none."""
    return " ".join(fmt % (x[i] * scale) for x in figs) or "-"


def run_set(pset, top):
    """Runs and checks one parameter set; prints its table; returns (failures, figures)."""
    base = os.path.splitext(os.path.basename(pset))[0]
    folder = os.path.join(top, base)
    try:
        name, vdd, temp = prepare(pset, folder)
        simulate(folder)
        plots = read_raw(os.path.join(folder, "seq_model.raw"))
        tran = [p for p in plots if p.plotname.lower().startswith("transient")]
        if len(tran) != 1:
            raise CaseError("seq_model.raw holds %d transient plots, not one" % len(tran))
        prm = read_params(os.path.join(folder, "seq_model.txt"), TIMES)
    except (CaseError, BenchError, PostError, RawError, OSError, ValueError) as e:
        print("%s: cannot run: %s; every case fails" % (base, e))
        return len(CASES), []
    try:
        trouble = cosim_checks(folder)
    except (CaseError, OSError, ValueError) as e:
        trouble = ["co-simulation cannot be checked: %s" % e]
    print("%s (vdd %.2f V, %.0f C): READY from its window's start, OUT error at READY, "
          "margin after OUT's last exit from 1 mV" % (name, vdd, temp))
    for m in trouble:
        print("  co-simulation: %s" % m)
    print("  %-3s %-38s %-18s %-16s %-16s %s" % ("", "case", "ready_us", "err_mv", "margin_us",
                                              "failures"))
    total, figs = len(trouble), []
    for case in CASES:
        try:
            n, msgs, f = check_case(case, tran[0], prm)
        except (CaseError, MeasureError, RawError, PostError, ValueError) as e:
            n, msgs, f = 1, ["cannot be read: %s" % e], []
        total += n
        figs += f
        print("  %-3d %-38s %-18s %-16s %-16s %d" % (case[0], case[1], column(f, 0, 1e6, "%.3f"),
                                                   column(f, 1, 1e3, "%.2g"),
                                                   column(f, 2, 1e6, "%.3f"), n))
        for m in msgs:
            print("        %s" % m)
    print("  %s: %d failures" % (name, total))
    return total, figs


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join("build", "seq", "model"),
                    help="run folder, one sub-folder a parameter set")
    ap.add_argument("sets", nargs="*", help="parameter sets (default model/params/*.json)")
    a = ap.parse_args()
    sets = a.sets or sorted(glob.glob(os.path.join(ROOT, "model", "params", "*.json")))
    missing = osdi_ok()
    if missing is None and not os.path.isfile(VVP):
        missing = "build/seq/kavs_seqm.vvp is missing (make logic compiles it)"
    if missing is None and not sets:
        missing = "no parameter set in model/params"
    if missing:
        print("seq_model: %s" % missing, file=sys.stderr)
        return 1
    failures, figs = 0, []
    for s in sets:
        n, f = run_set(s, os.path.abspath(a.out))
        failures += n
        figs += f
    print("model_cosim_failures = %d" % failures)
    if figs:
        print("model_ready_err_mv = %.4g" % (max(f[1] for f in figs) * 1e3))
        print("model_ready_margin_us = %.4g" % (min(f[2] for f in figs) * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
