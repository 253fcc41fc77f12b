#------------------------------------------------------------------------------
# measure.py  -  figures from simulated waveforms and responses
#------------------------------------------------------------------------------
"""Measurements on simulated waveforms and responses, as plain functions on numpy arrays."""

import math

import numpy as np

__all__ = [
    "MeasureError", "dc_gain_db", "ugb_pm", "settling_time", "sigma", "worst",
    "knee", "value_at", "time_mean", "cross_time", "max_after",
]


class MeasureError(ValueError):
    """A figure that cannot be measured from the data given.

    Every function here raises it rather than return a placeholder.
    """


def _real(x, what):
    """x as a finite 1-D float array; a complex x must have zero imaginary part."""
    a = np.asarray(x)
    if np.iscomplexobj(a):
        if np.any(a.imag != 0):
            raise MeasureError("%s has a nonzero imaginary part" % what)
        a = a.real
    a = np.asarray(a, dtype=np.float64)
    if a.ndim != 1 or a.size == 0:
        raise MeasureError("%s must be a non-empty 1-D array" % what)
    if not np.all(np.isfinite(a)):
        raise MeasureError("%s holds NaN or infinity" % what)
    return a


def _pair(x, y, xname, yname, increasing="strict"):
    """x (float) and y of equal length, x increasing (strictly or not)."""
    x = _real(x, xname)
    y = np.asarray(y)
    if y.shape != x.shape:
        raise MeasureError("%s and %s differ in length (%d, %d)"
                           % (xname, yname, x.size, y.size))
    if not np.all(np.isfinite(y)):
        raise MeasureError("%s holds NaN or infinity" % yname)
    d = np.diff(x)
    if increasing == "strict" and np.any(d <= 0):
        raise MeasureError("%s is not strictly increasing" % xname)
    if np.any(d < 0):
        raise MeasureError("%s decreases" % xname)
    return x, y


def dc_gain_db(f, h):
    """20 log10 |h| at the lowest frequency of f."""
    f = _real(f, "frequency")
    h = np.asarray(h)
    if h.shape != f.shape:
        raise MeasureError("frequency and gain differ in length")
    m = abs(h[int(np.argmin(f))])
    if not np.isfinite(m) or m <= 0:
        raise MeasureError("gain at the lowest frequency is %r" % m)
    return 20.0 * math.log10(m)


def ugb_pm(f, h):
    """Unity-gain frequency and phase margin of a gain h in positive sense.

    UGB: the first frequency, sweeping up, where |h| crosses 1 downward,
    interpolated linearly in log|h| against log f between the two points
    that bracket it. Phase: angle of h unwrapped from the lowest frequency,
    interpolated linearly in log f at the UGB. PM = 180 + phase(UGB) in deg.

    Returns (ugb_hz, pm_deg). Raises if |h| starts at or below 1, never
    falls below 1, or if the phase at the lowest frequency lies outside
    -135..+45 deg: a gain in positive sense sits near 0 deg at DC and no
    lower than -90 deg past its dominant pole, while a gain of the wrong
    sign sits near +-180 deg (or +90 deg past the pole).
    """
    f, h = _pair(f, h, "frequency", "gain")
    if f[0] <= 0:
        raise MeasureError("frequency must be positive")
    h = np.asarray(h, dtype=np.complex128)
    mag = np.abs(h)
    if mag[0] <= 1.0:
        raise MeasureError("|h| = %.4g at the lowest frequency: starts at or below 1"
                           % mag[0])
    below = np.nonzero(mag < 1.0)[0]
    if below.size == 0:
        raise MeasureError("|h| never crosses 1 (lowest %.4g at %.4g Hz)"
                           % (mag.min(), f[np.argmin(mag)]))
    k = int(below[0])                  # mag[k-1] >= 1 > mag[k]
    lf0, lf1 = math.log(f[k - 1]), math.log(f[k])
    lm0, lm1 = math.log(mag[k - 1]), math.log(mag[k])
    lf = lf0 + (0.0 - lm0) * (lf1 - lf0) / (lm1 - lm0)
    ugb = math.exp(lf)
    ph = np.degrees(np.unwrap(np.angle(h)))
    if not -135.0 < ph[0] < 45.0:
        raise MeasureError("phase at the lowest frequency is %.1f deg: not a gain in "
                           "positive sense" % ph[0])
    p0, p1 = ph[k - 1], ph[k]
    phase = p0 + (lf - lf0) * (p1 - p0) / (lf1 - lf0)
    return ugb, 180.0 + phase


