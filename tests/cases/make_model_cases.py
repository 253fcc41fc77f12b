#------------------------------------------------------------------------------
# make_model_cases.py  -  synthetic inputs of the model fit's tests
#------------------------------------------------------------------------------
"""Write the model fit's cases, tests/cases/model_*.json (make model-cases).

model_twopole.json, model_twopole_ab.json (the same with a class-AB load),
model_slew.json, model_bias.json, model_coupling.json, model_load.json and
model_load_wake.json.

Each holds a synthetic input with its known answer, from closed forms that
do not use model/fit.py, so that tests/test_fit.py checks the fit's
equations as well as its optimiser.  Deterministic: fixed values, one
fixed seed.
"""

import json
import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))


def save(name, obj):
    obj = dict(obj, generated="by tests/cases/make_model_cases.py (make model-cases); "
                              "regenerate, do not edit")
    with open(os.path.join(HERE, name), "w") as fh:
        json.dump(obj, fh, indent=1, sort_keys=True)
        fh.write("\n")


def cplx(z):
    return {"re": [float(v) for v in np.real(z)], "im": [float(v) for v in np.imag(z)]}


# ---- a two-pole Miller amplifier with its zero ----
# With no capacitance at v1 and no fold pole the network has two poles.  By
# hand, with Y = s cc / (1 + s rz cc) for rz in series with cc and c2 = cl + co:
#   OUT/vd = gm1 (gm2 + s cc (gm2 rz - 1)) / (g1 g2 + b1 s + b2 s^2)
#     b1 = g2 cc (1 + g1 rz) + g1 c2 + cc (g1 + gm2),  b2 = c2 cc (1 + g1 rz)
#   v1/vd  = -(OUT/vd) (g2 + s c2 + Y) / (gm2 - Y)
#   v1/i   = 1 / (g1 + Y + Y (gm2 - Y) / (g2 + s c2 + Y))
#   OUT/i  = 1 / (g2 + s co + Y + Y (gm2 - Y) / (g1 + Y))      (no load)
def twopole(ab=None):
    """ab: gm3, kab, tab of a class-AB load; the closed forms hold at each
    frequency with gm2 replaced by gm(s) = gm2 + gm3 kab s tab / (1 + s tab)."""
    p = dict(gm1=48e-6, g1=0.126e-6, gm2=70e-6, g2=1.5e-6, cc=4.5e-12, rz=36e3, co=0.1e-12)
    cl = 5e-12
    f = np.logspace(-1, 8, 181)
    s = 2j * math.pi * f
    if ab:
        gms = p["gm2"] + ab["gm3"] * ab["kab"] * s * ab["tab"] / (1 + s * ab["tab"])
        twopole_ab(p, ab, cl, f, s, gms)
        return
    c2 = cl + p["co"]
    y = s * p["cc"] / (1 + s * p["rz"] * p["cc"])
    b0 = p["g1"] * p["g2"]
    b1 = p["g2"] * p["cc"] * (1 + p["g1"] * p["rz"]) + p["g1"] * c2 + p["cc"] * (p["g1"] + p["gm2"])
    b2 = c2 * p["cc"] * (1 + p["g1"] * p["rz"])
    h_out = p["gm1"] * (p["gm2"] + s * p["cc"] * (p["gm2"] * p["rz"] - 1)) / (b0 + b1 * s + b2 * s * s)
    h_o1 = -h_out * (p["g2"] + s * c2 + y) / (p["gm2"] - y)
    z_o1 = 1 / (p["g1"] + y + y * (p["gm2"] - y) / (p["g2"] + s * c2 + y))
    z_out = 1 / (p["g2"] + s * p["co"] + y + y * (p["gm2"] - y) / (p["g1"] + y))
    poles = sorted(abs(r) / (2 * math.pi) for r in np.roots([b2, b1, b0]))
    zero = -p["gm2"] / (p["cc"] * (p["gm2"] * p["rz"] - 1)) / (2 * math.pi)
    # the unity-gain crossing, by bisection on |h| in log f
    hm = lambda fx: abs(p["gm1"] * (p["gm2"] + 2j * math.pi * fx * p["cc"] * (p["gm2"] * p["rz"] - 1))
                        / (b0 + b1 * 2j * math.pi * fx + b2 * (2j * math.pi * fx) ** 2))
    lo, hi = 1e3, 1e8
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if hm(mid) > 1 else (lo, mid)
    save("model_twopole.json", {
        "about": "two-pole Miller amplifier with its zero (c1 = 0, no fold pole), closed forms",
        "cl": cl, "params": p, "f": [float(v) for v in f],
        "h_out": cplx(h_out), "h_o1": cplx(h_o1), "z_o1": cplx(z_o1), "z_out": cplx(z_out),
        "a0": p["gm1"] * p["gm2"] / b0, "p1_hz": poles[0], "p2_hz": poles[1], "z_hz": zero,
        "ugb_hz": math.sqrt(lo * hi)})


