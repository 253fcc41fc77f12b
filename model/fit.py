#------------------------------------------------------------------------------
# fit.py  -  fits the Verilog-A model's parameters to transistor runs
#------------------------------------------------------------------------------
"""The fit of model/kavs_amp.va: plain functions on numpy arrays.

Each fit returns its parameters and its residual, and raises FitError when
the optimiser does not converge or the residual is above the bound stated
beside it.  model/bench.py feeds them from transistor runs at one corner;
tests/test_fit.py feeds them synthetic cases with known answers.
"""

import math

import numpy as np
from scipy.optimize import least_squares

__all__ = [
    "FitError", "AC_NAMES", "ac_model", "ac_start", "fit_ac", "poles_zero",
    "precharge_r", "slew_rate", "bias_state_step", "fit_bias_state", "fall_toff",
    "softplus", "driver_curve", "driver_shape", "fit_driver",
    "rail_factor", "fit_rail", "stage1_at_q", "swing_gain", "fit_swing", "SWING_NAMES",
    "AB_NAMES", "coupling", "fit_coupling", "fit_load", "ab_doublet",
    "core_start", "load_shape", "load_wake", "fit_load_wake",
]

# ---- bounds on the residuals: a fit above them fails the bench.  In the
# model bench's signoff sim runs at the five corners on the class-AB
# prototype (issue 11): ac 0.016 to 0.021, the load's wake 0.004 to 0.011 and
# 0.086 at ss, -40 C (LAG_RMS_MAX), swing 0.9 to 1.3 dB, driver 0.010 to 0.033,
# rails 0.026 to 0.038, PG's coupling 0.0006 to 0.034, the load 0.009 to 0.031 ----
AC_RMS_MAX = 0.05       # rms of log(H_model / H_tr), the four responses to F_MAX_UGB x UGB
AC_F_MAX_UGB = 5.0      # fit band: up to 5 x the transistors' UGB (above it, poles the model lacks)
LAG_RMS_MAX = 0.15      # rms of the bias state's normalised step, 0..1
SWING_RMS_MAX_DB = 3.0  # rms of the gain drop near the rails, dB
DRV_RMS_MAX = 0.15      # rms of ln(i_model / i_tr) over the driver's sweep
RAIL_RMS_MAX = 0.1      # rms of a rail factor's fit, as a share of the full current
COUPLING_RMS_MAX = 0.05  # rms of log(PG/O1 model / measured), where |PG/O1| > COUPLING_FLOOR kab
COUPLING_FLOOR = 0.1    # the coupling is fitted where it is above this share of its plateau
LOAD_RMS_MAX = 0.15     # rms of ln(i_model / i_tr) over the load's sweep

DRV_SPAN = (1.0 / 300.0, 2.0)   # the driver is fitted where i_drv / i2q lies in this span
LOAD_SPAN = (1.0 / 300.0, 60.0)  # the load where i_ld / i2q does: class AB pulls to tens of i2q
LAG_MIN = 5e-9          # s: the bias state's switch-on width and lag are fitted down to this
LAG2_FALL = 1.6783      # t50 / toff, taken as two equal lags: 1 - (1 + x) exp(-x) = 0.5


class FitError(ValueError):
    """A fit that did not converge, or left a residual above its bound."""


# ---- open-loop ac: the model's small-signal network at b = 1 ----
# Nodes v1, nz, out; vd drives the first stage through the fold pole tf:
#   v1:  (g1 + s c1) v1 + (v1 - nz)/rz + gm1 vd/(1 + s tf) = i_test
#   nz:  (nz - v1)/rz + s cc (nz - out) = 0
#   out: gm(s) v1 + (g2 + s (cl + co)) out + s cc (out - nz) = 0
# with the second stage's gm(s) = gm2 + gm3 kab s tab / (1 + s tab): the driver,
# and the class-AB load through its gate x = kab v1 s tab / (1 + s tab).  AB_NAMES
# come from their own runs (fit_coupling, fit_load) and are held in the ac fit;
# absent, the load is a plain current source (gm3 = 0).
AC_NAMES = ("gm1", "g1", "c1", "gm2", "g2", "cc", "rz", "co", "tf")
AB_NAMES = ("gm3", "kab", "tab")


def _gm_stage2(p, s):
    gm3, kab, tab = (p.get(k, 0.0) for k in AB_NAMES)
    return p["gm2"] + gm3 * kab * s * tab / (1.0 + s * tab)


def _ymatrix(p, s, cl):
    n = s.size
    y = np.zeros((n, 3, 3), dtype=complex)
    gz = 1.0 / p["rz"]
    y[:, 0, 0] = p["g1"] + s * p["c1"] + gz
    y[:, 0, 1] = -gz
    y[:, 1, 0] = -gz
    y[:, 1, 1] = gz + s * p["cc"]
    y[:, 1, 2] = -s * p["cc"]
    y[:, 2, 0] = _gm_stage2(p, s)
    y[:, 2, 1] = -s * p["cc"]
    y[:, 2, 2] = p["g2"] + s * (cl + p["co"] + p["cc"])
    return y


