"""Post script of the ngspice benches: python3 -m kavs.post BENCH DIR

Reads the raw files (and the small parameter file) that bench BENCH wrote
into DIR, prints its figures as "name = number" lines on stdout and exits 0.
Any file that fails to read, vector that is missing or figure that cannot be
measured prints a message on stderr and exits 1, with no figures printed.

Contracts (vector names are matched case-insensitively; a bare name such as
'vbn' also finds ngspice's 'v(vbn)'):

ac    DIR/ac.raw, exactly one AC plot: frequency (scale), h_ol (open-loop
      gain INP to OUT, positive sense), h_buf (loop gain of the 0.3 V
      unity-gain buffer, positive sense).
      Prints gain_db, ugb_hz, pm_deg (h_ol), ugb_buf_hz, pm_buf_deg (h_buf).

wake  DIR/wake.raw, exactly one transient plot: time, en, and for k = 1..4
      out{k}, ready{k}, pre{k}, fa{k}, fb{k}. DIR/wake.txt: t_en, vdd.
      Or, where each case has its own EN edge: en{k} in place of en, and
      t_en1 .. t_en4 in place of t_en; each case is then timed from its own.
      Per case, with settled values the time average over the run's last 1 us:
      t_wake = settling of out{k} into +-1 mV of its settled value, from t_en;
      t_ready = first rise of ready{k} through vdd/2 after t_en, from t_en;
      ready_err = |out{k}(t_en + t_ready) - settled|;
      ready_margin = t_ready - t_wake;
      t_pre = first fall of pre{k} through vdd/2 after t_en, from t_en;
      fold_peak = max over t >= t_en + t_pre of fa{k} - fa settled and
      fb{k} - fb settled.
      Prints the worst case of each: t_wake_us (max), t_ready_us (max),
      ready_err_mv (max), ready_margin_us (min), fold_peak_mv (max),
      t_pre_us (max), and wake_case (the case k of the worst t_wake).

bias  DIR/bias.raw: exactly one transient plot (time, en, vbn, vbnc, vbp,
      vbpc, vx, ibias, idd; idd the supply current in A, positive), exactly
      one DC plot holding ir (the NMOS replica's current, positive, swept in
      VDS by the plot's scale), and optionally one DC plot holding irp (the
      PMOS replica's current swept in |VDS|; the transient plot must then also
      hold vxp); no other plots. DIR/bias.txt: t_en, vdd.
      Prints t_bias_us (last time after t_en that any of vbn, vbnc, vbp, vbpc
      is outside 1% of its final value, from t_en), vibias_max_v (max of ibias
      for t >= t_en), idd_peak_ua (max of idd for t >= t_en), knee_mv (knee of
      ir: the lowest VDS above which gds <= 2 x gds at 0.5 V), vx_mv (final vx), margin_min_mv
      (vx_mv - knee_mv); with irp also knee_p_mv, vxp_mv (final vxp),
      margin_p_mv (vxp_mv - knee_p_mv).
"""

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


def bench_ac(d):
    path = os.path.join(d, "ac.raw")
    p = _only(_plots(path), path, "AC")
    if p.flags != "complex" or p.names[0] != "frequency":
        raise PostError("%s: plot '%s' is not an AC plot" % (path, p.plotname))
    f = p.scale
    h_ol, h_buf = p.get("h_ol"), p.get("h_buf")
    ugb, pm = ugb_pm(f, h_ol)
    ugb_b, pm_b = ugb_pm(f, h_buf)
    return [("gain_db", dc_gain_db(f, h_ol)), ("ugb_hz", ugb), ("pm_deg", pm),
            ("ugb_buf_hz", ugb_b), ("pm_buf_deg", pm_b)]


