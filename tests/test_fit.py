#------------------------------------------------------------------------------
# test_fit.py  -  model/fit.py against synthetic cases with known answers
#------------------------------------------------------------------------------
"""The model fit on tests/cases/model_*.json (tests/cases/make_model_cases.py).

Tolerances: the two-pole case is noise-free and its closed forms are exact,
so the fit must return its figures within 0.1% (A0, poles, zero, UGB); the
slew ramp's 20-80% slope within 0.1%; the bias state, with 0.5% seeded
noise, its delay within 2% and its two widths within 5% (noise-free, the
three come back exact: the noise trades tw against tb); the driver, rail and
swing curves, made by the fit's own functions, their parameters within 1%.
The class-AB load: the two-pole case with the load's path (closed forms, gm2
replaced by gm(s)) and the RC coupling of PG, noise-free, within 0.1%; the
load's EKV sweep, its slope and gm/I within 1%; its wake (scipy's ODE solver,
noise-free) its capacitance within 3% and the bias lag within 10% (the grid
of the fit's integration trades them a little).
"""

import json
import math
import os

import numpy as np
import pytest

from kavs.measure import ugb_pm
from model import fit

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def _json(name):
    with open(os.path.join(CASES, name)) as fh:
        return json.load(fh)


def _c(d, k):
    return np.array(d[k]["re"]) + 1j * np.array(d[k]["im"])


def _rel(a, b):
    return abs(a - b) / abs(b)


# ---- open loop: a two-pole Miller amplifier with its zero ----
@pytest.fixture(scope="module")
def twopole():
    d = _json("model_twopole.json")
    return d, np.array(d["f"]), [_c(d, k) for k in ("h_out", "h_o1", "z_o1", "z_out")]


def test_ac_model_equals_closed_forms(twopole):
    d, f, meas = twopole
    p = dict(d["params"], c1=0.0, tf=0.0)
    for m, x in zip(fit.ac_model(p, f, d["cl"]), meas):
        assert np.max(np.abs(m / x - 1)) < 1e-9


def test_fit_ac_recovers_gain_poles_zero(twopole):
    d, f, meas = twopole
    par, rms, _ = fit.fit_ac(f, *meas, d["cl"])
    assert rms < 1e-6
    assert _rel(par["gm1"] * par["gm2"] / (par["g1"] * par["g2"]), d["a0"]) < 1e-3
    poles, zero = fit.poles_zero(par, d["cl"])
    assert _rel(poles[0], d["p1_hz"]) < 1e-3
    assert _rel(poles[1], d["p2_hz"]) < 1e-3
    assert poles[2] > 100 * d["p2_hz"]          # c1 and tf, absent in the case, fitted away
    assert _rel(zero, d["z_hz"]) < 1e-3 and zero < 0      # left half-plane
    ugb, _ = ugb_pm(f, fit.ac_model(par, f, d["cl"])[0])
    assert _rel(ugb, d["ugb_hz"]) < 1e-3


def test_fit_ac_refuses_a_response_it_cannot_follow(twopole):
    d, f, meas = twopole
    bad = list(meas)
    bad[0] = meas[0] / (1 + 1j * f / 3e5) ** 2          # two poles more, below the UGB
    with pytest.raises(fit.FitError):
        fit.fit_ac(f, *bad, d["cl"])


def test_fit_ac_refuses_no_crossing(twopole):
    d, f, meas = twopole
    with pytest.raises(fit.FitError):
        fit.fit_ac(f, meas[0] * 0 + 10.0, *meas[1:], d["cl"])


def test_precharge_r():
    assert math.isclose(fit.precharge_r(200e3, 8e6), 1 / (1 / 200e3 - 1 / 8e6), rel_tol=1e-12)
    with pytest.raises(fit.FitError):
        fit.precharge_r(8e6, 8e6)


# ---- slew: a known ramp ----
def test_slew_rate_recovers_the_ramp():
    d = _json("model_slew.json")
    t, v = np.array(d["t"]), np.array(d["v"])
    assert _rel(fit.slew_rate(t, v, d["t_rise"], d["t_fall"]), d["slew"]) < 1e-3
    assert _rel(fit.slew_rate(t, v, d["t_fall"], d["t_end"]), d["slew"]) < 1e-3