def ac_model(p, f, cl):
    """The model's open-loop responses at frequencies f (Hz), load cl (F).

    Returns (h_out, h_o1, z_o1, z_out): OUT / vd and v1 / vd with
    vd = V(INP, INN); v1 / i for a current i into v1 with vd = 0 (ohm); and
    OUT / i for a current into OUT with vd = 0 and no load (ohm).
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    e = np.zeros((s.size, 3, 2), dtype=complex)
    e[:, 0, 0] = 1.0
    e[:, 2, 1] = 1.0
    x = np.linalg.solve(_ymatrix(p, s, cl), e)
    z_out = np.linalg.solve(_ymatrix(p, s, 0.0), e)[:, 2, 1]
    drive = -p["gm1"] / (1.0 + s * p["tf"])
    return x[:, 2, 0] * drive, x[:, 0, 0] * drive, x[:, 0, 0], z_out


def _crossing(f, mag, level=1.0):
    """First frequency where mag falls through level (log-log interpolation)."""
    below = np.nonzero(mag < level)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("the response does not cross %.3g" % level)
    k = int(below[0])
    a = (math.log(level) - math.log(mag[k - 1])) / (math.log(mag[k]) - math.log(mag[k - 1]))
    return math.exp(math.log(f[k - 1]) + a * (math.log(f[k]) - math.log(f[k - 1])))


def ac_start(f, h_out, h_o1, z_o1, z_out, cl):
    """A starting point read off the responses' asymptotes.

    DC: A0 = |h_out|, A1 = |h_o1| (first stage), R1 = |z_o1| (v1's resistance),
    so g1 = 1/R1, gm1 = A1 g1, g2 = gm2 A1/A0.  Above p1: h_out ~ gm1/(s cc),
    so cc = gm1/(2 pi UGB); h_o1 flattens at K = gm1 (cl + cc)/(gm2 cc), which
    gives gm2; z_o1 flattens near rz.  c1 from z_o1's fall at 10 x UGB; co
    from |z_out| = 1/(2 pi f co) at the highest frequency.
    """
    f = np.asarray(f, dtype=float)
    a0, a1, r1 = abs(h_out[0]), abs(h_o1[0]), abs(z_o1[0])
    ugb = _crossing(f, np.abs(h_out))
    g1 = 1.0 / r1
    gm1 = a1 * g1
    cc = gm1 / (2 * math.pi * ugb)
    band = (f > ugb / 30) & (f < ugb / 3)
    if band.sum() < 2:
        raise FitError("too few frequencies below the UGB for a start")
    k = float(np.median(np.abs(h_o1[band])))
    gm2 = gm1 * (cl + cc) / (k * cc)
    g2 = gm2 * a1 / a0
    rz = float(np.median(np.abs(z_o1[band])))
    c1 = 1.0 / (2 * math.pi * 10 * ugb * rz)
    co = 1.0 / (2 * math.pi * f[-1] * abs(z_out[-1]))
    return {"gm1": gm1, "g1": g1, "c1": c1, "gm2": gm2, "g2": g2, "cc": cc,
            "rz": rz, "co": co, "tf": 1.0 / (2 * math.pi * 20 * ugb)}


def fit_ac(f, h_out, h_o1, z_o1, z_out, cl, rms_max=AC_RMS_MAX, f_max_ugb=AC_F_MAX_UGB,
           fixed=None):
    """Fit AC_NAMES to the four measured responses of ac_model (least squares,
    log of each ratio model / measured: magnitude and phase), up to f_max_ugb x
    the measured UGB, holding the parameters in fixed (the class-AB load's
    AB_NAMES).  z_out pins gm2 and co apart: with the load on, only about
    gm2/(cl + co) shows.  Returns (params, rms, worst), params without fixed's;
    FitError if it does not converge or rms exceeds rms_max.
    """
    fixed = dict(fixed or {})
    f = np.asarray(f, dtype=float)
    h_out, h_o1, z_o1, z_out = (np.asarray(x, dtype=complex) for x in (h_out, h_o1, z_o1, z_out))
    if not (f.size == h_out.size == h_o1.size == z_o1.size == z_out.size) or f.size < 10:
        raise FitError("the responses differ in length or are too short")
    if not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise FitError("frequencies must be positive and increasing")
    ugb = _crossing(f, np.abs(h_out))
    sel = f <= f_max_ugb * ugb
    fs = f[sel]
    meas = [h_out[sel], h_o1[sel], z_o1[sel], z_out[sel]]
    start = ac_start(f, h_out, h_o1, z_o1, z_out, cl)
    # the start reads gm2 above p1, where the class-AB load adds to it: take off
    # what it adds at the band's middle (ugb/10)
    gm_ab = abs(_gm_stage2(dict(fixed, gm2=0.0), np.array([2j * math.pi * ugb / 10]))[0])
    start["gm2"] = max(start["gm2"] - gm_ab, 0.1 * start["gm2"])
    x0 = np.log([start[n] for n in AC_NAMES])

    def resid(x):
        p = dict(zip(AC_NAMES, np.exp(x)), **fixed)
        r = np.concatenate([np.log(m / d) for m, d in zip(ac_model(p, fs, cl), meas)])
        return np.concatenate([r.real, r.imag])

    with np.errstate(all="ignore"):
        sol = least_squares(resid, x0, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not sol.success or not np.all(np.isfinite(sol.fun)):
        raise FitError("ac fit did not converge: %s" % sol.message)
    rms = float(np.sqrt(np.mean(sol.fun ** 2)))
    worst = float(np.max(np.abs(sol.fun)))
    if rms > rms_max:
        raise FitError("ac fit residual %.4g rms, above its bound %.4g" % (rms, rms_max))
    return dict(zip(AC_NAMES, (float(v) for v in np.exp(sol.x)))), rms, worst


def poles_zero(p, cl):
    """The network's poles (Hz, magnitudes, ascending) and the Miller zero (Hz,
    signed: negative in the left half-plane).  Poles: det(G + s C) = 0 of the
    three nodes, with the class-AB load's x as a fourth, less the class-AB
    doublet's pole (ab_doublet), and the fold pole 1/(2 pi tf).  The zero with
    the second stage's gm above the doublet, gm2h = gm2 + kab gm3.
    """
    gm3, kab, tab = (p.get(k, 0.0) for k in AB_NAMES)
    ab = gm3 > 0 and kab > 0 and tab > 0
    n = 4 if ab else 3
    g = np.zeros((n, n))
    c = np.zeros((n, n))
    g[:3, :3] = _ymatrix(dict(p, gm3=0.0), np.array([0.0]), cl)[0].real
    c[:3, :3] = [[p["c1"], 0, 0],
                 [0, p["cc"], -p["cc"]],
                 [0, -p["cc"], cl + p["co"] + p["cc"]]]
    if ab:
        # x: s x - kab s v1 + x / tab = 0; OUT gets gm3 x
        g[3, 3], c[3, 3], c[3, 0], g[2, 3] = 1.0 / tab, 1.0, -kab, gm3
    s = np.linalg.eigvals(-np.linalg.solve(c, g))
    poles = sorted(abs(v) / (2 * math.pi) for v in s)
    if ab:
        f_ab = ab_doublet(p)[0]
        poles.pop(int(np.argmin([abs(math.log(q / f_ab)) for q in poles])))
    if p["tf"] > 0:
        poles = sorted(poles + [1.0 / (2 * math.pi * p["tf"])])
    # H_out's numerator: -gm/rz + s cc (1/rz - gm), zero at s = gm/(cc (1 - gm rz))
    gmh = p["gm2"] + (kab * gm3 if ab else 0.0)
    z = gmh / (p["cc"] * (1.0 - gmh * p["rz"])) / (2 * math.pi)
    return poles, z


def ab_doublet(p):
    """The class-AB load's pole-zero doublet (Hz, magnitudes): the second
    stage's gm(s) = gm2 + gm3 kab s tab / (1 + s tab) has its pole at
    1/(2 pi tab) and its zero at gm2 / (gm2h 2 pi tab), gm2h = gm2 + kab gm3."""
    gmh = p["gm2"] + p["kab"] * p["gm3"]
    return 1.0 / (2 * math.pi * p["tab"]), p["gm2"] / (gmh * 2 * math.pi * p["tab"])


# ---- the class-AB load: PG's coupling to O1, and the load against its gate ----
def coupling(f, kab, tab):
    """PG / O1 of the model: kab s tab / (1 + s tab)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return kab * s * tab / (1.0 + s * tab)