def bench_wake(d):
    path = os.path.join(d, "wake.raw")
    p = _only(_plots(path), path, "transient")
    t = _tran(p, path)
    prm = read_params(os.path.join(d, "wake.txt"), ("vdd",))
    vdd = prm["vdd"]
    if not vdd > 0:
        raise PostError("wake.txt: vdd = %g" % vdd)
    per_case = ["t_en%d" % k for k in range(1, NCASES + 1)]
    if all(k in prm for k in per_case):
        # each case woken by its own EN edge (one sequencer, two episodes)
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
                            "fold_peak", "t_pre")}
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
                        ("fold_peak", fold), ("t_pre", t_pre)):
            rows[name][k] = v
    wake_case, t_wake = worst(rows["t_wake"], "max")
    return [("t_wake_us", t_wake * 1e6),
            ("t_ready_us", worst(rows["t_ready"], "max")[1] * 1e6),
            ("ready_err_mv", worst(rows["ready_err"], "max")[1] * 1e3),
            ("ready_margin_us", worst(rows["ready_margin"], "min")[1] * 1e6),
            ("fold_peak_mv", worst(rows["fold_peak"], "max")[1] * 1e3),
            ("t_pre_us", worst(rows["t_pre"], "max")[1] * 1e6),
            ("wake_case", wake_case)]


def _replica(plots, name, path):
    """The one non-transient plot holding `name`: (sweep, current); None if none."""
    hold = [p for p in plots if not _is_tran(p) and name in p]
    if len(hold) > 1:
        raise PostError("%s: %d DC plots hold '%s'" % (path, len(hold), name))
    if not hold:
        return None
    p = hold[0]
    if p.flags != "real":
        raise PostError("%s: plot '%s' holding '%s' is not real" % (path, p.plotname, name))
    return p.scale, p.get(name)


def bench_bias(d):
    path = os.path.join(d, "bias.raw")
    plots = _plots(path)
    trans = [p for p in plots if _is_tran(p)]
    if len(trans) != 1:
        raise PostError("%s: holds %d transient plots, the bench writes one"
                        % (path, len(trans)))
    p = trans[0]
    t = _tran(p, path)
    prm = read_params(os.path.join(d, "bias.txt"), ("t_en", "vdd"))
    t_en = prm["t_en"]
    p.get("en")           # in the contract; the edge time itself comes from bias.txt
    nmos = _replica(plots, "ir", path)
    if nmos is None:
        raise PostError("%s: no DC plot holds the replica current 'ir'" % path)
    pmos = _replica(plots, "irp", path)
    used = {id(p)} | {id(q) for q in plots if not _is_tran(q)
                      and ("ir" in q or (pmos is not None and "irp" in q))}
    stray = [q.plotname for q in plots if id(q) not in used]
    if stray:
        raise PostError("%s: unexpected plots: %s" % (path, ", ".join(stray)))

    lines = [(n, p.get(n)) for n in ("vbn", "vbnc", "vbp", "vbpc")]
    vx, ibias, idd = p.get("vx"), p.get("ibias"), p.get("idd")
    vxp = p.get("vxp") if pmos is not None else None
    try:
        t_bias = 0.0
        for n, v in lines:
            final = float(v[-1])
            try:
                t_bias = max(t_bias, settling_time(t, v, final, BIAS_BAND * abs(final),
                                                   t_en))
            except MeasureError as e:
                raise MeasureError("%s: %s" % (n, e)) from None
        knee_n = knee_gds(nmos[0], nmos[1], *KNEE_GDS)
        out = [("t_bias_us", t_bias * 1e6),
               ("vibias_max_v", max_after(t, ibias, t_en)),
               ("idd_peak_ua", max_after(t, idd, t_en) * 1e6),
               ("knee_mv", knee_n * 1e3),
               ("vx_mv", float(vx[-1]) * 1e3),
               ("margin_min_mv", (float(vx[-1]) - knee_n) * 1e3)]
        if pmos is not None:
            knee_p = knee_gds(pmos[0], pmos[1], *KNEE_GDS)
            out += [("knee_p_mv", knee_p * 1e3),
                    ("vxp_mv", float(vxp[-1]) * 1e3),
                    ("margin_p_mv", (float(vxp[-1]) - knee_p) * 1e3)]
    except MeasureError as e:
        raise PostError(str(e)) from None
    return out


BENCHES = {"ac": bench_ac, "wake": bench_wake, "bias": bench_bias}


def main(argv=None):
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
