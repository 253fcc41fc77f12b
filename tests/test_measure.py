#------------------------------------------------------------------------------
# test_measure.py  -  kavs.measure against closed-form answers
#------------------------------------------------------------------------------
"""kavs.measure on synthetic inputs with answers known in closed form."""

import json
import os

import numpy as np
import pytest

from kavs.measure import (MeasureError, cross_time, dc_gain_db, gain_margin, knee,
                          settling_time, sigma, ugb_pm, worst)
from kavs.raw import read_raw

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def _json(name):
    with open(os.path.join(CASES, name)) as fh:
        return json.load(fh)


@pytest.fixture(scope="module")
def twopole():
    p = read_raw(os.path.join(CASES, "twopole.ngraw"))[0]
    return p.scale.real, p, _json("twopole.json")


@pytest.mark.parametrize("vec", ["h_ol", "h_buf"])
def test_two_pole_ugb_pm(twopole, vec):
    f, p, exact = twopole
    ugb, pm = ugb_pm(f, p.get(vec))
    assert ugb == pytest.approx(exact[vec]["ugb_hz"], rel=0.005)
    assert pm == pytest.approx(exact[vec]["pm_deg"], abs=0.2)


def test_two_pole_dc_gain(twopole):
    f, p, exact = twopole
    assert dc_gain_db(f, p.get("h_ol")) == pytest.approx(exact["h_ol"]["gain_db"], abs=1e-9)


def test_ugb_refuses(twopole):
    f, p, _ = twopole
    h = p.get("h_ol")
    with pytest.raises(MeasureError, match="positive sense"):
        ugb_pm(f, -h)                                   # a gain of the wrong sign
    with pytest.raises(MeasureError, match="never crosses"):
        ugb_pm(f[:100], h[:100])                        # sweep ends below the UGB
    with pytest.raises(MeasureError, match="below 1"):
        ugb_pm(f, h / 1e5)                              # starts below 1


def test_exponential_settling():
    p = read_raw(os.path.join(CASES, "settle_exp.ngraw"))[0]
    c = _json("settle_exp.json")
    ts = settling_time(p.scale, p.get("out"), c["final"], c["band"], c["t0"])
    assert ts == pytest.approx(c["tau"] * np.log(1000), rel=1e-5)
    assert ts == pytest.approx(c["t_settle"], rel=1e-5)


def test_settling_edges():
    t = np.linspace(0, 10, 101)
    v = np.where(t < 5, 1.0, 0.0)
    assert settling_time(t, v, 0.0, 0.1, 6.0) == 0.0          # inside all along
    assert settling_time(t, v, 0.0, 0.5, 0.0) == pytest.approx(5.0 - 0.05)
    with pytest.raises(MeasureError, match="not settled"):
        settling_time(t, v, 1.0, 0.1, 0.0)


def test_worst_is_order_free():
    c = _json("worst_cases.json")
    rows = [tuple(r) for r in c["max"]]
    for order in (rows, rows[::-1], rows[2:] + rows[:2]):
        assert worst(order, "max") == tuple(c["max_answer"])
        assert worst(dict(order), "max") == tuple(c["max_answer"])
        assert worst(order, "min") == tuple(c["min_answer"])


def test_worst_refuses():
    with pytest.raises(MeasureError):
        worst([("a", 1.0), ("b", float("nan"))], "max")
    with pytest.raises(MeasureError):
        worst([], "max")
    with pytest.raises(MeasureError):
        worst([("a", 1.0), ("a", 2.0)], "min")


def test_offset_sigma_signed():
    path = os.path.join(CASES, "offset_draws.txt")
    x = np.loadtxt(path)
    assert x.size == 50 and (x < 0).any() and (x > 0).any()
    s = sigma(x)
    assert s * 1e3 == pytest.approx(2.0, abs=0.25)
    # The same draws folded to |x| give a lower figure: sigma must get them signed.
    assert sigma(np.abs(x)) < s - 0.25e-3
    with pytest.raises(MeasureError):
        sigma(x[:1])


def test_knee():
    v = np.round(np.arange(0, 161) * 5e-3, 9)
    a = 0.04
    i = 1e-6 * (1 + 0.2 * v) * (1 - np.exp(-v / a))
    assert knee(v, i, 0.4, 0.6) == pytest.approx(a * np.log(50), abs=0.5e-3)
    assert knee(v[::-1], i[::-1], 0.4, 0.6) == pytest.approx(a * np.log(50), abs=0.5e-3)
    with pytest.raises(MeasureError):
        knee(v, i, 0.1, 0.3)                    # window not saturated: knee inside it
    with pytest.raises(MeasureError):
        knee(v[40:], i[40:], 0.4, 0.6)          # sweep starts above the knee


def test_cross_time():
    t = np.linspace(0, 4, 5)
    v = np.array([0, 1, 0, 1, 0.0])
    assert cross_time(t, v, 0.5) == pytest.approx(0.5)
    assert cross_time(t, v, 0.5, t_from=1.0) == pytest.approx(2.5)
    assert cross_time(t, v, 0.5, rising=False, which="last") == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        cross_time(t, v, 2.0)


@pytest.mark.parametrize("vec", ["h_20f", "h_1p"])
def test_three_pole_gain_margin(vec):
    p = read_raw(os.path.join(CASES, "light.ngraw"))[0]
    exact = _json("light.json")[vec]
    f = p.scale.real
    assert gain_margin(f, p.get(vec)) == pytest.approx(exact["gm_db"], abs=0.05)
    ugb, pm = ugb_pm(f, p.get(vec))
    assert ugb == pytest.approx(exact["ugb_hz"], rel=0.005)
    assert pm == pytest.approx(exact["pm_deg"], abs=0.2)


def test_gain_margin_refuses():
    p = read_raw(os.path.join(CASES, "light_short.ngraw"))[0]
    with pytest.raises(MeasureError, match="-180"):
        gain_margin(p.scale.real, p.get("h_20f"))      # phase crossover above the sweep