def twopole_ab(p, ab, cl, f, s, gm):
    c2 = cl + p["co"]
    y = s * p["cc"] / (1 + s * p["rz"] * p["cc"])
    # the same node equations solved at each frequency, gm2 -> gm(s):
    # v1 (g1 + Y) - Y out = -gm1 vd;  out (g2 + s c2 + Y) - Y v1 + gm v1 = 0
    v1_vd = -p["gm1"] * (p["g2"] + s * c2 + y) / ((p["g1"] + y) * (p["g2"] + s * c2 + y)
                                                   + y * (gm - y))
    h_out = -v1_vd * (gm - y) / (p["g2"] + s * c2 + y)
    z_o1 = 1 / (p["g1"] + y + y * (gm - y) / (p["g2"] + s * c2 + y))
    z_out = 1 / (p["g2"] + s * p["co"] + y + y * (gm - y) / (p["g1"] + y))
    save("model_twopole_ab.json", {
        "about": "the two-pole Miller amplifier with a class-AB load: gm2 + gm3 kab s tab/(1 + s tab)",
        "cl": cl, "params": p, "ab": ab, "f": [float(v) for v in f],
        "h_out": cplx(h_out), "h_o1": cplx(v1_vd), "z_o1": cplx(z_o1), "z_out": cplx(z_out),
        "a0": p["gm1"] * p["gm2"] / (p["g1"] * p["g2"])})


# ---- the class-AB load's gate: CAB from O1, RB to pd (AC ground), its own
# capacitance cpg to ground: PG/O1 = s RB CAB / (1 + s RB (CAB + cpg)) ----
def coupling():
    cab, cpg, rb = 0.9e-12, 0.15e-12, 2.0e6
    f = np.logspace(-1, 8, 181)
    s = 2j * math.pi * f
    h = s * rb * cab / (1 + s * rb * (cab + cpg))
    save("model_coupling.json", {
        "about": "PG over O1 of CAB 0.9 pF, RB 2 Mohm and 0.15 pF at PG, closed form",
        "f": [float(v) for v in f], "h": cplx(h),
        "kab": cab / (cab + cpg), "tab": rb * (cab + cpg)})


# ---- the load against its source-gate voltage: the EKV interpolation
# i = i_s ln^2(1 + e^((vsg - vth)/(2 n UT))), and its gm/I by hand ----
N_UT, VTH, I_S = 0.028, 0.5, 3e-6


def ekv(v):
    return I_S * np.log1p(np.exp((v - VTH) / (2 * N_UT))) ** 2


def load():
    vsg = np.linspace(0.0, 1.2, 601)
    vq = 0.43
    z = (vq - VTH) / (2 * N_UT)
    gm_i = 1 / (N_UT * (1 + math.exp(-z)) * math.log1p(math.exp(z)))
    save("model_load.json", {
        "about": "EKV load, n UT 28 mV, VTH 0.5 V, I_S 3 uA, quiescent VSG 0.43 V",
        "vsg": [float(v) for v in vsg], "i": [float(v) for v in ekv(vsg)],
        "vsg_q": vq, "i_q": float(ekv(np.array([vq]))[0]), "s3": N_UT, "gm_i": gm_i})