def test_slew_rate_refuses_no_step():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(fit.FitError):
        fit.slew_rate(t, np.full_like(t, 0.3), 0.1e-6, 0.9e-6)


# ---- bias state ----
def test_fit_bias_state_recovers_its_times():
    d = _json("model_bias.json")
    td, tw, tb, rms = fit.fit_bias_state(np.array(d["t"]), np.array(d["n"]))
    assert rms < 0.01
    assert _rel(td, d["td"]) < 0.02
    assert _rel(tw, d["tw"]) < 0.05
    assert _rel(tb, d["tb"]) < 0.05


def test_fit_bias_state_refuses_no_start():
    t = np.linspace(0, 4e-6, 401)
    with pytest.raises(fit.FitError):
        fit.fit_bias_state(t, np.zeros_like(t))


def test_fall_toff():
    toff = 20e-9
    t = np.linspace(0, 1e-6, 100001)
    x = np.maximum(t - 0.5e-6, 0) / toff
    n = np.where(t < 0.5e-6, 1.0, (1 + x) * np.exp(-x))     # two equal lags falling
    assert _rel(fit.fall_toff(t, n, 0.5e-6), toff) < 1e-3


# ---- driver and rails ----
def test_driver_shape_meets_i2q_and_gm2():
    gm2, i2q, s2 = 70e-6, 8e-6, 0.03
    big_l, y = fit.driver_shape(gm2, i2q, s2)
    i_s = i2q / big_l ** 2
    curve = lambda dv: fit.driver_curve(dv, s2, -2 * s2 * y, i_s)   # v1 - v1q = dv
    assert math.isclose(float(curve(0.0)), i2q, rel_tol=1e-9)
    h = 1e-6
    assert math.isclose(float((curve(h) - curve(-h)) / (2 * h)), gm2, rel_tol=1e-6)
    with pytest.raises(fit.FitError):
        fit.driver_shape(1 / 0.03 * 8e-6 * 1.01, 8e-6, 0.03)   # beyond weak inversion


def test_fit_driver_recovers_its_slope():
    v = np.linspace(0, 0.6, 301)
    i = fit.driver_curve(v, 0.028, 0.35, 2e-6)
    s2, rms = fit.fit_driver(v, i, float(fit.driver_curve(0.43, 0.028, 0.35, 2e-6)))
    assert rms < 1e-6 and _rel(s2, 0.028) < 0.01


def test_fit_rail_recovers_its_knee():
    v = np.linspace(0, 0.5, 101)
    vt, k, rms = fit.fit_rail(v, 3e-6 * fit.rail_factor(v, 0.03, 12.0)[0], 3e-6)
    assert rms < 1e-6 and _rel(vt, 0.03) < 0.01 and _rel(k, 12.0) < 0.01


def test_fit_swing_recovers_its_limits():
    vdd = 1.2
    p = dict(gm1=48e-6, g1=0.126e-6, i1max=3.5e-6, v1q=0.43, vt1n=0.035, k1n=1.1, vt1p=0.06,
             k1p=5.0, gm2=70e-6, s2=0.028, g2=1.5e-6, i2q=8e-6)
    vo = np.array([0.08, 0.12, 0.16, 0.22, 0.3, 0.6, 0.9, 0.98, 1.04, 1.08, 1.12])
    true = dict(vtn=0.035, kn=6.5, vtp=0.03, kp=1.2)
    g = 20 * np.log10(fit.swing_gain(vo, vdd, dict(p, **true)))
    # at mid-supply the gain is gm1 gm2 / (g1 g2) once stage1_at_q has taken
    # the rails' share at v1q out of gm1 and g1
    gm1, g1 = fit.stage1_at_q(p["gm1"], p["g1"], p["i1max"], p["v1q"], vdd,
                              p["vt1n"], p["k1n"], p["vt1p"], p["k1p"])
    g_mid = 20 * np.log10(fit.swing_gain(vo, vdd, dict(p, gm1=gm1, g1=g1, **true)))[5]
    assert abs(g_mid - 20 * math.log10(p["gm1"] * p["gm2"] / (p["g1"] * p["g2"]))) < 1e-3
    got, rms = fit.fit_swing(vo, g, vdd, p)
    assert rms < 1e-3
    for k in true:
        assert _rel(got[k], true[k]) < 0.01


