#------------------------------------------------------------------------------
# post.py  -  the benches' post script: raw files in, figures out
#------------------------------------------------------------------------------
"""Post script of the ngspice benches: python3 -m kavs.post BENCH DIR."""

import math
import os
import re
import sys

import numpy as np

from .measure import (MeasureError, cross_time, dc_gain_db, gain_margin, knee_gds,
                      max_after, settling_time, time_mean, ugb_pm, value_at, worst)
from .raw import RawError, read_raw

SETTLE_WINDOW = 1e-6      # s: the run's last 1 us gives the settled values
WAKE_BAND = 1e-3          # V: the wake specification's 1 mV
BIAS_BAND = 0.01          # of each bias line's final value
KNEE_GDS = (0.5, 2.0)     # knee: gds within 2x its value at VDS = 0.5 V
NCASES = 4


class PostError(ValueError):
    """A bench's output that does not meet its contract."""


def read_params(path, required):
    """'name = number' lines of a bench's parameter file, as a dict.

    Blank lines and lines starting with '#' are skipped; any other line that
    is not 'name = number', a name given twice or a required name missing
    raises PostError.
    """
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as e:
        raise PostError("%s: %s" % (path, e.strerror)) from None
    out = {}
    for n, line in enumerate(lines, 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = re.fullmatch(r"([A-Za-z_]\w*)\s*=\s*(\S+)", s)
        if m is None:
            raise PostError("%s:%d: not 'name = number': %r" % (path, n, line))
        try:
            value = float(m.group(2))
        except ValueError:
            raise PostError("%s:%d: not a number: %r" % (path, n, m.group(2))) from None
        if not math.isfinite(value):
            raise PostError("%s:%d: not finite: %r" % (path, n, m.group(2)))
        key = m.group(1).lower()
        if key in out:
            raise PostError("%s:%d: '%s' given twice" % (path, n, key))
        out[key] = value
    missing = [k for k in required if k not in out]
    if missing:
        raise PostError("%s: lacks %s" % (path, ", ".join(missing)))
    return out


def _plots(path):
    if not os.path.isfile(path):
        raise PostError("%s: no such file" % path)
    return read_raw(path)


def _only(plots, path, kind):
    if len(plots) != 1:
        raise PostError("%s: holds %d plots, the bench writes one %s plot"
                        % (path, len(plots), kind))
    return plots[0]


def _is_tran(p):
    return p.names[0] == "time"


def _tran(p, path):
    if not _is_tran(p) or p.flags != "real":
        raise PostError("%s: plot '%s' is not a real transient plot (scale '%s')"
                        % (path, p.plotname, p.names[0]))
    return p.scale


# Vector names are matched case-insensitively, and a bare name such as 'vbn'
# also finds ngspice's 'v(vbn)' (kavs.raw.Plot.find).

def bench_ac(d):
    """DIR/ac.raw: exactly one AC plot, frequency (scale), h_ol (open-loop gain
    INP to OUT) and h_buf (loop gain of the 0.3 V unity-gain buffer), both in
    positive sense; two DC plots, icb and ipb, the buffer's output-side
    cascodes XMCB and XMPB as replicas at its node voltages, swept in |VDS|.
    DIR/ac.txt: vds_cb, vsd_pb, their |VDS| in the buffer.

    Prints gain_db, ugb_hz, pm_deg (h_ol), ugb_buf_hz, pm_buf_deg, gain_buf_db
    (h_buf), casc_n_mv, casc_p_mv (|VDS| - knee of each).
    """
    path = os.path.join(d, "ac.raw")
    plots = _plots(path)
    acs = [p for p in plots if p.names and p.names[0] == "frequency"]
    if len(acs) != 1:
        raise PostError("%s: holds %d AC plots, the bench writes one" % (path, len(acs)))
    p = acs[0]
    if p.flags != "complex":
        raise PostError("%s: plot '%s' is not an AC plot" % (path, p.plotname))
    icb, ipb = _replica(plots, "icb", path), _replica(plots, "ipb", path)
    stray = [q.plotname for q in plots if q is not p and "icb" not in q and "ipb" not in q]
    if stray:
        raise PostError("%s: unexpected plots: %s" % (path, ", ".join(stray)))
    prm = read_params(os.path.join(d, "ac.txt"), ("vds_cb", "vsd_pb"))
    f = p.scale
    h_ol, h_buf = p.get("h_ol"), p.get("h_buf")
    ugb, pm = ugb_pm(f, h_ol)
    ugb_b, pm_b = ugb_pm(f, h_buf)
    kn = knee_gds(icb[0], icb[1], *KNEE_GDS)
    kp = knee_gds(ipb[0], ipb[1], *KNEE_GDS)
    return [("gain_db", dc_gain_db(f, h_ol)), ("ugb_hz", ugb), ("pm_deg", pm),
            ("ugb_buf_hz", ugb_b), ("pm_buf_deg", pm_b), ("gain_buf_db", dc_gain_db(f, h_buf)),
            ("casc_n_mv", (prm["vds_cb"] - kn) * 1e3), ("casc_p_mv", (prm["vsd_pb"] - kp) * 1e3)]


# ---- d_cosim's input timing ----
# ngspice 45's d_cosim can drop an output change still pending within its delay
# (1 ns in every deck) when another input that changes an output reaches it 0.1
# to 0.6 ns later ("Design failures", 39).  A bench that runs the sequencer in
# d_cosim writes every input event d_cosim saw (eprint of its input nets) and
# its ngspice log; the bench fails on either of:
#   - two output-changing inputs (a clock rise, an EN edge, a reset fall, a
#     BIAS_OK fall while its case's EN and reset are high) at different times
#     less than DCOSIM_GUARD apart;
#   - a message of d_cosim or of the Icarus shim about its timing in the log.
# A log that cannot be read, or that holds no finished transient, fails too.
DCOSIM_DELAY = 1e-9               # s: d_cosim's delay, as every deck sets it
DCOSIM_GUARD = 1.5 * DCOSIM_DELAY # two output-changing inputs at least this far apart
COSIM_TROUBLE = ("time reversal", "impossible delay", "event is in the past",
                 "output in the past", "behind vtime", "mismatched xspice/co-simulator",
                 "queue overflow")
RUN_DONE = "no. of data rows"     # ngspice's line after a finished analysis


def read_events(path):
    """(names, rows, messages) of an eprint table: the input nets' names in lower
    case, [(time, [state, ...])] with each state as eprint writes it ('0s',
    '1s', ...), and the lines of its Messages section (XSPICE's event messages)."""
    try:
        with open(path, errors="replace") as fh:
            lines = fh.read().splitlines()
    except OSError as e:
        raise PostError("%s: %s" % (path, e.strerror)) from None
    try:
        k = next(i for i, l in enumerate(lines) if l.strip() == "Time or Step")
    except StopIteration:
        raise PostError("%s: no eprint table" % path) from None
    names = []
    for l in lines[k + 1:]:
        if not l.strip():
            break
        names.append(l.strip().lower())
    rows, messages, part = [], [], "rows"
    for n, l in enumerate(lines[k + 1 + len(names):], k + 2 + len(names)):
        f = l.split()
        if l.strip().startswith("****"):
            part = l.strip("* \t").lower()
            continue
        if not f or part == "statistics":
            continue
        if part == "messages":
            messages.append(l.strip())
            continue
        if part != "rows":
            raise PostError("%s:%d: an unknown section %r" % (path, n, part))
        try:
            x = float(f[0])
        except ValueError:
            raise PostError("%s:%d: not an event row: %r" % (path, n, l)) from None
        if len(f) != len(names) + 1 or not math.isfinite(x):
            raise PostError("%s:%d: not an event row of %d inputs: %r" % (path, n, len(names), l))
        if rows and x < rows[-1][0]:
            raise PostError("%s:%d: time goes back" % (path, n))
        rows.append((x, f[1:]))
    if not names or len(rows) < 2:
        raise PostError("%s: %d inputs, %d rows" % (path, len(names), len(rows)))
    return names, rows, messages


def _hot(names, old, new):
    """True if the change from state list old to new can change a sequencer's output."""
    val = dict(zip(names, new))
    for n, a, b in zip(names, old, new):
        if a == b:
            continue
        rise, fall = b.startswith("1"), b.startswith("0")
        if n == "clk" and rise or n == "rst_n" and fall or n.startswith("d_en"):
            return True
        if n.startswith("d_ok") and fall:
            en = val.get("d_en" + n[4:], "1")
            if en.startswith("1") and val.get("rst_n", "1").startswith("1"):
                return True
    return False


def dcosim_scan(events_path, log_path, inputs):
    """Hazards of a d_cosim run, as messages (none: clean).  events_path: the
    deck's eprint of d_cosim's input nets, which must be exactly `inputs`
    (lower case, in order); log_path: ngspice's log of the run.  Raises
    PostError if either cannot be read or the log holds no finished run."""
    try:
        with open(log_path, errors="replace") as fh:
            log = fh.read()
    except OSError as e:
        raise PostError("ngspice's log %s cannot be read: %s" % (log_path, e.strerror)) from None
    if RUN_DONE not in log.lower():
        raise PostError("ngspice's log %s holds no finished run" % log_path)
    out = ["ngspice: %s" % line.strip() for line in log.splitlines()
           if any(k in line.lower() for k in COSIM_TROUBLE)]
    names, rows, messages = read_events(events_path)
    out += ["event message: %s" % m for m in messages]
    if names != [n.lower() for n in inputs]:
        raise PostError("%s: inputs %s, the bench's are %s"
                        % (events_path, " ".join(names), " ".join(inputs)))
    hot = [t1 for (_, v0), (t1, v1) in zip(rows, rows[1:]) if _hot(names, v0, v1)]
    for a, b in zip(hot, hot[1:]):
        if 0 < b - a < DCOSIM_GUARD:
            out.append("inputs at %.6f and %.6f us, %.3f ns apart: d_cosim may drop an output"
                       % (a * 1e6, b * 1e6, (b - a) * 1e9))
    return out


def _cosim_clean(d, events, inputs):
    """Fails the bench (PostError) on any d_cosim hazard of DIR/events and DIR/run.log
    (the log signoff keeps of the bench's ngspice run)."""
    found = dcosim_scan(os.path.join(d, events), os.path.join(d, "run.log"), inputs)
    if found:
        raise PostError("d_cosim: %s" % "; ".join(found[:3])
                        + ("; and %d more" % (len(found) - 3) if len(found) > 3 else ""))


def _seq_inputs(n):
    """d_cosim's input nets of a bench with n sequencers, in the decks' order."""
    return (["clk", "rst_n"] + ["d_en%d" % k for k in range(1, n + 1)]
            + ["d_ok%d" % k for k in range(1, n + 1)])


def bench_wake(d):
    """DIR/wake.raw: exactly one transient plot, time and for k = 1..K en{k},
    out{k}, ready{k}, pre{k}, fa{k}, fb{k}, tail{k} (the first stage's fold
    nodes and the pair's tail and n-well).  DIR/wake.txt: vdd, vin (the ideal
    source behind INP's impedance) and t_en1 .. t_enK, each case's EN edge (K
    the number given, from 1 on); or en and t_en, one edge for four cases.
    DIR/wake_events.txt: the deck's eprint of d_cosim's inputs (clk, rst_n,
    d_en1 .. d_enK, d_ok1 .. d_okK); DIR/run.log: ngspice's log.  Any d_cosim
    hazard in them (dcosim_scan) fails the bench.

    Per case, timed from its own t_en, with settled values the time averages
    over the run's last 1 us:
      t_wake        out{k} into +-1 mV of its settled value
      t_ready       first rise of ready{k} through vdd/2
      ready_err     |out{k} at t_ready - settled|
      ready_margin  t_ready - t_wake
      t_pre         first fall of pre{k} through vdd/2
      fold_peak     max of fa{k} and fb{k} above their settled values, from t_pre
      out_err       |settled out{k} - vin|: the woken buffer against its input,
                    not against its own final value (design review FC-7)
    Prints the worst case of each (ready_margin_us the least, the others the
    greatest): t_wake_us, t_ready_us, ready_err_mv, ready_margin_us,
    fold_peak_mv, t_pre_us, wake_case (the case of the worst t_wake) and
    out_err_mv; then for each case k its t_wake{k}_us and the state it woke
    from, fa{k}_v, fb{k}_v and tail{k}_v at its t_en (design review RV5-6).
    """
    path = os.path.join(d, "wake.raw")
    p = _only(_plots(path), path, "transient")
    t = _tran(p, path)
    prm = read_params(os.path.join(d, "wake.txt"), ("vdd", "vin"))
    vdd, vin = prm["vdd"], prm["vin"]
    if not vdd > 0:
        raise PostError("wake.txt: vdd = %g" % vdd)
    if not 0 <= vin <= vdd:
        raise PostError("wake.txt: vin = %g, outside 0 .. vdd" % vin)
    given = sorted(int(k[4:]) for k in prm if re.fullmatch(r"t_en[0-9]+", k))
    if given:
        # each case woken by its own EN edge (one sequencer a case)
        if "t_en" in prm or given != list(range(1, len(given) + 1)) or len(given) < 2:
            raise PostError("wake.txt: give t_en, or t_en1 .. t_enK, K >= 2, with none missing")
        if "out%d" % (len(given) + 1) in p:
            raise PostError("wake.txt: gives t_en1 .. t_en%d, wake.raw holds case %d too"
                            % (len(given), len(given) + 1))
        t_ens = {k: prm["t_en%d" % k] for k in given}
        for k in t_ens:
            p.get("en%d" % k)     # in the contract; the edge times come from wake.txt
    elif "t_en" in prm:
        t_ens = {k: prm["t_en"] for k in range(1, NCASES + 1)}
        p.get("en")           # in the contract; the edge time itself comes from wake.txt
    else:
        raise PostError("wake.txt: give t_en, or t_en1 .. t_enK")
    ncases = len(t_ens)
    _cosim_clean(d, "wake_events.txt", _seq_inputs(ncases))
    t_end = t[-1]
    w0 = t_end - SETTLE_WINDOW
    if w0 < max(t_ens.values()):
        raise PostError("run ends %.3g s after the last EN edge, shorter than the settling window"
                        % (t_end - max(t_ens.values())))
    rows = {k: {} for k in ("t_wake", "t_ready", "ready_err", "ready_margin",
                            "fold_peak", "t_pre", "out_err", "fa", "fb", "tail")}
    for k in range(1, ncases + 1):
        out, ready, pre = p.get("out%d" % k), p.get("ready%d" % k), p.get("pre%d" % k)
        fa, fb, tail = p.get("fa%d" % k), p.get("fb%d" % k), p.get("tail%d" % k)
        t_en = t_ens[k]
        try:
            settled = time_mean(t, out, w0, t_end)
            t_wake = settling_time(t, out, settled, WAKE_BAND, t_en)
            t_ready = cross_time(t, ready, vdd / 2, rising=True, t_from=t_en) - t_en
            ready_err = abs(value_at(t, out, t_en + t_ready) - settled)
            t_pre = cross_time(t, pre, vdd / 2, rising=False, t_from=t_en) - t_en
            fold = max(max_after(t, fa, t_en + t_pre) - time_mean(t, fa, w0, t_end),
                       max_after(t, fb, t_en + t_pre) - time_mean(t, fb, w0, t_end))
            asleep = [value_at(t, v, t_en) for v in (fa, fb, tail)]
        except MeasureError as e:
            raise PostError("case %d: %s" % (k, e)) from None
        for name, v in (("t_wake", t_wake), ("t_ready", t_ready),
                        ("ready_err", ready_err), ("ready_margin", t_ready - t_wake),
                        ("fold_peak", fold), ("t_pre", t_pre),
                        ("out_err", abs(settled - vin)),
                        ("fa", asleep[0]), ("fb", asleep[1]), ("tail", asleep[2])):
            rows[name][k] = v
    wake_case, t_wake = worst(rows["t_wake"], "max")
    out = [("t_wake_us", t_wake * 1e6),
           ("t_ready_us", worst(rows["t_ready"], "max")[1] * 1e6),
           ("ready_err_mv", worst(rows["ready_err"], "max")[1] * 1e3),
           ("ready_margin_us", worst(rows["ready_margin"], "min")[1] * 1e6),
           ("fold_peak_mv", worst(rows["fold_peak"], "max")[1] * 1e3),
           ("t_pre_us", worst(rows["t_pre"], "max")[1] * 1e6),
           ("wake_case", wake_case),
           ("out_err_mv", worst(rows["out_err"], "max")[1] * 1e3)]
    for k in range(1, ncases + 1):
        out += [("t_wake%d_us" % k, rows["t_wake"][k] * 1e6), ("fa%d_v" % k, rows["fa"][k]),
                ("fb%d_v" % k, rows["fb"][k]), ("tail%d_v" % k, rows["tail"][k])]
    return out


def _replica(plots, name, path):
    """The one non-transient plot holding `name`: (sweep, current)."""
    hold = [p for p in plots if not _is_tran(p) and name in p]
    if len(hold) != 1:
        raise PostError("%s: %d DC plots hold '%s', the bench writes one"
                        % (path, len(hold), name))
    p = hold[0]
    if p.flags != "real":
        raise PostError("%s: plot '%s' holding '%s' is not real" % (path, p.plotname, name))
    return p.scale, p.get(name)


BIAS_SWEEPS = ("ir_c", "irp_c", "ircn_c", "ircp_c", "ir_m40", "irp_m40", "ir_85", "irp_85")
BIAS_NODES = ("fa", "fb", "xr", "xpa", "xpb", "ib", "lg", "zp", "yp")
BIAS_TAGS = ("c", "m40", "85")


def bench_bias(d):
    """DIR/bias.raw: exactly one transient plot, time, en, vbn, vbnc, vbp, vbpc,
    ibias, idd (supply current in A, positive); one DC plot for each replica
    current, swept in |VDS| by its scale: ir_c, irp_c, ircn_c, ircp_c (fold
    sink, load, reference cascode XMN1C, reference-side load cascode XMPA, at
    the corner's temperature) and ir_m40, irp_m40, ir_85, irp_85 (sink and load
    at -40 C and 85 C); no other plots.  DIR/bias.txt: t_en, vdd and, for each
    tag c, m40, 85, the enabled DUT's fa, fb (fold nodes), xr (reference lower
    device's drain), xpa, xpb (load lower devices' drains), ib (IBIAS), lg
    (the load's gate), zp and yp (kavs_bias's p-side step source and replica
    load drain, the rppd between them), as fa_c, fa_m40, ...

    A knee is the lowest |VDS| above which gds <= 2 x gds at 0.5 V.  Prints,
    from t_en: t_bias_us (last time any of vbn, vbnc, vbp, vbpc is outside 1%
    of its final value), vibias_max_v (max of ibias), idd_peak_ua (max of idd);
    at the corner's temperature: knee_mv, vx_mv (min of fa, fb), margin_min_mv
    (vx - knee), knee_p_mv, vxp_mv (min of vdd - xpa, vdd - xpb), margin_p_mv,
    ref_match_mv (max of |xr - fa|, |xr - fb|, |xpa - xpb|), ref_casc_n_mv
    (ib - xr - knee of ircn), ref_casc_p_mv (xpa - lg - knee of ircp); then
    margin_ratio_n and margin_ratio_p (margin at 85 C over margin at -40 C);
    then the p side (RV5-4) at the corner's temperature: ref_match_p_mv
    (|xpa - xpb|, the two loads' VSD difference) and the reference-side
    margin's parts, vdd - xpa - knee_p = rep_p + drop_p + step_p: rep_p_mv
    (vdd - yp - knee_p, the replica load's VSD less the knee), drop_p_mv
    (yp - zp, the rppd drop), step_p_mv (zp - xpa, VSG of the step device less
    VSG of the load cascode); step_ratio_p (step at 85 C over step at -40 C).
    """
    path = os.path.join(d, "bias.raw")
    plots = _plots(path)
    trans = [p for p in plots if _is_tran(p)]
    if len(trans) != 1:
        raise PostError("%s: holds %d transient plots, the bench writes one"
                        % (path, len(trans)))
    p = trans[0]
    t = _tran(p, path)
    need = ["t_en", "vdd"] + ["%s_%s" % (n, g) for g in BIAS_TAGS for n in BIAS_NODES]
    prm = read_params(os.path.join(d, "bias.txt"), need)
    t_en, vdd = prm["t_en"], prm["vdd"]
    p.get("en")           # in the contract; the edge time itself comes from bias.txt
    sweeps = {n: _replica(plots, n, path) for n in BIAS_SWEEPS}
    used = {id(p)} | {id(q) for q in plots if not _is_tran(q)
                      and any(n in q for n in BIAS_SWEEPS)}
    stray = [q.plotname for q in plots if id(q) not in used]
    if stray:
        raise PostError("%s: unexpected plots: %s" % (path, ", ".join(stray)))

    lines = [(n, p.get(n)) for n in ("vbn", "vbnc", "vbp", "vbpc")]
    ibias, idd = p.get("ibias"), p.get("idd")
    v = lambda n, g: prm["%s_%s" % (n, g)]
    knee = lambda n: knee_gds(sweeps[n][0], sweeps[n][1], *KNEE_GDS)
    try:
        t_bias = 0.0
        for n, w in lines:
            final = float(w[-1])
            try:
                t_bias = max(t_bias, settling_time(t, w, final, BIAS_BAND * abs(final), t_en))
            except MeasureError as e:
                raise MeasureError("%s: %s" % (n, e)) from None
        margin = {}
        for g in BIAS_TAGS:
            vx = min(v("fa", g), v("fb", g))
            vxp = min(vdd - v("xpa", g), vdd - v("xpb", g))
            kn, kp = knee("ir_" + g), knee("irp_" + g)
            margin[g] = (vx, kn, vx - kn, vxp, kp, vxp - kp)
        vx, kn, mn, vxp, kp, mp = margin["c"]
        ref = max(abs(v("xr", "c") - v("fa", "c")), abs(v("xr", "c") - v("fb", "c")),
                  abs(v("xpa", "c") - v("xpb", "c")))
        casc_n = v("ib", "c") - v("xr", "c") - knee("ircn_c")
        casc_p = v("xpa", "c") - v("lg", "c") - knee("ircp_c")
        for g in ("m40", "85"):
            if not (margin[g][2] > 0 and margin[g][5] > 0):
                raise MeasureError("a margin at %s is not positive: no ratio" % g)
        step = {g: v("zp", g) - v("xpa", g) for g in BIAS_TAGS}
        if not step["m40"] > 0:
            raise MeasureError("the p-side step at m40 is not positive: no ratio")
        out = [("t_bias_us", t_bias * 1e6),
               ("vibias_max_v", max_after(t, ibias, t_en)),
               ("idd_peak_ua", max_after(t, idd, t_en) * 1e6),
               ("knee_mv", kn * 1e3), ("vx_mv", vx * 1e3), ("margin_min_mv", mn * 1e3),
               ("knee_p_mv", kp * 1e3), ("vxp_mv", vxp * 1e3), ("margin_p_mv", mp * 1e3),
               ("ref_match_mv", ref * 1e3),
               ("ref_casc_n_mv", casc_n * 1e3), ("ref_casc_p_mv", casc_p * 1e3),
               ("margin_ratio_n", margin["85"][2] / margin["m40"][2]),
               ("margin_ratio_p", margin["85"][5] / margin["m40"][5]),
               ("ref_match_p_mv", abs(v("xpa", "c") - v("xpb", "c")) * 1e3),
               ("rep_p_mv", (vdd - v("yp", "c") - kp) * 1e3),
               ("drop_p_mv", (v("yp", "c") - v("zp", "c")) * 1e3),
               ("step_p_mv", step["c"] * 1e3),
               ("step_ratio_p", step["85"] / step["m40"])]
    except MeasureError as e:
        raise PostError(str(e)) from None
    return out


def bench_core(d):
    """DIR/core.raw: two DC plots, ir (fold sink replica) and irp (load
    replica), each swept in |VDS|; DIR/core.txt: vdd, fa, fb, xpa, xpb.

    Prints margin_n_mv (min of fa, fb minus the sink's knee), margin_p_mv (min
    of vdd - xpa, vdd - xpb minus the load's knee) and margin_mv, the lower.
    """
    path = os.path.join(d, "core.raw")
    plots = _plots(path)
    ir, irp = _replica(plots, "ir", path), _replica(plots, "irp", path)
    stray = [q.plotname for q in plots if "ir" not in q and "irp" not in q]
    if stray or len(plots) != 2:
        raise PostError("%s: unexpected plots: %s" % (path, ", ".join(stray) or len(plots)))
    prm = read_params(os.path.join(d, "core.txt"), ("vdd", "fa", "fb", "xpa", "xpb"))
    try:
        mn = min(prm["fa"], prm["fb"]) - knee_gds(ir[0], ir[1], *KNEE_GDS)
        mp = (min(prm["vdd"] - prm["xpa"], prm["vdd"] - prm["xpb"])
              - knee_gds(irp[0], irp[1], *KNEE_GDS))
    except MeasureError as e:
        raise PostError(str(e)) from None
    return [("margin_n_mv", mn * 1e3), ("margin_p_mv", mp * 1e3),
            ("margin_mv", min(mn, mp) * 1e3)]


def crossings(t, v, level):
    """Times at which v crosses `level`, either way, interpolated linearly: a
    sample exactly on the level counts as the far side's."""
    t = np.asarray(t, dtype=float)
    hi = np.asarray(v, dtype=float) >= level
    idx = np.nonzero(hi[1:] != hi[:-1])[0]
    out = []
    for j in idx:
        v0, v1 = float(v[j]), float(v[j + 1])
        a = (level - v0) / (v1 - v0) if v1 != v0 else 0.0
        out.append((float(t[j] + a * (t[j + 1] - t[j])), bool(hi[j + 1])))
    return out


def _after(t, v, t0):
    keep = np.asarray(t) >= t0
    return np.asarray(t)[keep], np.asarray(v)[keep]


def time_in_band(t, v, lo, hi):
    """Total time v spends strictly between lo and hi, v linear between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    v0, v1, dt = v[:-1], v[1:], np.diff(t)
    a, b = np.minimum(v0, v1), np.maximum(v0, v1)
    flat = b == a
    span = np.where(flat, 1.0, b - a)
    share = np.where(flat, ((a > lo) & (a < hi)).astype(float),
                     np.clip(np.minimum(b, hi) - np.maximum(a, lo), 0.0, None) / span)
    return float(np.sum(share * dt))


def bench_flag(d):
    """DIR/flag.raw: exactly one transient plot, time, en, ok_a, ok_b, ok_c
    (the three macros' BIAS_OK), okp_c (C's comparator node), ib_a (A's bias
    input current, A), idd_flag (B's power-down block kavs_pd from its own
    supply pin, A: the flag, the kick's pull-up and the parking switches'
    leakage) and idd_c (C's supply current, A).  DIR/flag.txt: vdd, t_en, t_ramp0,
    t_peak, t_ramp1 (A's reference ramp: start, peak, end), t_settle (B settled).

    Logic level: vdd/2.  Prints
      ib_up_ua      A's bias input at BIAS_OK's first rise after t_en
      ib_dn_ua      A's bias input at BIAS_OK's first fall after t_peak
      hyst_ratio    ib_up / ib_dn
      ramp_edges    BIAS_OK's edges on A from t_en to the end (one up, one down)
      start_edges   BIAS_OK's edges on B from t_en to the end (one)
      t_flag_us     B's BIAS_OK rise after t_en
      mid_ns        the time A's and B's BIAS_OK spend between 10% and 90% of vdd
                    after t_en, both added
      idd_na        B's kavs_pd supply current awake (the flag with the kick
                    and parking leakage), mean over t_settle .. +5 us
      absent_pct    C's highest BIAS_OK after t_en, in % of vdd
      absent_okp_v  C's highest OKP after t_en
      absent_us     how long C was held awake without its bias input
      idd_absent_na C's supply current, mean over the run's last 10 us
    """
    path = os.path.join(d, "flag.raw")
    p = _only(_plots(path), path, "transient")
    t = _tran(p, path)
    prm = read_params(os.path.join(d, "flag.txt"),
                      ("vdd", "t_en", "t_ramp0", "t_peak", "t_ramp1", "t_settle"))
    vdd, t_en = prm["vdd"], prm["t_en"]
    if not vdd > 0:
        raise PostError("flag.txt: vdd = %g" % vdd)
    p.get("en")           # in the contract; the edge time comes from flag.txt
    ok_a, ok_b, ok_c = p.get("ok_a"), p.get("ok_b"), p.get("ok_c")
    okp_c, ib_a = p.get("okp_c"), p.get("ib_a")
    idd_flag, idd_c = p.get("idd_flag"), p.get("idd_c")
    t_end = t[-1]
    if t_end < prm["t_ramp1"] or prm["t_settle"] + 5e-6 > t_end:
        raise PostError("the run ends at %.4g s, before the ramp or the settled window" % t_end)
    lvl = vdd / 2
    try:
        ta, va = _after(t, ok_a, t_en)
        ea = crossings(ta, va, lvl)
        up = [x for x, r in ea if r]
        dn = [x for x, r in ea if not r and x >= prm["t_peak"]]
        if not up:
            raise MeasureError("BIAS_OK of A never rises on the ramp")
        if not dn:
            raise MeasureError("BIAS_OK of A never falls on the ramp down")
        ib_up = value_at(t, ib_a, up[0])
        ib_dn = value_at(t, ib_a, dn[0])
        if not ib_dn > 0:
            raise MeasureError("BIAS_OK of A falls at IBIAS = %.4g A" % ib_dn)
        tb, vb = _after(t, ok_b, t_en)
        eb = crossings(tb, vb, lvl)
        if not eb or not eb[0][1]:
            raise MeasureError("BIAS_OK of B does not rise first after EN")
        mid = (time_in_band(ta, va, 0.1 * vdd, 0.9 * vdd)
               + time_in_band(tb, vb, 0.1 * vdd, 0.9 * vdd))
        idd = time_mean(t, idd_flag, prm["t_settle"], prm["t_settle"] + 5e-6)
        idd_abs = time_mean(t, idd_c, t_end - 10e-6, t_end)
        out = [("ib_up_ua", ib_up * 1e6), ("ib_dn_ua", ib_dn * 1e6),
               ("hyst_ratio", ib_up / ib_dn), ("ramp_edges", len(ea)),
               ("start_edges", len(eb)), ("t_flag_us", (eb[0][0] - t_en) * 1e6),
               ("mid_ns", mid * 1e9), ("idd_na", idd * 1e9),
               ("absent_pct", 100.0 * max_after(t, ok_c, t_en) / vdd),
               ("absent_okp_v", max_after(t, okp_c, t_en)),
               ("absent_us", (t_end - t_en) * 1e6),
               ("idd_absent_na", idd_abs * 1e9)]
    except MeasureError as e:
        raise PostError(str(e)) from None
    return out


def _rises(t, v, level, t_from=None, t_to=None):
    """Rising crossings of v through `level` (times) within t_from .. t_to."""
    out = [x for x, up in crossings(t, v, level) if up]
    return [x for x in out if (t_from is None or x >= t_from) and (t_to is None or x <= t_to)]


def _falls(t, v, level, t_from=None):
    return [x for x, up in crossings(t, v, level) if not up and (t_from is None or x >= t_from)]


SEQ_TIMES = ("vdd", "vin", "t_en", "t_ib", "t_int", "t_ret", "t_off_c", "t_on_c", "t_off_d")
IDD_WINDOW = 5e-6         # s: the currents of cases a and d, mean over the run's last 5 us


def bench_seqcases(d):
    """DIR/seqcases.raw: exactly one transient plot, time and for k = 1..4
    out{k}, en{k}, pre{k}, ready{k}, bias_ok{k}; idd_a, idd_d (cases a and d's
    supply currents, A).  DIR/seqcases.txt: vdd, vin, t_en (every case's EN
    rise), t_ib (case b's bias input arrives), t_int, t_ret (case b's bias
    input off and back), t_off_c, t_on_c (case c's EN low and back), t_off_d
    (case d's EN fall).  Case a is k = 1, b 2, c 3, d 4.
    DIR/seqcases_events.txt: the deck's eprint of d_cosim's inputs (clk, rst_n,
    d_en1 .. d_en4, d_ok1 .. d_ok4); DIR/run.log: ngspice's log.  Any d_cosim
    hazard in them (dcosim_scan) fails the bench.

    Logic level vdd/2; settled OUT: its mean over the run's last 1 us; a READY
    "rise" is a rising crossing.  Prints
      a_ready_rises   case a's READY rises (bias input absent)
      a_bias_ok_pct   case a's highest BIAS_OK after t_en, in % of vdd
      a_idd_na        case a's supply current, mean over the last 5 us
      b_ready_rises   case b's READY rises (two: before and after t_int)
      b_ready1_us     case b's first READY rise after t_ib
      b_err1_mv       |OUT - settled| of case b at its first READY rise
      b_fall_us       case b's first READY fall after t_int, from t_int
      b_stale_mv      case b's largest |OUT - settled| from t_int to that fall
      b_err2_mv       |OUT - settled| of case b at its first READY rise after the fall
      c_ready_rises   case c's READY rises (one)
      c_err_mv        |OUT - settled| of case c at its READY rise
      d_ready_rises   case d's READY rises (none)
      d_pre_fall_ns   case d's PRE fall after its EN fall (both at the pins)
      d_idd_na        case d's supply current, mean over the last 5 us
      err_mv          the largest of b_err1_mv, b_err2_mv and c_err_mv
    """
    path = os.path.join(d, "seqcases.raw")
    p = _only(_plots(path), path, "transient")
    t = _tran(p, path)
    prm = read_params(os.path.join(d, "seqcases.txt"), SEQ_TIMES)
    vdd = prm["vdd"]
    if not vdd > 0:
        raise PostError("seqcases.txt: vdd = %g" % vdd)
    w = {}
    for k in range(1, NCASES + 1):
        for n in ("out", "en", "pre", "ready", "bias_ok"):
            w["%s%d" % (n, k)] = p.get("%s%d" % (n, k))
    idd_a, idd_d = p.get("idd_a"), p.get("idd_d")
    _cosim_clean(d, "seqcases_events.txt", _seq_inputs(NCASES))
    t_end = t[-1]
    if t_end - SETTLE_WINDOW < prm["t_ret"] or t_end - IDD_WINDOW < prm["t_off_d"]:
        raise PostError("the run ends at %.4g s, too soon after the cases' last events" % t_end)
    lvl = vdd / 2
    t_en = prm["t_en"]
    try:
        def settled(k):
            return time_mean(t, w["out%d" % k], t_end - SETTLE_WINDOW, t_end)

        def err_at(k, tx):
            return abs(value_at(t, w["out%d" % k], tx) - settled(k))

        # a: no bias input
        a_rises = _rises(t, w["ready1"], lvl)
        a_ok = 100.0 * max_after(t, w["bias_ok1"], t_en) / vdd
        a_idd = time_mean(t, idd_a, t_end - IDD_WINDOW, t_end)
        # b: late, then interrupted
        b_rises = _rises(t, w["ready2"], lvl)
        first = [x for x in b_rises if x < prm["t_int"]]
        if not first:
            raise MeasureError("case b: READY does not rise before the interruption")
        falls = _falls(t, w["ready2"], lvl, prm["t_int"])
        if not falls:
            raise MeasureError("case b: READY does not fall after the interruption")
        again = [x for x in b_rises if x > falls[0]]
        if not again:
            raise MeasureError("case b: READY does not rise again after the interruption")
        keep = (t >= prm["t_int"]) & (t <= falls[0])
        sb = settled(2)
        stale = float(np.max(np.abs(w["out2"][keep] - sb))) if keep.any() else 0.0
        stale = max(stale, err_at(2, prm["t_int"]), err_at(2, falls[0]))
        b_err1, b_err2 = err_at(2, first[0]), err_at(2, again[0])
        # c: EN toggled
        c_rises = _rises(t, w["ready3"], lvl)
        if not c_rises:
            raise MeasureError("case c: READY never rises")
        c_err = err_at(3, c_rises[0])
        # d: EN falls before READY
        d_rises = _rises(t, w["ready4"], lvl)
        en_falls = _falls(t, w["en4"], lvl, prm["t_off_d"])
        if not en_falls:
            raise MeasureError("case d: EN does not fall after t_off_d")
        if not value_at(t, w["pre4"], en_falls[0]) > lvl:
            raise MeasureError("case d: PRE is already low when EN falls")
        pre_falls = _falls(t, w["pre4"], lvl, en_falls[0])
        if not pre_falls:
            raise MeasureError("case d: PRE does not fall after EN")
        d_idd = time_mean(t, idd_d, t_end - IDD_WINDOW, t_end)
        out = [("a_ready_rises", len(a_rises)), ("a_bias_ok_pct", a_ok),
               ("a_idd_na", a_idd * 1e9),
               ("b_ready_rises", len(b_rises)), ("b_ready1_us", (first[0] - prm["t_ib"]) * 1e6),
               ("b_err1_mv", b_err1 * 1e3), ("b_fall_us", (falls[0] - prm["t_int"]) * 1e6),
               ("b_stale_mv", stale * 1e3), ("b_err2_mv", b_err2 * 1e3),
               ("c_ready_rises", len(c_rises)), ("c_err_mv", c_err * 1e3),
               ("d_ready_rises", len(d_rises)),
               ("d_pre_fall_ns", (pre_falls[0] - en_falls[0]) * 1e9),
               ("d_idd_na", d_idd * 1e9),
               ("err_mv", max(b_err1, b_err2, c_err) * 1e3)]
    except MeasureError as e:
        raise PostError(str(e)) from None
    return out


def bench_kick(d):
    """DIR/kick.raw: exactly one transient plot, time, out1 (array reset to 0 V)
    and out2 (array reset to VDD), with arr1 and arr2.  DIR/kick.txt: vdd and
    t_smp, the sampling switch's closing edge.

    Per case, with the settled value the time average over the run's last 1 us:
      t_kick     t_smp to out's last exit from +-1 mV of settled
      overshoot  out's swing past settled after its deepest point (the lowest
                 for case 1, the highest for case 2), over that depth, in %
    Prints t_kick_us and overshoot_pct (the worse case of each), then
    t_kick0_us, t_kickv_us, overshoot0_pct, overshootv_pct, depth0_mv,
    depthv_mv (per case: array at 0 V, at VDD).
    """
    path = os.path.join(d, "kick.raw")
    p = _only(_plots(path), path, "transient")
    t = _tran(p, path)
    prm = read_params(os.path.join(d, "kick.txt"), ("vdd", "t_smp"))
    t_smp, t_end = prm["t_smp"], t[-1]
    w0 = t_end - SETTLE_WINDOW
    if not t[0] < t_smp < w0:
        raise PostError("kick.txt: t_smp = %g is not inside the run before its settling window"
                        % t_smp)
    res = {}
    for k, sense in ((1, -1.0), (2, +1.0)):
        out = np.asarray(p.get("out%d" % k).real, dtype=float)
        p.get("arr%d" % k)        # in the contract
        try:
            settled = time_mean(t, out, w0, t_end)
            t_kick = settling_time(t, out, settled, WAKE_BAND, t_smp)
        except MeasureError as e:
            raise PostError("case %d: %s" % (k, e)) from None
        after = t >= t_smp
        ta, va = t[after], out[after]
        dev = sense * (va - settled)            # the kick's own direction positive
        j = int(np.argmax(dev))
        depth = dev[j]
        if not depth > WAKE_BAND:
            raise PostError("case %d: OUT moved %.3g mV on the kick: the array did not reach it"
                            % (k, depth * 1e3))
        past = max(0.0, float(np.max(-dev[j:])))
        res[k] = (t_kick, 100.0 * past / depth, depth)
    return [("t_kick_us", max(res[1][0], res[2][0]) * 1e6),
            ("overshoot_pct", max(res[1][1], res[2][1])),
            ("t_kick0_us", res[1][0] * 1e6), ("t_kickv_us", res[2][0] * 1e6),
            ("overshoot0_pct", res[1][1]), ("overshootv_pct", res[2][1]),
            ("depth0_mv", res[1][2] * 1e3), ("depthv_mv", res[2][2] * 1e3)]


def bench_light(d):
    """DIR/light.raw: exactly one AC plot, frequency, h_20f and h_1p: the 0.3 V
    buffer's loop gain in positive sense with 20 fF and with 1 pF on OUT.

    Prints pm_deg and gm_db (the lower of the two loads' margins), then
    pm_20f_deg, gm_20f_db, ugb_20f_hz, pm_1p_deg, gm_1p_db, ugb_1p_hz.
    """
    path = os.path.join(d, "light.raw")
    p = _only(_plots(path), path, "AC")
    if p.names[0] != "frequency" or p.flags != "complex":
        raise PostError("%s: plot '%s' is not an AC plot" % (path, p.plotname))
    f = p.scale.real
    out = {}
    for tag in ("20f", "1p"):
        h = p.get("h_" + tag)
        ugb, pm = ugb_pm(f, h)
        out[tag] = (pm, gain_margin(f, h), ugb)
    return [("pm_deg", min(out["20f"][0], out["1p"][0])),
            ("gm_db", min(out["20f"][1], out["1p"][1])),
            ("pm_20f_deg", out["20f"][0]), ("gm_20f_db", out["20f"][1]),
            ("ugb_20f_hz", out["20f"][2]),
            ("pm_1p_deg", out["1p"][0]), ("gm_1p_db", out["1p"][1]),
            ("ugb_1p_hz", out["1p"][2])]


BENCHES = {"ac": bench_ac, "wake": bench_wake, "bias": bench_bias, "core": bench_core,
           "flag": bench_flag, "seqcases": bench_seqcases, "kick": bench_kick,
           "light": bench_light}


def main(argv=None):
    """Print bench BENCH's figures from what it wrote into DIR, as "name =
    number" lines, and return 0.  A file that fails to read, a vector that is
    missing or a figure that cannot be measured gives a message on stderr and
    1, with no figures printed; a wrong command line gives 2.
    """
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in BENCHES:
        sys.stderr.write("usage: python3 -m kavs.post {%s} DIR\n" % "|".join(BENCHES))
        return 2
    bench, d = argv
    try:
        figures = BENCHES[bench](d)
        for name, value in figures:
            if not np.isfinite(value):
                raise PostError("%s is not finite" % name)
    except (RawError, MeasureError, PostError, OSError) as e:
        sys.stderr.write("kavs.post %s: %s\n" % (bench, e))
        return 1
    for name, value in figures:
        if isinstance(value, (int, np.integer)):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