def fit_coupling(f, h, f_max, rms_max=COUPLING_RMS_MAX):
    """Fit kab, tab of coupling to a measured PG / O1, up to f_max, where its
    magnitude is above COUPLING_FLOOR of its largest (below, the replica's own
    small paths show, which the model leaves out).  Least squares on the log of
    the ratio, magnitude and phase.  Returns (kab, tab, rms)."""
    f, h = np.asarray(f, dtype=float), np.asarray(h, dtype=complex)
    if f.size != h.size or f.size < 10:
        raise FitError("coupling: the response and its frequencies differ or are too short")
    sel = (f <= f_max) & (np.abs(h) > COUPLING_FLOOR * np.max(np.abs(h[f <= f_max])))
    if sel.sum() < 10:
        raise FitError("coupling: %d frequencies in the fit band" % int(sel.sum()))
    fs, hs = f[sel], h[sel]
    k0 = float(np.abs(hs[-1]))
    half = np.nonzero(np.abs(hs) >= k0 / math.sqrt(2))[0]
    t0 = 1.0 / (2 * math.pi * fs[half[0]]) if half.size else 1.0 / (2 * math.pi * fs[0])

    def resid(x):
        r = np.log(coupling(fs, math.exp(x[0]), math.exp(x[1])) / hs)
        return np.concatenate([r.real, r.imag])

    with np.errstate(all="ignore"):
        sol = least_squares(resid, np.log([k0, t0]), method="lm", xtol=1e-12, ftol=1e-12,
                            max_nfev=2000)
    if not sol.success or not np.all(np.isfinite(sol.fun)):
        raise FitError("coupling fit did not converge: %s" % sol.message)
    rms = float(np.sqrt(np.mean(sol.fun ** 2)))
    if rms > rms_max:
        raise FitError("coupling fit residual %.3g rms, above its bound %.3g" % (rms, rms_max))
    kab, tab = (float(v) for v in np.exp(sol.x))
    if not 0 < kab < 1:
        raise FitError("coupling: kab %.4g is not between 0 and 1" % kab)
    return kab, tab, rms


