#------------------------------------------------------------------------------
# test_post.py  -  kavs.post as the benches run it
#------------------------------------------------------------------------------
"""kavs.post run as the benches run it, on synthetic bench output."""

import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run(bench, d):
    r = subprocess.run([sys.executable, "-m", "kavs.post", bench, str(d)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    return r.returncode, r.stdout, r.stderr


def figures(text):
    out = {}
    for line in text.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, "unparsed line %r" % line
        out[name] = float(value)
    return out


def lay(tmp_path, files):
    """Copy case files to the names the bench writes."""
    for src, dst in files.items():
        shutil.copy(os.path.join(CASES, src), tmp_path / dst)
    return tmp_path


# d_cosim's input events and ngspice's log of a clean run, as each bench writes them
WAKE_COSIM = {"events4.txt": "wake_events.txt", "run_ok.log": "run.log"}
SEQ_COSIM = {"events4.txt": "seqcases_events.txt", "run_ok.log": "run.log"}
WAKE_WORST = ["t_wake_us", "t_ready_us", "ready_err_mv", "ready_margin_us",
              "fold_peak_mv", "t_pre_us", "wake_case", "out_err_mv"]


def per_case(n):
    """The wake bench's per-case figures of n cases, in the order it prints them."""
    return [x % k for k in range(1, n + 1) for x in ("t_wake%d_us", "fa%d_v", "fb%d_v", "tail%d_v")]


def expected(name):
    with open(os.path.join(CASES, name)) as fh:
        return json.load(fh)


def test_ac(tmp_path):
    rc, out, err = run("ac", lay(tmp_path, {"twopole.ngraw": "ac.raw", "ac.txt": "ac.txt"}))
    assert rc == 0, err
    got = figures(out)
    assert list(got) == ["gain_db", "ugb_hz", "pm_deg", "ugb_buf_hz", "pm_buf_deg",
                         "gain_buf_db", "casc_n_mv", "casc_p_mv"]
    e = expected("twopole.json")
    assert got["gain_db"] == pytest.approx(e["h_ol"]["gain_db"], abs=1e-3)
    assert got["ugb_hz"] == pytest.approx(e["h_ol"]["ugb_hz"], rel=0.005)
    assert got["pm_deg"] == pytest.approx(e["h_ol"]["pm_deg"], abs=0.2)
    assert got["ugb_buf_hz"] == pytest.approx(e["h_buf"]["ugb_hz"], rel=0.005)
    assert got["pm_buf_deg"] == pytest.approx(e["h_buf"]["pm_deg"], abs=0.2)
    assert got["gain_buf_db"] == pytest.approx(e["h_buf"]["gain_db"], abs=1e-3)
    assert got["casc_n_mv"] == pytest.approx(e["casc_n_mv"], abs=1.0)
    assert got["casc_p_mv"] == pytest.approx(e["casc_p_mv"], abs=1.0)


@pytest.mark.parametrize("case,message", [
    ("ac_missing.ngraw", "'h_buf'"),                # a vector the contract names
    ("ac_twice.ngraw", "2 AC plots"),               # a stale appended plot
    ("bad_bin_cut_byte.ngraw", "truncated"),
])
def test_ac_refuses(tmp_path, case, message):
    rc, out, err = run("ac", lay(tmp_path, {case: "ac.raw", "ac.txt": "ac.txt"}))
    assert rc != 0 and out == "" and message in err


def test_ac_no_file(tmp_path):
    rc, out, err = run("ac", tmp_path)
    assert rc != 0 and out == "" and "ac.raw" in err


def test_wake(tmp_path):
    rc, out, err = run("wake", lay(tmp_path, {"wake.ngraw": "wake.raw", "wake.txt": "wake.txt", **WAKE_COSIM}))
    assert rc == 0, err
    got = figures(out)
    e = expected("wake.json")["printed"]
    assert list(got) == WAKE_WORST + per_case(4)
    assert got["wake_case"] == e["wake_case"]
    for k in ("t_wake_us", "t_ready_us", "ready_margin_us", "t_pre_us"):
        assert got[k] == pytest.approx(e[k], abs=2e-3), k          # 2 ns
    assert got["ready_err_mv"] == pytest.approx(e["ready_err_mv"], rel=2e-3)
    assert got["fold_peak_mv"] == pytest.approx(e["fold_peak_mv"], abs=1e-3)
    assert got["out_err_mv"] == pytest.approx(e["out_err_mv"], abs=1e-3)


def test_wake_episodes(tmp_path):
    """Each case timed from its own EN edge (the bench's one sequencer a case)."""
    rc, out, err = run("wake", lay(tmp_path, {"wake_episodes.ngraw": "wake.raw",
                                              "wake_episodes.txt": "wake.txt", **WAKE_COSIM}))
    assert rc == 0, err
    got = figures(out)
    e = expected("wake_episodes.json")["printed"]
    assert got["wake_case"] == e["wake_case"]
    for k in ("t_wake_us", "t_ready_us", "ready_margin_us", "t_pre_us"):
        assert got[k] == pytest.approx(e[k], abs=2e-3), k
    assert got["ready_err_mv"] == pytest.approx(e["ready_err_mv"], rel=2e-3)
    assert got["fold_peak_mv"] == pytest.approx(e["fold_peak_mv"], abs=1e-3)
    assert got["out_err_mv"] == pytest.approx(e["out_err_mv"], abs=1e-3)


def test_wake_out_err(tmp_path):
    """Design review FC-7: a buffer that settles cleanly 50 mV below its 0.3 V input passes
    every figure taken against its own settled value; out_err_mv prints that 50 mV."""
    rc, out, err = run("wake", lay(tmp_path, {"wake_off_input.ngraw": "wake.raw",
                                              "wake_off_input.txt": "wake.txt", **WAKE_COSIM}))
    assert rc == 0, err
    got = figures(out)
    e = expected("wake_off_input.json")["printed"]
    assert got["out_err_mv"] == pytest.approx(e["out_err_mv"], abs=1e-3)
    assert got["out_err_mv"] == pytest.approx(50.0, abs=0.1)
    assert got["ready_err_mv"] < 1 and got["ready_margin_us"] > 0 and got["t_wake_us"] < 5


def test_wake_out_err_against_vin(tmp_path):
    """The error is taken against wake.txt's vin, not a built-in 0.3 V."""
    lay(tmp_path, {"wake_episodes.ngraw": "wake.raw", **WAKE_COSIM})
    txt = open(os.path.join(CASES, "wake_episodes.txt")).read()
    (tmp_path / "wake.txt").write_text(txt.replace("vin = 0.3", "vin = 0.31"))
    rc, out, err = run("wake", tmp_path)
    assert rc == 0, err
    e = expected("wake_episodes.json")["cases"]["out_err"]
    # every case settles a hair below 0.3 V, so the worst is the one furthest from 0.31 V
    assert figures(out)["out_err_mv"] == pytest.approx(10.0 + max(e) * 1e3, abs=1e-3)


def test_wake_needs_vin(tmp_path):
    """No input voltage: refused, since out_err_mv would have nothing to compare with."""
    lay(tmp_path, {"wake_episodes.ngraw": "wake.raw", **WAKE_COSIM})
    txt = open(os.path.join(CASES, "wake_episodes.txt")).read()
    (tmp_path / "wake.txt").write_text(txt.replace("vin = 0.3\n", ""))
    rc, out, err = run("wake", tmp_path)
    assert rc != 0 and out == "" and "vin" in err


def test_wake_episodes_partial_edges(tmp_path):
    """Only some cases' EN edges given: refused, not guessed."""
    lay(tmp_path, {"wake_episodes.ngraw": "wake.raw", **WAKE_COSIM})
    (tmp_path / "wake.txt").write_text("vdd = 1.2\nvin = 0.3\nt_en1 = 5e-7\nt_en2 = 5e-7\n")
    rc, out, err = run("wake", tmp_path)
    assert rc != 0 and out == "" and "t_en" in err


def test_wake_needs_params(tmp_path):
    lay(tmp_path, {"wake.ngraw": "wake.raw", **WAKE_COSIM})
    (tmp_path / "wake.txt").write_text("t_en = 5e-7\nvdd 1.2\n")
    rc, out, err = run("wake", tmp_path)
    assert rc != 0 and out == "" and "vdd 1.2" in err


def test_wake_states(tmp_path):
    """Design review RV5-6: eight cases, each asleep in its own state; each case's wake time
    and its fa, fb and tail at its EN edge printed, the worst of all eight in t_wake_us."""
    rc, out, err = run("wake", lay(tmp_path, {"wake_states.ngraw": "wake.raw",
                                              "wake_states.txt": "wake.txt",
                                              "events8.txt": "wake_events.txt",
                                              "run_ok.log": "run.log"}))
    assert rc == 0, err
    got = figures(out)
    e = expected("wake_states.json")["printed"]
    assert list(got) == WAKE_WORST + per_case(8)
    assert got["wake_case"] == e["wake_case"]
    for k in range(1, 9):
        assert got["t_wake%d_us" % k] == pytest.approx(e["t_wake%d_us" % k], abs=2e-3), k
        for n in ("fa", "fb", "tail"):
            assert got["%s%d_v" % (n, k)] == pytest.approx(e["%s%d_v" % (n, k)], rel=1e-5), (n, k)
    assert got["t_wake_us"] == max(got["t_wake%d_us" % k] for k in range(1, 9))
    for k in ("t_ready_us", "ready_margin_us", "t_pre_us"):
        assert got[k] == pytest.approx(e[k], abs=2e-3), k


def test_wake_case_missing(tmp_path):
    """wake.txt naming a case that wake.raw does not hold: refused."""
    lay(tmp_path, {"wake_states.ngraw": "wake.raw", "events8.txt": "wake_events.txt",
                   "run_ok.log": "run.log"})
    txt = open(os.path.join(CASES, "wake_states.txt")).read()
    (tmp_path / "wake.txt").write_text(txt + "t_en9 = 5e-7\n")
    rc, out, err = run("wake", tmp_path)
    assert rc != 0 and out == "" and "en9" in err


@pytest.mark.parametrize("files,message", [
    ({"events4_close.txt": "wake_events.txt", "run_ok.log": "run.log"}, "0.400 ns apart"),
    ({"events4_okfall_enhigh.txt": "wake_events.txt", "run_ok.log": "run.log"}, "0.500 ns apart"),
    ({"events4.txt": "wake_events.txt", "run_trouble.log": "run.log"}, "time reversal"),
    ({"events4.txt": "wake_events.txt", "run_unfinished.log": "run.log"}, "no finished run"),
    ({"events4.txt": "wake_events.txt"}, "cannot be read"),
    ({"run_ok.log": "run.log"}, "wake_events.txt"),
    ({"events8.txt": "wake_events.txt", "run_ok.log": "run.log"}, "the bench's are"),
])
def test_wake_cosim_refuses(tmp_path, files, message):
    """d_cosim hazards (two output-changing inputs within 1.5 ns, a timing message in the
    log) fail the wake bench, as do a log or an event table that cannot be read or that is
    not the bench's."""
    lay(tmp_path, {"wake_episodes.ngraw": "wake.raw", "wake_episodes.txt": "wake.txt", **files})
    rc, out, err = run("wake", tmp_path)
    assert rc != 0 and out == "", err
    assert message in err, err


def test_wake_cosim_okfall_enlow(tmp_path):
    """A BIAS_OK fall 0.5 ns after its own EN's fall changes no output (EN low has cleared
    the sequencer): no hazard."""
    rc, out, err = run("wake", lay(tmp_path, {"wake_episodes.ngraw": "wake.raw",
                                              "wake_episodes.txt": "wake.txt",
                                              "events4_okfall_enlow.txt": "wake_events.txt",
                                              "run_ok.log": "run.log"}))
    assert rc == 0, err


def test_bias(tmp_path):
    rc, out, err = run("bias", lay(tmp_path, {"bias.ngraw": "bias.raw", "bias.txt": "bias.txt"}))
    assert rc == 0, err
    got = figures(out)
    e = expected("bias.json")["printed"]
    assert list(got) == ["t_bias_us", "vibias_max_v", "idd_peak_ua", "knee_mv", "vx_mv",
                         "margin_min_mv", "knee_p_mv", "vxp_mv", "margin_p_mv", "ref_match_mv",
                         "ref_casc_n_mv", "ref_casc_p_mv", "margin_ratio_n", "margin_ratio_p",
                         "ref_match_p_mv", "rep_p_mv", "drop_p_mv", "step_p_mv", "step_ratio_p"]
    assert got["t_bias_us"] == pytest.approx(e["t_bias_us"], abs=2e-3)
    assert got["vibias_max_v"] == pytest.approx(e["vibias_max_v"], abs=1e-6)
    assert got["idd_peak_ua"] == pytest.approx(e["idd_peak_ua"], abs=1e-3)
    for k in ("knee_mv", "margin_min_mv", "knee_p_mv", "margin_p_mv", "ref_casc_n_mv",
              "ref_casc_p_mv"):
        assert got[k] == pytest.approx(e[k], abs=1.0), k
    for k in ("vx_mv", "vxp_mv", "ref_match_mv"):
        assert got[k] == pytest.approx(e[k], abs=1e-3), k
    for k in ("margin_ratio_n", "margin_ratio_p"):
        assert got[k] == pytest.approx(e[k], rel=0.02), k


def test_bias_missing_replica(tmp_path):
    rc, out, err = run("bias", lay(tmp_path, {"bias_no_ircp.ngraw": "bias.raw",
                                              "bias.txt": "bias.txt"}))
    assert rc != 0 and out == "" and "'ircp_c'" in err


def test_bias_missing_node(tmp_path):
    lay(tmp_path, {"bias.ngraw": "bias.raw"})
    text = open(os.path.join(CASES, "bias.txt")).read()
    (tmp_path / "bias.txt").write_text("\n".join(l for l in text.splitlines()
                                                 if not l.startswith("lg_85")) + "\n")
    rc, out, err = run("bias", tmp_path)
    assert rc != 0 and out == "" and "lg_85" in err


def test_unknown_bench(tmp_path):
    rc, out, err = run("noise", tmp_path)
    assert rc == 2 and out == "" and "usage" in err


def test_core(tmp_path):
    rc, out, err = run("core", lay(tmp_path, {"core.ngraw": "core.raw", "core.txt": "core.txt"}))
    assert rc == 0, err
    got = figures(out)
    e = expected("core.json")["printed"]
    assert list(got) == ["margin_n_mv", "margin_p_mv", "margin_mv"]
    for k in got:
        assert got[k] == pytest.approx(e[k], abs=1.0), k
    assert got["margin_mv"] == min(got["margin_n_mv"], got["margin_p_mv"])


SEQCASES = ["a_ready_rises", "a_bias_ok_pct", "a_idd_na", "b_ready_rises", "b_ready1_us",
            "b_err1_mv", "b_fall_us", "b_stale_mv", "b_err2_mv", "c_ready_rises", "c_err_mv",
            "d_ready_rises", "d_pre_fall_ns", "d_idd_na", "err_mv"]


def test_seqcases(tmp_path):
    """The four cases around BIAS_OK (tb/seqcases.spice), on a synthetic run with known edges."""
    rc, out, err = run("seqcases", lay(tmp_path, {"seqcases.ngraw": "seqcases.raw",
                                                  "seqcases.txt": "seqcases.txt", **SEQ_COSIM}))
    assert rc == 0, err
    got = figures(out)
    e = expected("seqcases.json")["printed"]
    assert list(got) == SEQCASES
    for k in ("a_ready_rises", "b_ready_rises", "c_ready_rises", "d_ready_rises"):
        assert got[k] == e[k], k
    for k in ("b_ready1_us", "b_fall_us"):
        assert got[k] == pytest.approx(e[k], abs=1e-3), k           # 1 ns
    assert got["d_pre_fall_ns"] == pytest.approx(e["d_pre_fall_ns"], abs=0.1)
    for k in ("b_err1_mv", "b_stale_mv", "b_err2_mv", "c_err_mv", "err_mv"):
        assert got[k] == pytest.approx(e[k], abs=1e-3), k           # 1 uV
    for k in ("a_bias_ok_pct", "a_idd_na", "d_idd_na"):
        assert got[k] == pytest.approx(e[k], rel=1e-6), k
    assert got["err_mv"] == max(got["b_err1_mv"], got["b_err2_mv"], got["c_err_mv"])


def test_seqcases_ready_stays_up(tmp_path):
    """READY that does not fall after the bias input goes: refused, not printed as a figure
    (here the interruption is moved after READY's only fall)."""
    lay(tmp_path, {"seqcases.ngraw": "seqcases.raw", **SEQ_COSIM})
    txt = open(os.path.join(CASES, "seqcases.txt")).read()
    (tmp_path / "seqcases.txt").write_text(txt.replace("t_int = 9.000000e-06", "t_int = 9.500000e-06"))
    rc, out, err = run("seqcases", tmp_path)
    assert rc != 0 and out == "" and "does not fall" in err


def test_seqcases_needs_times(tmp_path):
    lay(tmp_path, {"seqcases.ngraw": "seqcases.raw", **SEQ_COSIM})
    txt = open(os.path.join(CASES, "seqcases.txt")).read()
    (tmp_path / "seqcases.txt").write_text(txt.replace("t_off_d = 2.500000e-06\n", ""))
    rc, out, err = run("seqcases", tmp_path)
    assert rc != 0 and out == "" and "t_off_d" in err


@pytest.mark.parametrize("files,message", [
    ({"events4_close.txt": "seqcases_events.txt", "run_ok.log": "run.log"}, "0.400 ns apart"),
    ({"events4.txt": "seqcases_events.txt", "run_trouble.log": "run.log"}, "time reversal"),
    ({"events4.txt": "seqcases_events.txt"}, "cannot be read"),
])
def test_seqcases_cosim_refuses(tmp_path, files, message):
    """The sequencer cases bench fails on a d_cosim hazard or a log it cannot read."""
    lay(tmp_path, {"seqcases.ngraw": "seqcases.raw", "seqcases.txt": "seqcases.txt", **files})
    rc, out, err = run("seqcases", tmp_path)
    assert rc != 0 and out == "" and message in err, err


FLAG = ["ib_up_ua", "ib_dn_ua", "hyst_ratio", "ramp_edges", "start_edges", "t_flag_us",
        "mid_ns", "idd_na", "absent_pct", "absent_okp_v", "absent_us", "idd_absent_na"]


def test_flag(tmp_path):
    """The bias-present flag alone (tb/flag.spice), on a synthetic run with known edges."""
    rc, out, err = run("flag", lay(tmp_path, {"flag.ngraw": "flag.raw", "flag.txt": "flag.txt"}))
    assert rc == 0, err
    got = figures(out)
    e = expected("flag.json")["printed"]
    assert list(got) == FLAG
    for k in FLAG:
        assert got[k] == pytest.approx(e[k], rel=1e-6, abs=1e-9), k


def test_flag_never_falls(tmp_path):
    """BIAS_OK that stays up on the ramp down: refused (here the ramp's peak is put after
    BIAS_OK's only fall)."""
    lay(tmp_path, {"flag.ngraw": "flag.raw"})
    txt = open(os.path.join(CASES, "flag.txt")).read()
    (tmp_path / "flag.txt").write_text(txt.replace("t_peak = 4.500000e-05", "t_peak = 8.200000e-05"))
    rc, out, err = run("flag", tmp_path)
    assert rc != 0 and out == "" and "never falls" in err


LIGHT = ["pm_deg", "gm_db", "pm_20f_deg", "gm_20f_db", "ugb_20f_hz", "pm_1p_deg", "gm_1p_db",
         "ugb_1p_hz"]


def test_light(tmp_path):
    """Light-load loop gains (tb/light.spice), on three-pole responses with exact margins."""
    rc, out, err = run("light", lay(tmp_path, {"light.ngraw": "light.raw"}))
    assert rc == 0, err
    got = figures(out)
    e = expected("light.json")
    assert list(got) == LIGHT
    for tag in ("20f", "1p"):
        assert got["pm_%s_deg" % tag] == pytest.approx(e["h_" + tag]["pm_deg"], abs=0.2)
        assert got["gm_%s_db" % tag] == pytest.approx(e["h_" + tag]["gm_db"], abs=0.05)
        assert got["ugb_%s_hz" % tag] == pytest.approx(e["h_" + tag]["ugb_hz"], rel=0.005)
    assert got["pm_deg"] == min(got["pm_20f_deg"], got["pm_1p_deg"])   # 1 pF here
    assert got["gm_db"] == min(got["gm_20f_db"], got["gm_1p_db"])


def test_light_short_sweep(tmp_path):
    """A sweep that ends below the phase crossover: no gain margin, no figure."""
    rc, out, err = run("light", lay(tmp_path, {"light_short.ngraw": "light.raw"}))
    assert rc != 0 and out == "" and "-180" in err


KICK = ["t_kick_us", "overshoot_pct", "t_kick0_us", "t_kickv_us", "overshoot0_pct",
        "overshootv_pct", "depth0_mv", "depthv_mv"]


def test_kick(tmp_path):
    """The sampling array's kick (tb/kick.spice): a damped cosine (array at 0 V) and a plain
    exponential (array at VDD), with closed-form settling and overshoot; the worst time comes
    from one case and the worst overshoot from the other."""
    rc, out, err = run("kick", lay(tmp_path, {"kick.ngraw": "kick.raw", "kick.txt": "kick.txt"}))
    assert rc == 0, err
    got = figures(out)
    e = expected("kick.json")["printed"]
    assert list(got) == KICK
    for k in ("t_kick_us", "t_kick0_us", "t_kickv_us"):
        assert got[k] == pytest.approx(e[k], abs=1e-3), k          # 1 ns
    for k in ("overshoot_pct", "overshoot0_pct"):
        assert got[k] == pytest.approx(e[k], abs=0.05), k          # the 1 ns grid near the peak
    assert got["overshootv_pct"] == 0.0
    for k in ("depth0_mv", "depthv_mv"):
        assert got[k] == pytest.approx(e[k], abs=1e-6), k
    assert got["t_kick_us"] == max(got["t_kick0_us"], got["t_kickv_us"])
    assert got["overshoot_pct"] == max(got["overshoot0_pct"], got["overshootv_pct"])


def test_kick_needs_edge_inside(tmp_path):
    """A sampling edge inside the settling window: refused."""
    lay(tmp_path, {"kick.ngraw": "kick.raw"})
    txt = open(os.path.join(CASES, "kick.txt")).read()
    (tmp_path / "kick.txt").write_text(txt.replace("t_smp = 1.000000e-06", "t_smp = 3.500000e-06"))
    rc, out, err = run("kick", tmp_path)
    assert rc != 0 and out == "" and "t_smp" in err


def test_kick_no_file(tmp_path):
    lay(tmp_path, {"kick.ngraw": "kick.raw"})
    rc, out, err = run("kick", tmp_path)
    assert rc != 0 and out == "" and "kick.txt" in err
# ---- the bias bench's p side (design review RV5-4) ----

def test_bias_p_side(tmp_path):
    """The two loads' VSD difference and the p-side margin's parts, which add up to the
    reference side's margin."""
    rc, out, err = run("bias", lay(tmp_path, {"bias.ngraw": "bias.raw", "bias.txt": "bias.txt"}))
    assert rc == 0, err
    got = figures(out)
    e = expected("bias.json")["printed"]
    for k in ("ref_match_p_mv", "drop_p_mv", "step_p_mv"):
        assert got[k] == pytest.approx(e[k], abs=1e-3), k
    assert got["rep_p_mv"] == pytest.approx(e["rep_p_mv"], abs=1.0)
    assert got["step_ratio_p"] == pytest.approx(e["step_ratio_p"], rel=1e-4)
    # the reference side (xpa) is the lower VSD in this case: the parts add up to margin_p
    assert got["rep_p_mv"] + got["drop_p_mv"] + got["step_p_mv"] == \
        pytest.approx(got["margin_p_mv"], abs=1e-6)


@pytest.mark.parametrize("node", ["zp_c", "yp_c", "zp_m40", "yp_85"])
def test_bias_p_missing_node(tmp_path, node):
    """A p-side node the bench did not write: refused, nothing printed."""
    lay(tmp_path, {"bias.ngraw": "bias.raw"})
    text = open(os.path.join(CASES, "bias.txt")).read()
    (tmp_path / "bias.txt").write_text("\n".join(l for l in text.splitlines()
                                                 if not l.startswith(node)) + "\n")
    rc, out, err = run("bias", tmp_path)
    assert rc != 0 and out == "" and node in err


def test_bias_p_step_not_positive(tmp_path):
    """A step at -40 C that is not positive gives no ratio: refused, nothing printed."""
    import re
    lay(tmp_path, {"bias.ngraw": "bias.raw"})
    text = open(os.path.join(CASES, "bias.txt")).read()
    (tmp_path / "bias.txt").write_text(re.sub(r"(?m)^zp_m40 = .*$", "zp_m40 = 0.87", text))
    rc, out, err = run("bias", tmp_path)
    assert rc != 0 and out == "" and "step" in err