def gain_margin(f, h):
    """Gain margin of a loop gain h in positive sense, in dB.

    The phase is unwrapped from the lowest frequency as in ugb_pm; the phase
    crossover is the first frequency above the unity-gain frequency where the
    phase falls through -180 deg, interpolated linearly in log f, and |h| there
    is interpolated in log|h| against log f.  GM = -20 log10 |h| at that point.

    Raises if h has no unity-gain frequency (as ugb_pm) or if its phase does
    not reach -180 deg above it within the sweep: the margin is then not
    measured, and a wider sweep is needed.
    """
    ugb, _ = ugb_pm(f, h)
    f, h = _pair(f, h, "frequency", "gain")
    h = np.asarray(h, dtype=np.complex128)
    ph = np.degrees(np.unwrap(np.angle(h)))
    lm = np.log(np.abs(h))
    cand = np.nonzero((f[1:] > ugb) & (ph[:-1] > -180.0) & (ph[1:] <= -180.0))[0]
    if cand.size == 0:
        raise MeasureError("phase does not reach -180 deg above the unity-gain frequency "
                           "%.4g Hz within the sweep (to %.4g Hz)" % (ugb, f[-1]))
    k = int(cand[0]) + 1               # ph[k-1] > -180 >= ph[k]
    lf0, lf1 = math.log(f[k - 1]), math.log(f[k])
    a = (-180.0 - ph[k - 1]) / (ph[k] - ph[k - 1])
    lmx = lm[k - 1] + a * (lm[k] - lm[k - 1])
    return -20.0 * lmx / math.log(10.0)


def _from(t, v, t0):
    """The samples of v at t >= t0, with v interpolated at t0 put first."""
    t, v = _pair(t, v, "time", "signal", increasing="loose")
    v = _real(v, "signal")
    if not t[0] <= t0 <= t[-1]:
        raise MeasureError("t0 = %.6g lies outside the run %.6g..%.6g"
                           % (t0, t[0], t[-1]))
    keep = t > t0
    return (np.concatenate(([t0], t[keep])),
            np.concatenate(([np.interp(t0, t, v)], v[keep])))


def value_at(t, v, tx):
    """v at time tx, interpolated linearly between samples."""
    t, v = _pair(t, v, "time", "signal", increasing="loose")
    if not t[0] <= tx <= t[-1]:
        raise MeasureError("t = %.6g lies outside the run %.6g..%.6g" % (tx, t[0], t[-1]))
    return float(np.interp(tx, t, _real(v, "signal")))


def settling_time(t, v, final, band, t0):
    """Time from t0 of v's last exit from the band |v - final| <= band.

    The exit is interpolated linearly between the last sample outside the band
    and the next sample, on the edge of the band that v leaves through.
    0 if v is inside the band at every t >= t0 (v at t0 interpolated).
    Raises if v is outside the band at the last sample: it has not settled.
    """
    if not band > 0:
        raise MeasureError("band must be positive, got %r" % band)
    ts, vs = _from(t, v, t0)
    err = vs - final
    out = np.abs(err) > band
    if out[-1]:
        raise MeasureError("not settled: |v - final| = %.4g > %.4g at the last sample"
                           % (abs(err[-1]), band))
    if not out.any():
        return 0.0
    j = int(np.nonzero(out)[0][-1])
    edge = final + band if err[j] > 0 else final - band
    a = (edge - vs[j]) / (vs[j + 1] - vs[j])
    return float(ts[j] + a * (ts[j + 1] - ts[j]) - t0)