def fit_load(vsg, i, i_q, vsg_q, rms_max=LOAD_RMS_MAX):
    """Fit the load's current against its source-gate voltage vsg with
    driver_curve (slope s3), where i/i_q lies in LOAD_SPAN; i_q is its current
    at the quiescent vsg_q.  Returns (s3, gm_i, rms): gm_i, the fitted curve's
    d ln i / d vsg at vsg_q (so gm3 = gm_i i2q)."""
    vsg, i = np.asarray(vsg, dtype=float), np.asarray(i, dtype=float)
    order = np.argsort(vsg)
    vsg, i = vsg[order], i[order]
    sel = (i > LOAD_SPAN[0] * i_q) & (i < LOAD_SPAN[1] * i_q)
    if sel.sum() < 10:
        raise FitError("load: %d points of the sweep in its span" % int(sel.sum()))
    vs, ls = vsg[sel], np.log(i[sel])

    def resid(x):
        s3, vth, lis = x
        return np.log(driver_curve(vs, s3, vth, math.exp(lis))) - ls

    x0 = [0.04, vsg_q - 0.1, math.log(i_q)]
    with np.errstate(all="ignore"):
        sol = least_squares(resid, x0, bounds=([5e-3, -1.0, math.log(i_q) - 20],
                                               [0.2, 2.0, math.log(i_q) + 20]),
                            x_scale=[0.01, 0.05, 1.0], xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not sol.success or not np.all(np.isfinite(sol.fun)):
        raise FitError("load fit did not converge: %s" % sol.message)
    rms = float(np.sqrt(np.mean(sol.fun ** 2)))
    if rms > rms_max:
        raise FitError("load fit residual %.3g rms (ln), above its bound %.3g" % (rms, rms_max))
    s3, vth = float(sol.x[0]), float(sol.x[1])
    z = (vsg_q - vth) / (2.0 * s3)
    sig = 1.0 / (1.0 + math.exp(-z))
    gm_i = 2.0 * sig / (2.0 * s3 * float(softplus(z)))
    return s3, gm_i, rms


def precharge_r(z_pre, z_free):
    """PRE's resistance from v1's low-frequency resistance with PRE high and
    low: 1/rpre = 1/Re(z_pre) - 1/Re(z_free)."""
    gp = 1.0 / float(np.real(z_pre)) - 1.0 / float(np.real(z_free))
    if not gp > 0:
        raise FitError("PRE does not lower v1's resistance (%.4g, %.4g ohm)"
                       % (np.real(z_pre), np.real(z_free)))
    return 1.0 / gp


# ---- slew: 20% to 80% of a large step ----
def slew_rate(t, v, t_edge, t_end, lo=0.2, hi=0.8):
    """|dV/dt| between lo and hi of a step that starts at t_edge: from v at
    t_edge to v at t_end (V/s).  FitError if v does not pass both levels."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if not t[0] <= t_edge < t_end <= t[-1]:
        raise FitError("step window %.4g..%.4g lies outside the run" % (t_edge, t_end))
    v0, v1 = float(np.interp(t_edge, t, v)), float(np.interp(t_end, t, v))
    if abs(v1 - v0) < 1e-3:
        raise FitError("no step: %.4g V to %.4g V" % (v0, v1))
    keep = (t >= t_edge) & (t <= t_end)
    ts, vs = t[keep], (v[keep] - v0) / (v1 - v0)
    times = []
    for level in (lo, hi):
        k = np.nonzero(vs >= level)[0]
        if k.size == 0 or k[0] == 0:
            raise FitError("the step does not pass %.0f%%" % (100 * level))
        j = int(k[0])
        a = (level - vs[j - 1]) / (vs[j] - vs[j - 1])
        times.append(ts[j - 1] + a * (ts[j] - ts[j - 1]))
    if not times[1] > times[0]:
        raise FitError("the step's levels are out of order")
    return (hi - lo) * abs(v1 - v0) / (times[1] - times[0])


# ---- bias state: a start-up clock, a switch-on and a lag ----
def bias_state_step(t, td, tw, tb, n_grid=4000):
    """The model's bias state b(t) after EN at t = 0 (u = 1), as kavs_amp.va
    has it: the clock c = 1 - exp(-t/(2 td)); on = (1 + tanh((c - c0)/wc))/2
    with c0 = 1 - e^-0.5 (reached at td) and wc = tw e^-0.5/(2 td); b follows
    on through one lag tb (integrated exactly on a fine grid)."""
    t = np.asarray(t, dtype=float)
    tg = np.linspace(0.0, max(float(t.max()), 1e-12), n_grid)
    c = 1.0 - np.exp(-tg / (2.0 * td))
    c0, wc = 1.0 - math.exp(-0.5), tw * math.exp(-0.5) / (2.0 * td)
    on = 0.5 * (1.0 + np.tanh((c - c0) / wc))
    on0 = 0.5 * (1.0 + math.tanh(-c0 / wc))     # b starts at its asleep value
    a = math.exp(-(tg[1] - tg[0]) / tb)
    b = np.empty_like(tg)
    b[0] = on0
    for k in range(1, tg.size):
        b[k] = on[k - 1] + (b[k - 1] - on[k - 1]) * a
    return np.interp(np.maximum(t, 0.0), tg, b)


def fit_bias_state(t, n, rms_max=LAG_RMS_MAX):
    """Fit td, tw, tb of bias_state_step to a normalised start-up n(t), t from
    EN.  Returns (td, tw, tb, rms); FitError on no convergence or rms > rms_max."""
    t, n = np.asarray(t, dtype=float), np.asarray(n, dtype=float)
    if t.size < 10 or not np.all(np.isfinite(n)):
        raise FitError("bias state: too few or non-finite samples")
    levels = []
    for q in (0.1, 0.5, 0.9):
        k = np.nonzero(n >= q)[0]
        if k.size == 0:
            raise FitError("bias state never reaches %.0f%% of its final value" % (100 * q))
        levels.append(max(float(t[k[0]]), 1e-9))
    rise = max(levels[2] - levels[0], 1e-9)
    x0 = np.log([levels[1], rise / 3.0, rise / 3.0])

    def resid(x):
        return bias_state_step(t, *np.exp(x)) - n

    sol = least_squares(resid, x0, method="lm", xtol=1e-10, ftol=1e-10, max_nfev=2000)
    if not sol.success:
        raise FitError("bias state fit did not converge: %s" % sol.message)
    rms = float(np.sqrt(np.mean(sol.fun ** 2)))
    if rms > rms_max:
        raise FitError("bias state fit residual %.3g rms, above its bound %.3g" % (rms, rms_max))
    td, tw, tb = (float(v) for v in np.exp(sol.x))
    return td, tw, tb, rms


def core_start(t, n, hold=0.1e-6):
    """The first time a normalised supply current n(t) (t from EN) passes 0.5
    and stays above it for hold: the bias generator's switch-on, which the
    transient currents of the start (kick, precharge) only add to."""
    t, n = np.asarray(t, dtype=float), np.asarray(n, dtype=float)
    up = n >= 0.5
    for k in np.nonzero(up[1:] & ~up[:-1])[0] + 1:
        stay = (t >= t[k]) & (t <= t[k] + hold)
        if np.all(up[stay]) and t[k] + hold <= t[-1]:
            a = (0.5 - n[k - 1]) / (n[k] - n[k - 1])
            return float(t[k - 1] + a * (t[k] - t[k - 1]))
    raise FitError("the core's current never stays above half its final value")


def load_shape(x, s3, gm_i3):
    """The class-AB load's current over its value at x = 0, with its gate x
    above its settled level: (ln(1 + e^z) / L)^2, z = -x/(2 s3) + y, (L, y) =
    driver_shape(gm_i3, 1, s3); and its derivative in x."""
    big_l, y = driver_shape(gm_i3, 1.0, s3)
    z = -np.asarray(x, dtype=float) / (2.0 * s3) + y
    sp = softplus(z)
    sig = 1.0 / (1.0 + np.exp(-z))
    return (sp / big_l) ** 2, -sp * sig / (s3 * big_l ** 2)


def load_wake(t, v1, td, tw, tb, cpg, irep, kab, vsg3, s3, gm_i3, n_grid=4000):
    """The class-AB load's current after EN with AB low, over its final value,
    as kavs_amp.va has it: b (bias_state_step) times load_shape at x, where
    x = V(PG) less its settled level starts at vsg3 (PG parked at VDD) and
    follows  dx/dt = kab dv1/dt - b irep (1 - F(x)) / cpg:  PG tied to the
    replica's gate pd, both pulled down by its sink, b irep, and up by the
    replica itself, b irep F(x) (the load's shape at an eighth of its size);
    v1 (on t) couples in through kab.  Implicit Euler on a fine grid."""
    t = np.asarray(t, dtype=float)
    tg = np.linspace(0.0, max(float(t.max()), 1e-12), n_grid)
    b = bias_state_step(tg, td, tw, tb, n_grid=n_grid)
    vg = np.interp(tg, t, np.asarray(v1, dtype=float))
    dt = tg[1] - tg[0]
    x = np.empty_like(tg)
    x[0] = vsg3
    for k in range(1, tg.size):
        a = b[k] * irep * dt / cpg
        xp = x[k - 1] + kab * (vg[k] - vg[k - 1])
        xk = xp
        for _ in range(4):       # Newton on xk - xp + a (1 - F(xk)) = 0
            f, df = load_shape(xk, s3, gm_i3)
            xk = xk - (xk - xp + a * (1.0 - f)) / (1.0 - a * df)
        x[k] = xk
    return np.interp(np.maximum(t, 0.0), tg, b * load_shape(x, s3, gm_i3)[0])


def fit_load_wake(t, n, v1, td, irep, kab, vsg3, s3, gm_i3, rms_max=LAG_RMS_MAX):
    """Fit tw, tb of the bias state and cpg of load_wake, td given, to the
    load's normalised current n(t) after EN, v1 O1's voltage on t.  Returns
    (tw, tb, cpg, rms)."""
    t, n = np.asarray(t, dtype=float), np.asarray(n, dtype=float)
    if t.size < 10 or not np.all(np.isfinite(n)):
        raise FitError("load wake: too few or non-finite samples")
    k = np.nonzero(n >= 0.5)[0]
    if k.size == 0:
        raise FitError("the load's current never reaches half its final value")
    t50 = float(t[k[0]])
    if not t50 > td:
        raise FitError("the load turns on (%.3g s) before the bias (%.3g s)" % (t50, td))
    x0 = np.log([0.3 * td, 0.3 * td, irep * (t50 - td) / vsg3])
    lo = np.log([LAG_MIN, LAG_MIN, 1e-15])
    hi = np.log([10 * t50, 10 * t50, 1e-9])

    def resid(x):
        return load_wake(t, v1, td, *np.exp(x), irep, kab, vsg3, s3, gm_i3, n_grid=2000) - n

    sol = least_squares(resid, np.clip(x0, lo + 1e-6, hi - 1e-6), bounds=(lo, hi),
                        xtol=1e-8, ftol=1e-8, max_nfev=400)
    if not sol.success:
        raise FitError("load wake fit did not converge: %s" % sol.message)
    rms = float(np.sqrt(np.mean(sol.fun ** 2)))
    if rms > rms_max:
        raise FitError("load wake fit residual %.3g rms, above its bound %.3g" % (rms, rms_max))
    tw, tb, cpg = (float(v) for v in np.exp(sol.x))
    return tw, tb, cpg, rms


def fall_toff(t, n, t_edge):
    """toff of two equal lags from the time a normalised n(t) falls through
    0.5 after t_edge (EN's fall)."""
    t, n = np.asarray(t, dtype=float), np.asarray(n, dtype=float)
    keep = t >= t_edge
    ts, ns = t[keep], n[keep]
    k = np.nonzero(ns <= 0.5)[0]
    if k.size == 0 or k[0] == 0:
        raise FitError("the supply current does not fall through half after EN falls")
    j = int(k[0])
    a = (0.5 - ns[j - 1]) / (ns[j] - ns[j - 1])
    t50 = ts[j - 1] + a * (ts[j] - ts[j - 1]) - t_edge
    return max(t50, 1e-12) / LAG2_FALL


# ---- rails: a device's current as its voltage runs out ----
def rail_factor(v, vt, k):
    """A device's current factor with v across it: (1 - e^(-v/vt)) / (1 + k e^(-v/vt)).
    0 at v = 0, 1 far from the rail; k = 0 is the weak-inversion drain
    factor, k = 1 is tanh(v/(2 vt)), a larger k a sharper knee at vt ln k.
    Returns the factor and its derivative in v."""
    e = np.exp(-np.asarray(v, dtype=float) / vt)
    return (1.0 - e) / (1.0 + k * e), (e / vt) * (1.0 + k) / (1.0 + k * e) ** 2


def fit_rail(v, i, i_full, rms_max=RAIL_RMS_MAX):
    """Fit vt, k of rail_factor to a current i against the voltage v across
    the device that limits it, normalised to i_full.  Returns (vt, k, rms)."""
    v, n = np.asarray(v, dtype=float), np.asarray(i, dtype=float) / i_full
    if v.size < 10 or not np.all(np.isfinite(n)):
        raise FitError("rail: too few or non-finite samples")

    def resid(x):
        return rail_factor(v, *x)[0] - n

    with np.errstate(all="ignore"):
        sol = least_squares(resid, [0.03, 1.0], bounds=([2e-3, 0.0], [0.5, 1e6]),
                            x_scale=[0.01, 1.0], xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not sol.success or not np.all(np.isfinite(sol.fun)):
        raise FitError("rail fit did not converge: %s" % sol.message)
    rms = float(np.sqrt(np.mean(sol.fun ** 2)))
    if rms > rms_max:
        raise FitError("rail fit residual %.3g rms, above its bound %.3g" % (rms, rms_max))
    return float(sol.x[0]), float(sol.x[1]), rms


def stage1_at_q(gm1_ac, g1_ac, i1max, v1q, vdd, vt1n, k1n, vt1p, k1p):
    """gm1 and g1 for the model, so that at v1q, where the rail factors of
    v1's range already take a little, its first stage has the fitted
    small-signal gm1_ac and g1_ac: gm1 (f1n + f1p)/2 = gm1_ac and
    g1 + i1max/2 (f1n' + f1p') = g1_ac.  FitError if the rails alone
    conduct more than g1_ac."""
    f1n, d1n = rail_factor(v1q, vt1n, k1n)
    f1p, d1p = rail_factor(vdd - v1q, vt1p, k1p)
    g_rail = 0.5 * i1max * float(d1n + d1p)
    if not g_rail < 0.5 * g1_ac:
        raise FitError("v1's rails conduct %.4g S at v1q, against g1 %.4g S" % (g_rail, g1_ac))
    return gm1_ac / (0.5 * float(f1n + f1p)), g1_ac - g_rail


# ---- the second stage's driver: weak to strong inversion ----
def softplus(z):
    """ln(1 + e^z), without overflow."""
    z = np.asarray(z, dtype=float)
    return np.where(z > 0, z + np.log1p(np.exp(-np.abs(z))), np.log1p(np.exp(np.minimum(z, 0.0))))


def driver_curve(v, s2, vth, i_s):
    """i = i_s ln^2(1 + e^((v - vth)/(2 s2))): exponential with slope s2 (n UT)
    in weak inversion, square law in strong."""
    return i_s * softplus((np.asarray(v, dtype=float) - vth) / (2.0 * s2)) ** 2


def driver_shape(gm2, i2q, s2):
    """(L, y): the model's driver at its quiescent point, v1 = v1q, where
    ln(1 + e^y) = L and i_s = i2q / L^2, so that i = i2q and di/dv1 = gm2:
    (1 - e^-L) / L = s2 gm2 / i2q.  Newton from L = 1/r, as kavs_amp.va does;
    FitError if gm2/i2q exceeds the weak-inversion bound 1/s2."""
    r = s2 * gm2 / i2q
    if not 0 < r < 0.999:
        raise FitError("driver: gm2/i2q = %.4g /V against 1/s2 = %.4g /V" % (gm2 / i2q, 1 / s2))
    big_l = 1.0 / r
    for _ in range(40):
        big_l -= ((1.0 - math.exp(-big_l)) - r * big_l) / (math.exp(-big_l) - r)
    return big_l, math.log(math.expm1(big_l))


def fit_driver(v, i, i2q, rms_max=DRV_RMS_MAX):
    """Fit s2 (and vth, i_s) of driver_curve to the driver's current swept
    against O1, where i/i2q lies in DRV_SPAN.  Returns (s2, rms)."""
    v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    sel = (i > DRV_SPAN[0] * i2q) & (i < DRV_SPAN[1] * i2q)
    if sel.sum() < 10:
        raise FitError("driver: %d points of the sweep in its span" % int(sel.sum()))
    vs, ls = v[sel], np.log(i[sel])
    v_q = float(np.interp(math.log(i2q), ls, vs))

    def resid(x):
        s2, vth, lis = x
        return np.log(driver_curve(vs, s2, vth, math.exp(lis))) - ls

    x0 = [0.04, v_q - 0.1, math.log(i2q)]
    with np.errstate(all="ignore"):
        sol = least_squares(resid, x0, bounds=([5e-3, -1.0, math.log(i2q) - 20],
                                               [0.2, 2.0, math.log(i2q) + 20]),
                            x_scale=[0.01, 0.05, 1.0], xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not sol.success or not np.all(np.isfinite(sol.fun)):
        raise FitError("driver fit did not converge: %s" % sol.message)
    rms = float(np.sqrt(np.mean(sol.fun ** 2)))
    if rms > rms_max:
        raise FitError("driver fit residual %.3g rms (ln), above its bound %.3g" % (rms, rms_max))
    return float(sol.x[0]), rms


# ---- swing: the second stage's soft limits near the rails ----
SWING_NAMES = ("vtn", "kn", "vtp", "kp")


def swing_gain(vo, vdd, p):
    """The model's open-loop gain (V/V) with OUT held at vo (DC servo), b = 1,
    from its parameters p (a dict as kavs_amp.va names them).

    Second stage: the load i2q fp(vdd - vo) e^(-lam (vo - vdd/2)) against
    the driver, whose curve fn(vo) e^(lam (vo - vdd/2)) must carry it;
    lam = g2/(2 i2q), fn and fp rail factors.  That sets v1 and the driver's
    slope gm2_eff; g_out = d(i_drv - i_ld)/d vo.  First stage at that v1: its
    halves of i1max/2 fade by the rail factors of v1's range, so that
    gm1_eff = gm1 (f1n + f1p)/2 and g1_eff = g1 + i1max/2 (f1n' + f1p').
    A = gm1_eff / g1_eff x gm2_eff / g_out.
    """
    vo = np.asarray(vo, dtype=float)
    lam, vm = p["g2"] / (2.0 * p["i2q"]), 0.5 * vdd
    big_l, y2 = driver_shape(p["gm2"], p["i2q"], p["s2"])
    fn, dfn = rail_factor(vo, p["vtn"], p["kn"])
    fp, dfp = rail_factor(vdd - vo, p["vtp"], p["kp"])
    el = np.exp(-lam * (vo - vm))
    i_ld = p["i2q"] * fp * el
    sp = big_l * np.sqrt(i_ld / (p["i2q"] * fn / el))
    gm2_eff = i_ld * (1.0 - np.exp(-sp)) / (p["s2"] * sp)
    d_drv = i_ld * (dfn / fn + lam)
    d_ld = -p["i2q"] * el * (dfp + lam * fp)
    v1 = p["v1q"] + 2.0 * p["s2"] * (np.log(np.expm1(sp)) - y2)
    f1n, d1n = rail_factor(v1, p["vt1n"], p["k1n"])
    f1p, d1p = rail_factor(vdd - v1, p["vt1p"], p["k1p"])
    gm1_eff = p["gm1"] * 0.5 * (f1n + f1p)
    g1_eff = p["g1"] + 0.5 * p["i1max"] * (d1n + d1p)
    return gm1_eff / g1_eff * gm2_eff / (d_drv - d_ld)


def fit_swing(vo, gain_db, vdd, p, rms_max=SWING_RMS_MAX_DB):
    """Fit SWING_NAMES, the rest of swing_gain's parameters given in p, to the
    gain's drop (dB) from its value at the level nearest mid-supply.
    Returns (dict of SWING_NAMES, rms_db)."""
    vo, gdb = np.asarray(vo, dtype=float), np.asarray(gain_db, dtype=float)
    mid = int(np.argmin(np.abs(vo - 0.5 * vdd)))
    if (vo < 0.5 * vdd).sum() < 2 or (vo > 0.5 * vdd).sum() < 2:
        raise FitError("swing: fewer than two levels on a side of mid-supply")
    drop = gdb - gdb[mid]

    def resid(x):
        g = 20 * np.log10(swing_gain(vo, vdd, dict(p, **dict(zip(SWING_NAMES, x)))))
        return (g - g[mid]) - drop

    x0 = [0.04, 1.0, 0.04, 1.0]
    with np.errstate(all="ignore"):
        sol = least_squares(resid, x0, bounds=([2e-3, 0.0, 2e-3, 0.0], [0.5, 1e4, 0.5, 1e4]),
                            x_scale=[0.01, 1.0, 0.01, 1.0], xtol=1e-12, ftol=1e-12,
                            max_nfev=4000)
    if not sol.success or not np.all(np.isfinite(sol.fun)):
        raise FitError("swing fit did not converge: %s" % sol.message)
    rms = float(np.sqrt(np.mean(sol.fun ** 2)))
    if rms > rms_max:
        raise FitError("swing fit residual %.3g dB rms, above its bound %.3g dB" % (rms, rms_max))
    return dict(zip(SWING_NAMES, (float(v) for v in sol.x))), rms
