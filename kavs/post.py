#------------------------------------------------------------------------------
# post.py  -  the benches' post script: raw files in, figures out
#------------------------------------------------------------------------------
"""Post script of the ngspice benches: python3 -m kavs.post BENCH DIR."""

import math
import os
import re
import sys

import numpy as np

from .measure import (MeasureError, cross_time, dc_gain_db, knee_gds, max_after,
                      settling_time, time_mean, ugb_pm, value_at, worst)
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


def bench_wake(d):
    """DIR/wake.raw: exactly one transient plot, time and for k = 1..4 en{k},
    out{k}, ready{k}, pre{k}, fa{k}, fb{k}.  DIR/wake.txt: vdd, vin (the ideal
    source behind INP's impedance) and t_en1 .. t_en4, each case's EN edge; or
    en and t_en, one edge for all four.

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
    out_err_mv.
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
    per_case = ["t_en%d" % k for k in range(1, NCASES + 1)]
    if all(k in prm for k in per_case):
        # each case woken by its own EN edge (one sequencer a case)
        t_ens = {k: prm["t_en%d" % k] for k in range(1, NCASES + 1)}
        for k in t_ens:
            p.get("en%d" % k)     # in the contract; the edge times come from wake.txt
    elif "t_en" in prm and not any(k in prm for k in per_case):
        t_ens = {k: prm["t_en"] for k in range(1, NCASES + 1)}
        p.get("en")           # in the contract; the edge time itself comes from wake.txt
    else:
        raise PostError("wake.txt: give t_en, or all of %s" % ", ".join(per_case))
    t_end = t[-1]
    w0 = t_end - SETTLE_WINDOW
    if w0 < max(t_ens.values()):
        raise PostError("run ends %.3g s after the last EN edge, shorter than the settling window"
                        % (t_end - max(t_ens.values())))
    rows = {k: {} for k in ("t_wake", "t_ready", "ready_err", "ready_margin",
                            "fold_peak", "t_pre", "out_err")}
    for k in range(1, NCASES + 1):
        out, ready, pre = p.get("out%d" % k), p.get("ready%d" % k), p.get("pre%d" % k)
        fa, fb = p.get("fa%d" % k), p.get("fb%d" % k)
        t_en = t_ens[k]
        try:
            settled = time_mean(t, out, w0, t_end)
            t_wake = settling_time(t, out, settled, WAKE_BAND, t_en)
            t_ready = cross_time(t, ready, vdd / 2, rising=True, t_from=t_en) - t_en
            ready_err = abs(value_at(t, out, t_en + t_ready) - settled)
            t_pre = cross_time(t, pre, vdd / 2, rising=False, t_from=t_en) - t_en
            fold = max(max_after(t, fa, t_en + t_pre) - time_mean(t, fa, w0, t_end),
                       max_after(t, fb, t_en + t_pre) - time_mean(t, fb, w0, t_end))
        except MeasureError as e:
            raise PostError("case %d: %s" % (k, e)) from None
        for name, v in (("t_wake", t_wake), ("t_ready", t_ready),
                        ("ready_err", ready_err), ("ready_margin", t_ready - t_wake),
                        ("fold_peak", fold), ("t_pre", t_pre),
                        ("out_err", abs(settled - vin))):
            rows[name][k] = v
    wake_case, t_wake = worst(rows["t_wake"], "max")
    return [("t_wake_us", t_wake * 1e6),
            ("t_ready_us", worst(rows["t_ready"], "max")[1] * 1e6),
            ("ready_err_mv", worst(rows["ready_err"], "max")[1] * 1e3),
            ("ready_margin_us", worst(rows["ready_margin"], "min")[1] * 1e6),
            ("fold_peak_mv", worst(rows["fold_peak"], "max")[1] * 1e3),
            ("t_pre_us", worst(rows["t_pre"], "max")[1] * 1e6),
            ("wake_case", wake_case),
            ("out_err_mv", worst(rows["out_err"], "max")[1] * 1e3)]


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
BIAS_NODES = ("fa", "fb", "xr", "xpa", "xpb", "ib", "lg")
BIAS_TAGS = ("c", "m40", "85")


def bench_bias(d):
    """DIR/bias.raw: exactly one transient plot, time, en, vbn, vbnc, vbp, vbpc,
    ibias, idd (supply current in A, positive); one DC plot for each replica
    current, swept in |VDS| by its scale: ir_c, irp_c, ircn_c, ircp_c (fold
    sink, load, reference cascode XMN1C, reference-side load cascode XMPA, at
    the corner's temperature) and ir_m40, irp_m40, ir_85, irp_85 (sink and load
    at -40 C and 85 C); no other plots.  DIR/bias.txt: t_en, vdd and, for each
    tag c, m40, 85, the enabled DUT's fa, fb (fold nodes), xr (reference lower
    device's drain), xpa, xpb (load lower devices' drains), ib (IBIAS) and lg
    (the load's gate), as fa_c, fa_m40, ...

    A knee is the lowest |VDS| above which gds <= 2 x gds at 0.5 V.  Prints,
    from t_en: t_bias_us (last time any of vbn, vbnc, vbp, vbpc is outside 1%
    of its final value), vibias_max_v (max of ibias), idd_peak_ua (max of idd);
    at the corner's temperature: knee_mv, vx_mv (min of fa, fb), margin_min_mv
    (vx - knee), knee_p_mv, vxp_mv (min of vdd - xpa, vdd - xpb), margin_p_mv,
    ref_match_mv (max of |xr - fa|, |xr - fb|, |xpa - xpb|), ref_casc_n_mv
    (ib - xr - knee of ircn), ref_casc_p_mv (xpa - lg - knee of ircp); then
    margin_ratio_n and margin_ratio_p (margin at 85 C over margin at -40 C).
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
        out = [("t_bias_us", t_bias * 1e6),
               ("vibias_max_v", max_after(t, ibias, t_en)),
               ("idd_peak_ua", max_after(t, idd, t_en) * 1e6),
               ("knee_mv", kn * 1e3), ("vx_mv", vx * 1e3), ("margin_min_mv", mn * 1e3),
               ("knee_p_mv", kp * 1e3), ("vxp_mv", vxp * 1e3), ("margin_p_mv", mp * 1e3),
               ("ref_match_mv", ref * 1e3),
               ("ref_casc_n_mv", casc_n * 1e3), ("ref_casc_p_mv", casc_p * 1e3),
               ("margin_ratio_n", margin["85"][2] / margin["m40"][2]),
               ("margin_ratio_p", margin["85"][5] / margin["m40"][5])]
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


BENCHES = {"ac": bench_ac, "wake": bench_wake, "bias": bench_bias, "core": bench_core}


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