def time_mean(t, v, t_lo, t_hi):
    """Time average of v over t_lo..t_hi (trapezoids, v interpolated at the ends)."""
    t, v = _pair(t, v, "time", "signal", increasing="loose")
    v = _real(v, "signal")
    if not (t[0] <= t_lo < t_hi <= t[-1]):
        raise MeasureError("window %.6g..%.6g is not inside the run %.6g..%.6g"
                           % (t_lo, t_hi, t[0], t[-1]))
    keep = (t > t_lo) & (t < t_hi)
    tw = np.concatenate(([t_lo], t[keep], [t_hi]))
    vw = np.concatenate(([np.interp(t_lo, t, v)], v[keep], [np.interp(t_hi, t, v)]))
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (t_hi - t_lo))


def cross_time(t, v, level, rising=True, t_from=None, which="first"):
    """Time at which v crosses `level` (rising: from below to at-or-above;
    falling: from above to at-or-below), interpolated linearly, searching
    t >= t_from (v interpolated at t_from). which: 'first' or 'last'.
    Raises if there is no such crossing.
    """
    t = _real(t, "time")
    ts, vs = _from(t, v, t[0] if t_from is None else t_from)
    if rising:
        hit = (vs[:-1] < level) & (vs[1:] >= level)
    else:
        hit = (vs[:-1] > level) & (vs[1:] <= level)
    idx = np.nonzero(hit)[0]
    if idx.size == 0:
        raise MeasureError("no %s crossing of %.4g after t = %.6g"
                           % ("rising" if rising else "falling", level, ts[0]))
    if which not in ("first", "last"):
        raise MeasureError("which must be 'first' or 'last'")
    j = int(idx[0] if which == "first" else idx[-1])
    a = (level - vs[j]) / (vs[j + 1] - vs[j])
    return float(ts[j] + a * (ts[j + 1] - ts[j]))


def max_after(t, v, t0):
    """Largest value of v over t >= t0 (v interpolated at t0 included)."""
    return float(np.max(_from(t, v, t0)[1]))


def sigma(samples):
    """Sample standard deviation (ddof = 1) of signed samples.

    The samples must keep their sign: the spread of |x| is smaller than that
    of x, so folding them would understate the figure.
    """
    x = np.asarray(samples, dtype=np.float64).ravel()
    if x.size < 2:
        raise MeasureError("sigma needs at least 2 samples, got %d" % x.size)
    if not np.all(np.isfinite(x)):
        raise MeasureError("samples hold NaN or infinity")
    return float(np.std(x, ddof=1))


def worst(cases, sense):
    """The worst case: (label, value) with the largest value for sense 'max',
    the smallest for 'min'. cases: a dict or a sequence of (label, value).
    Ties go to the label that sorts first as text, so the order of the cases
    does not matter. Raises on no cases, a repeated label or a NaN value.
    """
    if sense not in ("max", "min"):
        raise MeasureError("sense must be 'max' or 'min', got %r" % (sense,))
    items = list(cases.items()) if isinstance(cases, dict) else list(cases)
    if not items:
        raise MeasureError("no cases")
    seen = set()
    rows = []
    for item in items:
        if len(item) != 2:
            raise MeasureError("a case must be (label, value), got %r" % (item,))
        label, value = item
        if str(label) in seen:
            raise MeasureError("case label %r given twice" % (label,))
        seen.add(str(label))
        value = float(value)
        if math.isnan(value):
            raise MeasureError("case %r is NaN" % (label,))
        rows.append((-value if sense == "max" else value, str(label), label, value))
    rows.sort(key=lambda r: (r[0], r[1]))
    return rows[0][2], rows[0][3]