# ---- the class-AB load ----
def test_fit_ac_holds_the_class_ab_load():
    d = _json("model_twopole_ab.json")
    f = np.array(d["f"])
    meas = [_c(d, k) for k in ("h_out", "h_o1", "z_o1", "z_out")]
    p = dict(d["params"], c1=0.0, tf=0.0, **d["ab"])
    for m, x in zip(fit.ac_model(p, f, d["cl"]), meas):
        assert np.max(np.abs(m / x - 1)) < 1e-9
    par, rms, _ = fit.fit_ac(f, *meas, d["cl"], fixed=d["ab"])
    assert rms < 1e-6
    for k in ("gm1", "g1", "gm2", "g2", "cc", "rz"):
        assert _rel(par[k], d["params"][k]) < 1e-3, k
    # without the load's path the same responses cannot be followed
    with pytest.raises(fit.FitError):
        fit.fit_ac(f, *meas, d["cl"], rms_max=0.01)


def test_poles_zero_with_the_class_ab_load():
    d = _json("model_twopole_ab.json")
    p = dict(d["params"], c1=1e-15, tf=0.0, **d["ab"])
    poles, zero = fit.poles_zero(p, d["cl"])
    plain, _ = fit.poles_zero(dict(p, gm3=0.0), d["cl"])
    assert len(poles) == len(plain)                 # the doublet's pole is left out
    assert poles[0] < 1e3 and poles[1] > 1e6
    gmh = p["gm2"] + p["kab"] * p["gm3"]
    assert math.isclose(zero, gmh / (p["cc"] * (1 - gmh * p["rz"])) / (2 * math.pi), rel_tol=1e-12)
    fp, fz = fit.ab_doublet(p)
    assert math.isclose(fp, 1 / (2 * math.pi * p["tab"]), rel_tol=1e-12)
    assert math.isclose(fz, fp * p["gm2"] / gmh, rel_tol=1e-12)


def test_fit_coupling_recovers_kab_tab():
    d = _json("model_coupling.json")
    kab, tab, rms = fit.fit_coupling(np.array(d["f"]), _c(d, "h"), 1e7)
    assert rms < 1e-6
    assert _rel(kab, d["kab"]) < 1e-3 and _rel(tab, d["tab"]) < 1e-3


def test_fit_coupling_refuses_another_shape():
    d = _json("model_coupling.json")
    f = np.array(d["f"])
    with pytest.raises(fit.FitError):
        fit.fit_coupling(f, _c(d, "h") / (1 + 1j * f / 2e4), 1e7)     # a pole more


def test_fit_load_recovers_its_slope():
    d = _json("model_load.json")
    s3, gm_i, rms = fit.fit_load(np.array(d["vsg"]), np.array(d["i"]), d["i_q"], d["vsg_q"])
    assert rms < 1e-6
    assert _rel(s3, d["s3"]) < 0.01 and _rel(gm_i, d["gm_i"]) < 0.01
    # the model's shape at the fitted slope meets the load's current and gm/I
    f, df = fit.load_shape(np.array([0.0]), s3, gm_i)
    assert math.isclose(float(f[0]), 1.0, rel_tol=1e-9)
    assert _rel(float(-df[0]), gm_i) < 1e-6


def test_core_start():
    t = np.linspace(0, 2e-6, 2001)
    n = np.where(t < 0.3e-6, 0.0, 1.0)
    n[100] = 0.9                        # a spike at 0.1 us that does not stay
    assert abs(fit.core_start(t, n) - 0.2995e-6) < 2e-9
    with pytest.raises(fit.FitError):
        fit.core_start(t, np.zeros_like(t))


def test_fit_load_wake_recovers_cpg():
    d = _json("model_load_wake.json")
    t, n, v1 = (np.array(d[k]) for k in ("t", "n", "v1"))
    tw, tb, cpg, rms = fit.fit_load_wake(t, n, v1, d["td"], d["irep"], d["kab"], d["vsg3"],
                                         d["s3"], d["gm_i"])
    assert rms < 0.01
    assert _rel(cpg, d["cpg"]) < 0.03
    assert _rel(tb, d["tb"]) < 0.1