# ---- the load's wake with AB low: b from the bias state, x from vsg3 by
# dx/dt = kab dv1/dt - b irep (1 - F(x)) / cpg, F the load's shape over its
# quiescent current (EKV above, its quiescent point at VSG = vq), v1 a ramp;
# scipy's ODE solver on both, no fit code ----
def load_wake():
    from scipy.integrate import solve_ivp
    td, tw, tb = 0.25e-6, 0.04e-6, 0.05e-6
    c0, wc = 1 - math.exp(-0.5), tw * math.exp(-0.5) / (2 * td)
    cpg, irep, kab, vq = 1.0e-12, 1e-6, 0.85, 0.43
    i_q = float(ekv(np.array([vq]))[0])
    vsg3 = vq

    def v1_rate(t):                  # O1 rises 0.4 V over 0.2 to 1.2 us
        return 0.4e6 if 0.2e-6 <= t < 1.2e-6 else 0.0

    def rhs(t, y):
        b, x = y
        c = 1 - math.exp(-t / (2 * td))
        on = 0.5 * (1 + math.tanh((c - c0) / wc))
        f = float(ekv(np.array([vq - x]))[0]) / i_q
        return [(on - b) / tb, kab * v1_rate(t) - b * irep * (1 - f) / cpg]

    b0 = 0.5 * (1 + math.tanh(-c0 / wc))
    t = np.linspace(0, 3e-6, 301)
    sol = solve_ivp(rhs, (0, 3e-6), [b0, vsg3], t_eval=t, method="Radau", rtol=1e-9,
                    atol=1e-12, max_step=2e-9)
    b, x = sol.y
    n = b * ekv(vq - x) / i_q
    v1 = 0.4 * np.clip((t - 0.2e-6) / 1e-6, 0, 1)
    z = (vq - VTH) / (2 * N_UT)
    save("model_load_wake.json", {
        "about": "the load after EN with AB low: bias td 0.25 us, tw 0.04 us, tb 0.05 us; "
                 "cpg 1 pF, irep 1 uA, kab 0.85, EKV load (model_load.json's); O1 a ramp",
        "t": [float(v) for v in t], "n": [float(v) for v in n], "v1": [float(v) for v in v1],
        "td": td, "tw": tw, "tb": tb, "cpg": cpg, "irep": irep, "kab": kab, "vsg3": vsg3,
        "s3": N_UT,
        "gm_i": 1 / (N_UT * (1 + math.exp(-z)) * math.log1p(math.exp(z)))})


# ---- a slewing step: a ramp, then an exponential approach of equal slope ----
def slew():
    sr, tau = 0.7e6, 50e-9          # V/s, s
    t = np.linspace(0, 11e-6, 2201)
    v = np.full_like(t, 0.3)
    for t_e, v0, v1 in ((1e-6, 0.3, 0.95), (6e-6, 0.95, 0.3)):
        sgn = 1.0 if v1 > v0 else -1.0
        t_lin = (abs(v1 - v0) - sr * tau) / sr     # the ramp's length
        dt = t - t_e
        ramp = v0 + sgn * sr * dt
        tail = v1 - sgn * sr * tau * np.exp(-(dt - t_lin) / tau)
        seg = np.where(dt < t_lin, ramp, tail)
        v = np.where(dt >= 0, seg, v)
    save("model_slew.json", {
        "about": "0.3 V to 0.95 V at 1 us and back at 6 us, 0.7 V/us ramps ending in 50 ns tails",
        "t": [float(x) for x in t], "v": [float(x) for x in v],
        "t_rise": 1e-6, "t_fall": 6e-6, "t_end": 11e-6, "slew": sr})


# ---- the bias state's start-up, as kavs_amp.va states it ----
# c = 1 - exp(-t/(2 td)); on = (1 + tanh((c - c0)/wc))/2, c0 = 1 - e^-0.5,
# wc = tw e^-0.5/(2 td); b' = (on - b)/tb, integrated here by scipy's ODE
# solver on its own, plus seeded noise of 0.5% of full scale.
def bias():
    from scipy.integrate import solve_ivp
    td, tw, tb = 0.55e-6, 0.13e-6, 0.09e-6
    c0, wc = 1 - math.exp(-0.5), tw * math.exp(-0.5) / (2 * td)

    def rhs(t, b):
        c = 1 - math.exp(-t / (2 * td))
        return [(0.5 * (1 + math.tanh((c - c0) / wc)) - b[0]) / tb]

    b0 = 0.5 * (1 + math.tanh(-c0 / wc))
    t = np.linspace(0, 4e-6, 401)
    sol = solve_ivp(rhs, (0, 4e-6), [b0], t_eval=t, rtol=1e-10, atol=1e-12, max_step=2e-9)
    rng = np.random.default_rng(20261225)
    n = sol.y[0] + 0.005 * rng.standard_normal(t.size)
    save("model_bias.json", {
        "about": "bias state from EN: td 0.55 us, tw 0.13 us, tb 0.09 us, 0.5% seeded noise",
        "t": [float(x) for x in t], "n": [float(x) for x in n], "td": td, "tw": tw, "tb": tb})


if __name__ == "__main__":
    twopole()
    twopole(dict(gm3=120e-6, kab=0.85, tab=1.8e-6))
    slew()
    bias()
    coupling()
    load()
    load_wake()