def knee(vds, i, fit_lo, fit_hi, frac=0.98):
    """Knee of a drain current swept in VDS.

    Fits a straight line to i over fit_lo <= vds <= fit_hi (the saturated
    region) and returns the lowest VDS above which i stays at or above
    frac x (the line at that VDS), interpolated linearly between samples.
    Raises if the fit window holds fewer than 3 samples, the line is not
    positive there, the current is already within the band at the lowest
    VDS swept (the knee is below the sweep), it never comes within the band,
    or the knee falls at or above fit_lo (the window was not saturated).
    """
    x, y = _real(vds, "vds"), _real(i, "current")
    if x.size == y.size and x.size > 1 and x[-1] < x[0]:
        x, y = x[::-1], y[::-1]      # a sweep run downward
    x, y = _pair(x, y, "vds", "current")
    if not fit_lo < fit_hi:
        raise MeasureError("fit window %.4g..%.4g is empty" % (fit_lo, fit_hi))
    w = (x >= fit_lo) & (x <= fit_hi)
    if w.sum() < 3:
        raise MeasureError("fit window %.4g..%.4g V holds %d samples"
                           % (fit_lo, fit_hi, int(w.sum())))
    slope, icpt = np.polyfit(x[w], y[w], 1)
    line = slope * x + icpt
    if np.any(line[w] <= 0):
        raise MeasureError("saturation line is not positive in the fit window")
    d = y - frac * line
    low = np.nonzero(d < 0)[0]
    if low.size == 0:
        raise MeasureError("current is within the band from the lowest VDS swept "
                           "(%.4g V): knee below the sweep" % x[0])
    j = int(low[-1])
    if j == x.size - 1:
        raise MeasureError("current ends below %.3g of its saturation line" % frac)
    vk = float(x[j] + (0.0 - d[j]) * (x[j + 1] - x[j]) / (d[j + 1] - d[j]))
    if vk >= fit_lo:
        raise MeasureError("knee %.4g V lies at or above the fit window's low end "
                           "%.4g V" % (vk, fit_lo))
    return vk


def knee_gds(vds, i, v_sat=0.5, ratio=2.0):
    """Knee of a drain current swept in VDS, by its output conductance.

    gds = di/dVDS (central differences).  The knee is the lowest VDS above
    which gds stays at or below `ratio` x gds(v_sat), interpolated linearly
    between samples: where the lower device of a cascode has come within a
    factor `ratio` of its saturated output resistance.  Used in place of
    knee() for the ac, bias and core benches: a weak-inversion sg13_lv
    device's saturated current keeps bending up with VDS (DIBL), so a line
    fitted at 0.4..0.6 V put the 2% point at about 0.19 V whatever the
    temperature.
    Raises if gds(v_sat) is not positive, v_sat is outside the sweep, gds is
    already within the bound at the lowest VDS swept, or never gets there.
    """
    x, y = _real(vds, "vds"), _real(i, "current")
    if x.size == y.size and x.size > 1 and x[-1] < x[0]:
        x, y = x[::-1], y[::-1]      # a sweep run downward
    x, y = _pair(x, y, "vds", "current")
    if x.size < 5:
        raise MeasureError("sweep of %d samples is too short" % x.size)
    if not x[0] < v_sat <= x[-1]:
        raise MeasureError("v_sat %.4g V lies outside the sweep %.4g..%.4g V"
                           % (v_sat, x[0], x[-1]))
    g = np.gradient(y, x)
    gs = float(np.interp(v_sat, x, g))
    if not gs > 0:
        raise MeasureError("gds at %.4g V is not positive (%.4g S)" % (v_sat, gs))
    d = g - ratio * gs
    upto = x <= v_sat
    high = np.nonzero((d > 0) & upto)[0]
    if high.size == 0:
        raise MeasureError("gds is within %.3g x its saturated value from the lowest "
                           "VDS swept (%.4g V): knee below the sweep" % (ratio, x[0]))
    j = int(high[-1])
    if j + 1 >= x.size or not upto[j + 1]:
        raise MeasureError("gds never comes within %.3g x its value at %.4g V"
                           % (ratio, v_sat))
    return float(x[j] + (0.0 - d[j]) * (x[j + 1] - x[j]) / (d[j + 1] - d[j]))
