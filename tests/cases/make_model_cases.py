#------------------------------------------------------------------------------
# make_model_cases.py  -  synthetic inputs of the model fit's tests
#------------------------------------------------------------------------------
"""Write model_twopole.json, model_slew.json and model_bias.json (make model-cases).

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
def twopole():
    p = dict(gm1=48e-6, g1=0.126e-6, gm2=70e-6, g2=1.5e-6, cc=4.5e-12, rz=36e3, co=0.1e-12)
    cl = 5e-12
    f = np.logspace(-1, 8, 181)
    s = 2j * math.pi * f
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
    slew()
    bias()
