#------------------------------------------------------------------------------
# make_cases.py  -  the tests' synthetic inputs and their answers
#------------------------------------------------------------------------------
"""Generate the synthetic test inputs in this folder (make cases); they are committed with it."""

import json
import os
import re
import shutil
import subprocess
import tempfile

import numpy as np

# Runs from any folder.  Every output is deterministic: fixed parameters, fixed
# seeds, and ngspice's Date line replaced by DATE.  Raw files end in .ngraw:
# .gitignore drops *.raw as simulator output; a test copies a case to the name
# its bench writes.
HERE = os.path.dirname(os.path.abspath(__file__))
DATE = "Date: Thu Jan  1 00:00:00  1970"
TITLE = "kavsleepamp synthetic test case"


def write_raw(path, plots, binary=True):
    """Write plots in ngspice's raw layout. Each plot: (plotname, flags,
    [(name, type, array), ...]); the first vector is the scale."""
    with open(path, "wb") as fh:
        for plotname, flags, vecs in plots:
            n = len(vecs[0][2])
            head = ["Title: " + TITLE, DATE, "Plotname: " + plotname,
                    "Flags: " + flags, "No. Variables: %d" % len(vecs),
                    "No. Points: %d" % n, "Variables:"]
            head += ["\t%d\t%s\t%s" % (k, name, typ) for k, (name, typ, _) in enumerate(vecs)]
            head.append("Binary:" if binary else "Values:")
            fh.write(("\n".join(head) + "\n").encode())
            cplx = flags == "complex"
            arr = np.array([np.asarray(v, dtype=complex if cplx else float)
                            for _, _, v in vecs]).T          # points x vectors
            if binary:
                if cplx:
                    arr = np.stack([arr.real, arr.imag], axis=-1)
                fh.write(np.ascontiguousarray(arr, dtype="<f8").tobytes())
            else:
                fmt = (lambda z: "%.15e,%.15e" % (z.real, z.imag)) if cplx else \
                      (lambda x: "%.15e" % x)
                lines = []
                for p, row in enumerate(arr):
                    lines.append(" %d\t%s" % (p, fmt(row[0])))
                    lines += ["\t" + fmt(x) for x in row[1:]]
                    lines.append("")
                fh.write(("\n".join(lines) + "\n").encode())


def save_json(name, obj):
    with open(os.path.join(HERE, name), "w") as fh:
        json.dump(obj, fh, indent=1, sort_keys=True)
        fh.write("\n")


# ---- ngspice's own raw files, and damaged copies ----

RC_DECK = """* kavsleepamp test case: RC low-pass, R = 1k, C = 1n
V1 in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 10u 20u)
R1 in out 1k
C1 out 0 1n
.control
set filetype={kind}
set appendwrite
tran 0.5u 5u
write {out} v(out) v(in)
ac dec 5 1k 10meg
write {out} v(out) i(v1)
dc v1 0 1 0.25
write {out} v(out) i(v1)
.endc
.end
"""


def ngspice_cases():
    """ngspice_bin.ngraw, ngspice_ascii.ngraw: RC_DECK's three plots (transient,
    AC, DC) appended, binary and ASCII; bad_*.ngraw: damaged copies of them,
    each of which must be refused."""
    made = {}
    with tempfile.TemporaryDirectory() as tmp:
        for kind in ("binary", "ascii"):
            out = os.path.join(tmp, "rc_%s.raw" % kind)    # appendwrite: a fresh file each
            deck = os.path.join(tmp, "rc_%s.sp" % kind)
            with open(deck, "w") as fh:
                fh.write(RC_DECK.format(kind=kind, out=out))
            subprocess.run(["ngspice", "-b", deck], check=True, cwd=tmp,
                           stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
            with open(out, "rb") as fh:
                data = re.sub(rb"(?m)^Date: .*$", DATE.encode(), fh.read())
            name = "ngspice_%s.ngraw" % ("bin" if kind == "binary" else "ascii")
            with open(os.path.join(HERE, name), "wb") as fh:
                fh.write(data)
            made[kind] = data

    def bad(name, data):
        with open(os.path.join(HERE, "bad_" + name + ".ngraw"), "wb") as fh:
            fh.write(data)

    b = made["binary"]
    last = b.rfind(b"Binary:\n") + len(b"Binary:\n")
    bad("bin_cut_data", b[:last + (len(b) - last) // 2])         # half the last plot's data
    bad("bin_cut_byte", b[:-1])                                   # one byte short
    bad("bin_cut_record", b[:-8])                                 # last record partial
    second = b.find(b"Title:", 1)
    bad("bin_cut_header", b[:b.find(b"No. Points", second)])      # inside plot 2's header
    bad("bin_trailing", b + b"\x00garbage")                       # bytes after the data
    bad("bin_more_points", b.replace(b"No. Points: 5\n", b"No. Points: 6\n"))  # DC plot
    bad("bin_no_flags", b.replace(b"Flags: complex\n", b"", 1))

    a = made["ascii"]
    bad("ascii_cut_point", a[:a.rfind(b"\n 4\t")] + b"\n")        # DC's last point gone
    bad("ascii_cut_record", a[:a.rfind(b"\n\t")] + b"\n")         # last point lacks a value
    bad("ascii_cut_number", a.rstrip(b"\n")[:-4])                 # last number cut short
    second = a.find(b"Title:", 1)
    bad("ascii_cut_plot", a[:a.rfind(b"\n", 0, second - 300) + 1] + a[second:])  # plot 1 short
    bad("ascii_no_points", a.replace(b"No. Points: 5\n", b"", 1))
    k = a.rfind(b"\n\t") + 2
    bad("ascii_nonnumeric", a[:k] + b"abc" + a[a.find(b"\n", k):])
    bad("ascii_nan", a[:k] + b"nan" + a[a.find(b"\n", k):])
    bad("empty", b"")


# ---- two-pole gains: exact UGB and PM in closed form ----

def two_pole(f, a0, f1, f2):
    s = 1j * f
    return a0 / ((1 + s / f1) * (1 + s / f2))


def two_pole_exact(a0, f1, f2):
    """|H| = 1 at x = f^2 solving x^2/(f1 f2)^2 + x (1/f1^2 + 1/f2^2) + 1 - a0^2 = 0;
    PM = 180 - atan(f/f1) - atan(f/f2)."""
    qa, qb, qc = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    u = np.sqrt((-qb + np.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    pm = 180 - np.degrees(np.arctan(u / f1) + np.arctan(u / f2))
    return float(u), float(pm)


def twopole_cases():
    """twopole.ngraw (AC plot: frequency, h_ol, h_buf; DC plots icb, ipb), ac.txt and
    twopole.json, their exact UGB, phase margin and cascode margins; ac_missing.ngraw
    without h_buf; ac_twice.ngraw the AC plot written twice (a stale appended plot)."""
    f = np.logspace(0, 9, 9 * 20 + 1)                 # 1 Hz .. 1 GHz, 20 points a decade
    ol, buf = (1e4, 100.0, 2e6), (3e3, 300.0, 1.5e6)
    vecs = [("frequency", "frequency", f), ("h_ol", "voltage", two_pole(f, *ol)),
            ("h_buf", "voltage", two_pole(f, *buf))]
    casc = [replica_plot("icb", 2e-6, 0.5, 0.030), replica_plot("ipb", 2e-6, 0.4, 0.035)]
    write_raw(os.path.join(HERE, "twopole.ngraw"), [("AC Analysis", "complex", vecs)] + casc)
    write_raw(os.path.join(HERE, "ac_missing.ngraw"), [("AC Analysis", "complex", vecs[:2])] + casc)
    write_raw(os.path.join(HERE, "ac_twice.ngraw"), [("AC Analysis", "complex", vecs)] * 2 + casc)
    with open(os.path.join(HERE, "ac.txt"), "w") as fh:
        fh.write("vds_cb = 0.25\nvsd_pb = 0.2\n")
    u_ol, pm_ol = two_pole_exact(*ol)
    u_b, pm_b = two_pole_exact(*buf)
    save_json("twopole.json", {"h_ol": {"a0": ol[0], "f1": ol[1], "f2": ol[2],
                                        "ugb_hz": u_ol, "pm_deg": pm_ol,
                                        "gain_db": 20 * np.log10(abs(two_pole(1.0, *ol)))},
                               "h_buf": {"a0": buf[0], "f1": buf[1], "f2": buf[2],
                                         "ugb_hz": u_b, "pm_deg": pm_b,
                                         "gain_db": 20 * np.log10(abs(two_pole(1.0, *buf)))},
                               "casc_n_mv": (0.25 - gds_knee(0.5, 0.030)) * 1e3,
                               "casc_p_mv": (0.2 - gds_knee(0.4, 0.035)) * 1e3})


# ---- exponential settling ----

def settle_case():
    """settle_exp.ngraw (ASCII transient, v = 1 - exp(-(t - t0)/tau) from t0) and
    settle_exp.json (t0, tau and the exact settling time into 1e-3)."""
    t0, tau = 2e-6, 1e-6
    t = np.arange(0, 1501) * 10e-9                     # 0 .. 15 us, 10 ns steps
    v = np.where(t > t0, 1 - np.exp(-(t - t0) / tau), 0.0)
    write_raw(os.path.join(HERE, "settle_exp.ngraw"),
              [("Transient Analysis", "real", [("time", "time", t), ("v(out)", "voltage", v)])],
              binary=False)
    save_json("settle_exp.json", {"t0": t0, "tau": tau, "final": 1.0, "band": 1e-3,
                                  "t_settle": tau * np.log(1000)})


# ---- worst-case picks and offset draws ----

def worst_offset_cases():
    """worst_cases.json, labelled values with a tie for the worst, and
    offset_draws.txt, 50 signed offset draws."""
    save_json("worst_cases.json", {
        "max": [["ss_1p08V_85C", 4.1], ["tt_1p20V_27C", 3.2], ["ff_1p32V_m40C", 4.1],
                ["ss_1p08V_m40C", 3.9], ["ff_1p32V_85C", -1.0]],
        "max_answer": ["ff_1p32V_m40C", 4.1],            # tie at 4.1: first label as text
        "min_answer": ["ff_1p32V_85C", -1.0]})
    # Seed 2 is the first seed counting from 1 whose 50 draws have a sample sigma
    # inside the test's 2.0 +- 0.25 mV (1.98 mV; seed 1 gives 1.78 mV). The window
    # is about +-1.2 standard errors of a 50-sample sigma, so not every seed fits.
    x = np.random.default_rng(2).normal(0.3e-3, 2e-3, 50)
    with open(os.path.join(HERE, "offset_draws.txt"), "w") as fh:
        fh.write("# 50 signed offset draws in V, N(0.3 mV, 2 mV), numpy default_rng(2)\n")
        fh.write("".join("%.17g\n" % v for v in x))


# ---- d_cosim's input events and ngspice's log, as the wake and sequencer cases benches write them ----

def events_table(n, t_stop, extra=(), en_at=None):
    """An eprint table of d_cosim's inputs for n sequencers (clk, rst_n, d_en1..n, d_ok1..n):
    the 2 MHz clock to t_stop, each case's EN rising 1 ns after en_at[k] (default 0.51 us,
    10 ns after an edge) and its BIAS_OK 0.7 us after that; extra: (time, name, state)
    changes added (state '0s' or '1s')."""
    names = ["clk", "rst_n"] + ["d_en%d" % k for k in range(1, n + 1)] + \
            ["d_ok%d" % k for k in range(1, n + 1)]
    en_at = en_at or [0.51e-6] * n
    ch = [(0.0, "rst_n", "1s")]
    k = 0
    while k * 250e-9 <= t_stop:
        ch.append((k * 250e-9 + 1.7e-9, "clk", "1s" if k % 2 == 0 else "0s"))
        k += 1
    for c in range(1, n + 1):
        ch += [(en_at[c - 1] + 1.5e-9, "d_en%d" % c, "1s"),
               (en_at[c - 1] + 0.7e-6, "d_ok%d" % c, "1s")]
    ch += list(extra)
    state = {x: "0s" for x in names}
    rows = [(0.0, dict(state))]
    for t, name, v in sorted(ch, key=lambda e: e[0]):
        state[name] = v
        if rows[-1][0] == t:
            rows[-1] = (t, dict(state))
        else:
            rows.append((t, dict(state)))
    out = ["# generated by tests/cases/make_cases.py", "", "**** Results Data ****", "",
           "Time or Step"] + names + ["", ""]
    out += ["%.10e" % t + "".join("    %s" % st[x] for x in names) for t, st in rows]
    out += ["", "", "", "**** Messages ****", "", "", "**** Statistics ****", "",
            "Operating point analog/event alternations:  2", ""]
    return "\n".join(out) + "\n"


RUN_LOG = """# generated by tests/cases/make_cases.py
Circuit: * kavsleepamp synthetic test case
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
%s
No. of Data Rows : 501
Note: Simulation executed from .control section
"""


def cosim_cases():
    """events4.txt, events8.txt: clean d_cosim input tables for four and eight sequencers;
    events4_close.txt: a clock rise and case 2's EN rise 0.4 ns apart (a hazard);
    events4_okfall_enhigh.txt: case 3's BIAS_OK falling 0.5 ns after a clock rise with its
    EN high (a hazard); events4_okfall_enlow.txt: case 4's BIAS_OK falling 0.5 ns after its
    own EN fall (no hazard: EN low has cleared its sequencer); run_ok.log: a finished run;
    run_trouble.log: one that holds a d_cosim timing message; run_unfinished.log: one that
    never finished its analysis."""
    t_stop = 10e-6
    files = {
        "events4.txt": events_table(4, t_stop),
        "events8.txt": events_table(8, t_stop),
        "events4_close.txt": events_table(4, t_stop, [(3.0017e-6 + 0.4e-9, "d_en2", "0s")]),
        "events4_okfall_enhigh.txt": events_table(4, t_stop, [(4.0017e-6 + 0.5e-9, "d_ok3", "0s")]),
        "events4_okfall_enlow.txt": events_table(4, t_stop, [(6.1e-6, "d_en4", "0s"),
                                                            (6.1e-6 + 0.5e-9, "d_ok4", "0s")]),
        "run_ok.log": RUN_LOG % "",
        "run_trouble.log": RUN_LOG % "d_cosim: time reversal at 3.0017e-06",
        "run_unfinished.log": RUN_LOG.replace("No. of Data Rows : 501\n", "") % "",
    }
    for name, text in files.items():
        with open(os.path.join(HERE, name), "w") as fh:
            fh.write(text)


# ---- a synthetic wake bench ----

def _wake(t_ens, vdd, t, finals=(0.3, 0.3, 0.3, 0.3), vin=0.3):
    """Vectors and expected per-case figures of a synthetic wake run; case k woken at t_ens[k],
    its out rising from 0 towards finals[k]; the buffer's input is vin.  Asleep (before its
    EN) case k's tail sits at TAIL_SLEEP[k] and its fold nodes at 0.5 V and 0.7 V."""
    n = len(t_ens)
    tau = [0.50e-6, 0.60e-6, 0.70e-6, 0.55e-6, 0.65e-6, 0.45e-6, 0.52e-6, 0.58e-6][:n]
    tr = [4.20e-6, 4.50e-6, 4.80e-6, 4.40e-6, 4.30e-6, 4.60e-6, 4.10e-6, 4.70e-6][:n]
    tp = [0.30e-6, 0.36e-6, 0.40e-6, 0.24e-6, 0.32e-6, 0.28e-6, 0.34e-6, 0.38e-6][:n]
    pa = [5e-3, 8e-3, 3e-3, 6e-3, 4e-3, 7e-3, 2e-3, 9e-3][:n]   # fold bumps after PRE
    pb = [4e-3, 9e-3, 2e-3, 7e-3, 3e-3, 6e-3, 5e-3, 8e-3][:n]
    tail_sleep = [0.01, 0.25, 0.02, 0.3, 0.6, 0.9, 0.0, 1.2][:n]
    vecs, ens = [], []
    expect = {"t_wake": [], "t_ready": [], "ready_err": [], "ready_margin": [],
              "fold_peak": [], "t_pre": [], "out_err": [], "fa": [], "fb": [], "tail": []}
    finals = list(finals) + [0.3] * (n - len(finals))
    for k in range(n):
        t_en = t_ens[k]
        dt = t - t_en
        after = dt > 0
        ens.append(np.where(after | (dt == 0), vdd, 0.0))
        fin = finals[k]
        out = np.where(after, fin - fin * np.exp(-dt / tau[k]), 0.0)
        # 40 ns edges centred on grid points, so vdd/2 is crossed exactly there.
        ready = vdd * np.clip((dt - tr[k]) / 40e-9 + 0.5, 0, 1)
        pre = vdd * np.clip(0.5 - (dt - tp[k]) / 40e-9, 0, 1)
        # A 50 mV spike before PRE falls must not count; peaks 0.5 us after it must.
        spike = 50e-3 * np.exp(-((dt - 0.1e-6) / 30e-9) ** 2)
        fa = 0.5 + spike + pa[k] * np.exp(-((dt - tp[k] - 0.5e-6) / 0.2e-6) ** 2)
        fb = 0.7 + pb[k] * np.exp(-((dt - tp[k] - 0.6e-6) / 0.2e-6) ** 2)
        tail = np.where(after, 0.8, tail_sleep[k])
        vecs += [("out%d" % (k + 1), "voltage", out), ("ready%d" % (k + 1), "voltage", ready),
                 ("pre%d" % (k + 1), "voltage", pre), ("fa%d" % (k + 1), "voltage", fa),
                 ("fb%d" % (k + 1), "voltage", fb), ("tail%d" % (k + 1), "voltage", tail)]
        # Settled: the exact mean of out over the last 1 us, a little below its final value;
        # out rises through settled - 1 mV at t_wake after EN.
        t1, t2 = t[-1] - 1e-6 - t_en, t[-1] - t_en
        settled = fin - fin * tau[k] * (np.exp(-t1 / tau[k]) - np.exp(-t2 / tau[k])) / 1e-6
        t_wake = tau[k] * np.log(fin / (fin - settled + 1e-3))
        expect["t_wake"].append(t_wake)
        expect["t_ready"].append(tr[k])
        expect["ready_err"].append(abs(fin - fin * np.exp(-tr[k] / tau[k]) - settled))
        expect["out_err"].append(abs(settled - vin))
        expect["ready_margin"].append(tr[k] - t_wake)
        expect["fold_peak"].append(max(pa[k], pb[k]))
        expect["t_pre"].append(tp[k])
        j = int(np.argmin(np.abs(t - t_en)))               # t_en is a grid point
        expect["fa"].append(float(fa[j]))
        expect["fb"].append(float(fb[j]))
        expect["tail"].append(tail_sleep[k])
    e = expect
    printed = {"t_wake_us": max(e["t_wake"]) * 1e6, "t_ready_us": max(e["t_ready"]) * 1e6,
               "ready_err_mv": max(e["ready_err"]) * 1e3,
               "ready_margin_us": min(e["ready_margin"]) * 1e6,
               "fold_peak_mv": max(e["fold_peak"]) * 1e3,
               "t_pre_us": max(e["t_pre"]) * 1e6,
               "wake_case": int(np.argmax(e["t_wake"])) + 1,
               "out_err_mv": max(e["out_err"]) * 1e3}
    for k in range(n):
        printed.update({"t_wake%d_us" % (k + 1): e["t_wake"][k] * 1e6, "fa%d_v" % (k + 1): e["fa"][k],
                        "fb%d_v" % (k + 1): e["fb"][k], "tail%d_v" % (k + 1): e["tail"][k]})
    return vecs, ens, {"cases": e, "printed": printed}


def wake_case():
    """wake.ngraw, wake.txt, wake.json: one EN edge for the four cases."""
    t_en, vdd, t = 0.5e-6, 1.2, np.arange(0, 501) * 20e-9          # 0 .. 10 us
    vecs, ens, answers = _wake([t_en] * 4, vdd, t)
    vecs = [("time", "time", t), ("en", "voltage", ens[0])] + vecs
    write_raw(os.path.join(HERE, "wake.ngraw"), [("Transient Analysis", "real", vecs)])
    with open(os.path.join(HERE, "wake.txt"), "w") as fh:
        fh.write("t_en = %.6e\nvdd = %.6g\nvin = 0.3\n" % (t_en, vdd))
    save_json("wake.json", answers)


def _wake_per_case(name, finals, t_ens=(0.5e-6, 0.5e-6, 2.5e-6, 2.5e-6)):
    """The wake bench's form with one EN edge a case (en1..enK, t_en1..t_enK), with the shapes
    of wake_case; case k's out heads for finals[k] (0.3 V past the list), the input is 0.3 V."""
    vdd, t = 1.2, np.arange(0, 501) * 20e-9                         # 0 .. 10 us
    vecs, ens, answers = _wake(list(t_ens), vdd, t, finals)
    vecs = [("time", "time", t)] + [("en%d" % (k + 1), "voltage", e) for k, e in enumerate(ens)] + vecs
    write_raw(os.path.join(HERE, name + ".ngraw"), [("Transient Analysis", "real", vecs)])
    with open(os.path.join(HERE, name + ".txt"), "w") as fh:
        fh.write("vdd = %.6g\nvin = 0.3\n" % vdd)
        for k, te in enumerate(t_ens, 1):
            fh.write("t_en%d = %.6e\n" % (k, te))
    save_json(name + ".json", answers)


def wake_episodes_case():
    """Every case settling on its 0.3 V input; cases 3 and 4 woken 2 us after cases 1 and 2."""
    _wake_per_case("wake_episodes", (0.3, 0.3, 0.3, 0.3))


def wake_off_input_case():
    """Design review FC-7: case 3 settles 50 mV below its 0.3 V input (and case 4 2 mV above),
    cleanly and within 1 mV of its own final value, so that every other wake figure passes."""
    _wake_per_case("wake_off_input", (0.3, 0.3, 0.25, 0.302))


def wake_states_case():
    """Design review RV5-6: the bench's eight cases, each asleep in its own state (tail at
    0 .. 1.2 V before its EN), cases 5 and 6 woken later (after a short sleep)."""
    _wake_per_case("wake_states", (0.3,) * 8,
                   (0.5e-6, 0.5e-6, 0.5e-6, 0.5e-6, 2.5e-6, 2.5e-6, 0.5e-6, 0.5e-6))


# ---- a synthetic sequencer-cases bench ----

def _edge(t, at, vdd, rising=True, width=40e-9):
    """A 40 ns logic edge centred on `at`: vdd/2 exactly there when `at` is a grid point."""
    x = np.clip((t - at) / width + 0.5, 0, 1)
    return vdd * (x if rising else 1 - x)


def seqcases_case():
    """seqcases.ngraw, seqcases.txt, seqcases.json: the four cases of tb/seqcases.spice on a
    50 ns grid, 0 .. 20 us.  a: READY never rises, 30 nA plus a 2 nA/us ramp; b: bias input at
    3 us, READY at 4.5 us (OUT 7 mV short), input off 9 .. 10 us with OUT falling 0.1 V/us,
    READY falls at 9.3 us and rises again at 15 us; c: EN low 2.0 .. 2.1 us, READY at 3.5 us
    (OUT 9 mV short); d: EN falls at 2.5 us, PRE 50 ns later, 5 nA asleep."""
    vdd, vin = 1.2, 0.3
    t = np.arange(0, 401) * 50e-9
    tm = {"t_en": 0.5e-6, "t_ib": 3e-6, "t_int": 9e-6, "t_ret": 10e-6,
          "t_off_c": 2e-6, "t_on_c": 2.1e-6, "t_off_d": 2.5e-6}
    zero = np.zeros_like(t)
    en_up = _edge(t, tm["t_en"], vdd)
    tau = 0.4e-6

    def rise_from(t0, v0):          # towards 0.3 V from v0 at t0
        return np.where(t > t0, vin + (v0 - vin) * np.exp(-(t - t0) / tau), v0)

    # b: OUT up from 0 at t_ib, 0.1 V/us down from t_int to t_ret, then back up
    up = np.where(t > tm["t_ib"], vin * (1 - np.exp(-(t - tm["t_ib"]) / tau)), 0.0)
    v_int = vin * (1 - np.exp(-(tm["t_int"] - tm["t_ib"]) / tau))
    v_ret = v_int - 0.1e6 * (tm["t_ret"] - tm["t_int"])
    out_b = np.where(t <= tm["t_int"], up,
                     np.where(t <= tm["t_ret"], v_int - 0.1e6 * (t - tm["t_int"]),
                              rise_from(tm["t_ret"], v_ret)))
    rdy_b = (_edge(t, 4.5e-6, vdd) - vdd + _edge(t, 9.3e-6, vdd, False)) + _edge(t, 15e-6, vdd)
    # c: EN low 2.0 .. 2.1 us; OUT rises from t_on_c; READY at 3.5 us
    en_c = en_up - vdd + _edge(t, tm["t_off_c"], vdd, False) + _edge(t, tm["t_on_c"], vdd)
    out_c = np.where(t > tm["t_on_c"], vin * (1 - np.exp(-(t - tm["t_on_c"]) / tau)), 0.0)
    rdy_c = _edge(t, 3.5e-6, vdd)
    # d: EN falls at t_off_d, PRE 50 ns later
    en_d = en_up - vdd + _edge(t, tm["t_off_d"], vdd, False)
    pre_d = en_up - vdd + _edge(t, tm["t_off_d"] + 50e-9, vdd, False)
    # currents: a 30 nA + 2 nA/us, d 5 nA once asleep
    idd_a = np.where(t > tm["t_en"], 30e-9 + 2e-9 * (t - tm["t_en"]) / 1e-6, 0.0)
    idd_d = np.where(t > tm["t_off_d"], 5e-9, 20e-6)

    cases = {1: (zero + 0.05, en_up, en_up, zero, 0.01 * (en_up > 0)),
             2: (out_b, en_up, en_up, rdy_b, zero),
             3: (out_c, en_c, en_c, rdy_c, zero),
             4: (zero + 0.1, en_d, pre_d, zero, zero)}
    vecs = [("time", "time", t)]
    for k in range(1, 5):
        out, en, pre, rdy, ok = cases[k]
        vecs += [("out%d" % k, "voltage", out), ("en%d" % k, "voltage", en),
                 ("pre%d" % k, "voltage", pre), ("ready%d" % k, "voltage", rdy),
                 ("bias_ok%d" % k, "voltage", ok)]
    vecs += [("idd_a", "current", idd_a), ("idd_d", "current", idd_d)]
    write_raw(os.path.join(HERE, "seqcases.ngraw"), [("Transient Analysis", "real", vecs)])
    with open(os.path.join(HERE, "seqcases.txt"), "w") as fh:
        fh.write("vdd = %g\nvin = %g\n" % (vdd, vin))
        for k, v in tm.items():
            fh.write("%s = %.6e\n" % (k, v))

    def mean_last(v, w):            # trapezoids over the last w seconds (grid points)
        keep = t >= t[-1] - w - 1e-15
        tk, vk = t[keep], v[keep]
        return float(np.sum(0.5 * (vk[1:] + vk[:-1]) * np.diff(tk)) / w)

    at = lambda v, x: float(np.interp(x, t, v))
    sb, sc = mean_last(out_b, 1e-6), mean_last(out_c, 1e-6)
    keep = (t >= tm["t_int"]) & (t <= 9.3e-6)
    e1, e2, ec = abs(at(out_b, 4.5e-6) - sb), abs(at(out_b, 15e-6) - sb), abs(at(out_c, 3.5e-6) - sc)
    save_json("seqcases.json", {"printed": {
        "a_ready_rises": 0, "a_bias_ok_pct": 100 * 0.01 / vdd,
        "a_idd_na": mean_last(idd_a, 5e-6) * 1e9,
        "b_ready_rises": 2, "b_ready1_us": 1.5, "b_err1_mv": e1 * 1e3, "b_fall_us": 0.3,
        "b_stale_mv": float(np.max(np.abs(out_b[keep] - sb))) * 1e3, "b_err2_mv": e2 * 1e3,
        "c_ready_rises": 1, "c_err_mv": ec * 1e3,
        "d_ready_rises": 0, "d_pre_fall_ns": 50.0, "d_idd_na": 5.0,
        "err_mv": max(e1, e2, ec) * 1e3}})


# ---- a synthetic flag bench ----

def flag_case():
    """flag.ngraw, flag.txt, flag.json: tb/flag.spice's three macros on a 100 ns grid, 0 ..
    100 us.  A: the bias input ramped 0 -> 1.2 uA over 5 .. 45 us and back to 0 at 85 us,
    BIAS_OK up at 15 us (0.3 uA) and down at 80 us (0.15 uA); B: BIAS_OK up 0.7 us after EN,
    the flag's current 150 nA; C: BIAS_OK 1 mV, OKP 10 mV, 40 nA."""
    vdd = 1.2
    t = np.arange(0, 1001) * 100e-9
    tm = {"t_en": 1e-6, "t_ramp0": 5e-6, "t_peak": 45e-6, "t_ramp1": 85e-6, "t_settle": 20e-6}
    up = np.clip((t - tm["t_ramp0"]) / (tm["t_peak"] - tm["t_ramp0"]), 0, 1)
    down = np.clip((tm["t_ramp1"] - t) / (tm["t_ramp1"] - tm["t_peak"]), 0, 1)
    ib_a = 1.2e-6 * np.where(t <= tm["t_peak"], up, down)
    ok_a = _edge(t, 15e-6, vdd) - vdd + _edge(t, 80e-6, vdd, False)
    ok_b = _edge(t, tm["t_en"] + 0.7e-6, vdd)
    after = t > tm["t_en"]
    vecs = [("time", "time", t), ("en", "voltage", _edge(t, tm["t_en"], vdd)),
            ("ok_a", "voltage", ok_a), ("ok_b", "voltage", ok_b),
            ("ok_c", "voltage", np.where(after, 1e-3, 0.0)),
            ("okp_c", "voltage", np.where(after, 10e-3, 0.0)),
            ("ib_a", "current", ib_a), ("idd_flag", "current", np.where(after, 150e-9, 0.0)),
            ("idd_c", "current", np.where(after, 40e-9, 0.0))]
    write_raw(os.path.join(HERE, "flag.ngraw"), [("Transient Analysis", "real", vecs)])
    with open(os.path.join(HERE, "flag.txt"), "w") as fh:
        fh.write("vdd = %g\n" % vdd)
        for k, v in tm.items():
            fh.write("%s = %.6e\n" % (k, v))
    # each edge crosses 10% .. 90% of vdd in 80 ns on either side of its centre: 3 edges
    save_json("flag.json", {"printed": {
        "ib_up_ua": 0.3, "ib_dn_ua": 0.15, "hyst_ratio": 2.0, "ramp_edges": 2,
        "start_edges": 1, "t_flag_us": 0.7, "mid_ns": 3 * 160.0, "idd_na": 150.0,
        "absent_pct": 100 * 1e-3 / vdd, "absent_okp_v": 0.01, "absent_us": 99.0,
        "idd_absent_na": 40.0}})


# ---- a synthetic bias bench ----

# Knee (kavs.measure.knee_gds): the VDS where gds = 2 x gds(0.5 V), with
# i = I0 (1 + lam v)(1 - exp(-v/a)) and its exact derivative, by bisection.
def gds_knee(lam, a):
    g = lambda x: lam * (1 - np.exp(-x / a)) + (1 + lam * x) * np.exp(-x / a) / a
    target, lo, hi = 2 * g(0.5), 1e-4, 0.5
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if g(mid) > target else (lo, mid)
    return 0.5 * (lo + hi)


SWEEP = np.round(np.arange(0, 161) * 5e-3, 9)                   # 0 .. 0.8 V, 5 mV


def replica_plot(name, i0, lam, a):
    """A DC plot holding one replica current swept in |VDS|."""
    return ("DC transfer characteristic", "real",
            [("v(v-sweep)", "voltage", SWEEP),
             (name, "current", i0 * (1 + lam * SWEEP) * (1 - np.exp(-SWEEP / a)))])


def bias_case():
    """bias.ngraw, bias.txt, bias.json (the bias bench's contract), and bias_no_ircp.ngraw
    without the reference-side load cascode's plot."""
    t_en, vdd, t = 1e-6, 1.2, np.arange(0, 1001) * 20e-9          # 0 .. 20 us
    dt = t - t_en
    after = dt > 0
    lines = {"vbn": (0.45, 0.5e-6), "vbnc": (0.70, 0.8e-6), "vbp": (0.75, 1.2e-6),
             "vbpc": (0.50, 0.6e-6)}                              # final, time constant
    vecs = [("time", "time", t), ("en", "voltage", np.where(after | (dt == 0), vdd, 0.0))]
    for name, (fin, tau) in lines.items():
        vecs.append((name, "voltage", np.where(after, fin * (1 - np.exp(-dt / tau)), 0.0)))
    bump = lambda tc, w: np.exp(-((t - tc) / w) ** 2)
    vecs += [# ibias node: 0.6 V final with a 0.65 V peak at 2 us (a grid point)
             ("ibias", "voltage", np.where(after, 0.6 * (1 - np.exp(-dt / 0.05e-6)), 0.0)
              + 0.05 * bump(2e-6, 0.1e-6) * after),
             # supply current: a 100 uA spike before EN must not count, 30 uA after it
             ("idd", "current", 12e-6 * after + 100e-6 * bump(0.5e-6, 40e-9)
              + 18e-6 * bump(1.5e-6, 60e-9))]
    # replicas: (I0, lam, a) per sweep; the knees scale with a
    rep = {"ir_c": (1e-6, 0.2, 0.040), "irp_c": (1.5e-6, 0.3, 0.045),
           "ircn_c": (1e-6, 0.5, 0.030), "ircp_c": (2e-6, 0.5, 0.035),
           "ir_m40": (1e-6, 0.2, 0.030), "irp_m40": (1.5e-6, 0.3, 0.040),
           "ir_85": (1e-6, 0.2, 0.050), "irp_85": (1.5e-6, 0.3, 0.050)}
    plots = [("Transient Analysis", "real", vecs)] + [replica_plot(n, *r) for n, r in rep.items()]
    write_raw(os.path.join(HERE, "bias.ngraw"), plots)
    write_raw(os.path.join(HERE, "bias_no_ircp.ngraw"),
              [p for p in plots if p[2][-1][0] != "ircp_c"])
    # node voltages at each temperature tag
    nodes = {"c": dict(fa=0.300, fb=0.305, xr=0.297, xpa=0.850, xpb=0.846, ib=0.60, lg=0.62),
             "m40": dict(fa=0.250, fb=0.252, xr=0.249, xpa=0.880, xpb=0.879, ib=0.70, lg=0.65),
             "85": dict(fa=0.330, fb=0.331, xr=0.328, xpa=0.830, xpb=0.829, ib=0.55, lg=0.60)}
    with open(os.path.join(HERE, "bias.txt"), "w") as fh:
        fh.write("t_en = %.6e\nvdd = %.6g\n" % (t_en, vdd))
        for g, nv in nodes.items():
            for n, x in nv.items():
                fh.write("%s_%s = %.6g\n" % (n, g, x))
    k = {n: gds_knee(r[1], r[2]) for n, r in rep.items()}
    def margins(g):
        nv = nodes[g]
        return (min(nv["fa"], nv["fb"]) - k["ir_" + g],
                min(vdd - nv["xpa"], vdd - nv["xpb"]) - k["irp_" + g])
    c = nodes["c"]
    mn, mp = margins("c")
    save_json("bias.json", {"printed": {
        "t_bias_us": max(tau for _, tau in lines.values()) * np.log(100) * 1e6,
        "vibias_max_v": 0.65, "idd_peak_ua": 30.0,
        "knee_mv": k["ir_c"] * 1e3, "vx_mv": 300.0, "margin_min_mv": mn * 1e3,
        "knee_p_mv": k["irp_c"] * 1e3, "vxp_mv": (vdd - 0.850) * 1e3, "margin_p_mv": mp * 1e3,
        "ref_match_mv": max(abs(c["xr"] - c["fa"]), abs(c["xr"] - c["fb"]),
                            abs(c["xpa"] - c["xpb"])) * 1e3,
        "ref_casc_n_mv": (c["ib"] - c["xr"] - k["ircn_c"]) * 1e3,
        "ref_casc_p_mv": (c["xpa"] - c["lg"] - k["ircp_c"]) * 1e3,
        "margin_ratio_n": margins("85")[0] / margins("m40")[0],
        "margin_ratio_p": margins("85")[1] / margins("m40")[1]}})


def core_case():
    """core.ngraw, core.txt, core.json: the core bench's two replica sweeps and node voltages."""
    write_raw(os.path.join(HERE, "core.ngraw"),
              [replica_plot("ir", 4e-6, 0.2, 0.040), replica_plot("irp", 2.25e-6, 0.3, 0.090)])
    vdd, fa, fb, xpa, xpb = 1.2, 0.21, 0.205, 0.72, 0.722
    with open(os.path.join(HERE, "core.txt"), "w") as fh:
        fh.write("vdd = %g\nfa = %g\nfb = %g\nxpa = %g\nxpb = %g\n" % (vdd, fa, fb, xpa, xpb))
    mn = min(fa, fb) - gds_knee(0.2, 0.040)
    mp = min(vdd - xpa, vdd - xpb) - gds_knee(0.3, 0.090)
    save_json("core.json", {"printed": {"margin_n_mv": mn * 1e3, "margin_p_mv": mp * 1e3,
                                        "margin_mv": min(mn, mp) * 1e3}})


# ---- three-pole loop gains: gain margin; the kick of the sampling array ----

def three_pole(f, a0, f1, f2, f3):
    s = 1j * f
    return a0 / ((1 + s / f1) * (1 + s / f2) * (1 + s / f3))


def _bisect(g, lo, hi):
    """The root of an increasing g between lo and hi, in log f, to 1e-13."""
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        lo, hi = (mid, hi) if g(mid) < 0 else (lo, mid)
    return float(np.sqrt(lo * hi))


def three_pole_exact(a0, f1, f2, f3):
    """UGB where |H| = 1, PM = 180 - sum atan(f/fk) there; the phase crossover
    where sum atan(f/fk) = 180 deg and GM = -20 log10 |H| there.  Both found by
    bisection on the closed forms (|H| falls and the phase lag rises with f)."""
    mag = lambda f: abs(three_pole(f, a0, f1, f2, f3))
    lag = lambda f: np.degrees(np.arctan(f / f1) + np.arctan(f / f2) + np.arctan(f / f3))
    u = _bisect(lambda f: 1.0 - mag(f), 1e-3, 1e12)
    f180 = _bisect(lambda f: lag(f) - 180.0, 1e-3, 1e12)
    return {"a0": a0, "f1": f1, "f2": f2, "f3": f3, "ugb_hz": u,
            "pm_deg": float(180.0 - lag(u)), "f180_hz": f180,
            "gm_db": float(-20 * np.log10(mag(f180)))}


def light_case():
    """light.ngraw (AC plot: frequency, h_20f, h_1p, three-pole loop gains) and
    light.json, their exact UGB, phase margin and gain margin; light_short.ngraw
    swept only to 10 MHz: above both unity-gain frequencies, below both phase
    crossovers (no gain margin)."""
    f = np.logspace(0, 10, 10 * 40 + 1)               # 1 Hz .. 10 GHz, 40 points a decade
    g20, g1p = (3e4, 300.0, 2e7, 4e7), (3e4, 300.0, 6e6, 3e7)
    vecs = [("frequency", "frequency", f), ("h_20f", "voltage", three_pole(f, *g20)),
            ("h_1p", "voltage", three_pole(f, *g1p))]
    write_raw(os.path.join(HERE, "light.ngraw"), [("AC Analysis", "complex", vecs)])
    cut = f <= 1e7
    write_raw(os.path.join(HERE, "light_short.ngraw"),
              [("AC Analysis", "complex", [(n, t, v[cut]) for n, t, v in vecs])])
    save_json("light.json", {"h_20f": three_pole_exact(*g20), "h_1p": three_pole_exact(*g1p)})


def kick_case():
    """kick.ngraw (transient: time, out1, out2, arr1, arr2), kick.txt and kick.json.
    From t_smp, case 1 (array at 0 V) is a damped cosine below its settled value,
    out1 = s - D1 exp(-x/tau1) cos(w x), x = t - t_smp: deepest at x = 0, its
    overshoot peak where tan(w x) = -1/(w tau1), overshoot exp(-x/tau1) cos(atan(1/(w tau1)));
    case 2 (array at VDD) a plain exponential above it, out2 = s + D2 exp(-x/tau2):
    no overshoot, back within 1 mV at tau2 ln(D2/1 mV).  Case 1's last exit from
    the 1 mV band is found by bisection on the closed form, between the extrema
    that bracket it.  Both are flat long before the run's last 1 us."""
    s, vdd, t_smp, t_end = 0.3, 1.2, 1e-6, 4e-6
    d1, tau1, w = 0.26, 50e-9, 2 * np.pi / 400e-9
    d2, tau2 = 0.80, 40e-9
    t = np.arange(0, 4001) * 1e-9                      # 1 ns steps, as the bench's 1n print step
    x = np.clip(t - t_smp, 0, None)
    on = t >= t_smp
    out1 = np.where(on, s - d1 * np.exp(-x / tau1) * np.cos(w * x), s)
    out2 = np.where(on, s + d2 * np.exp(-x / tau2), s)
    arr1 = np.where(on, out1, 0.0)
    arr2 = np.where(on, out2, vdd)
    write_raw(os.path.join(HERE, "kick.ngraw"),
              [("Transient Analysis", "real", [("time", "time", t), ("out1", "voltage", out1),
                                               ("out2", "voltage", out2),
                                               ("arr1", "voltage", arr1),
                                               ("arr2", "voltage", arr2)])])
    with open(os.path.join(HERE, "kick.txt"), "w") as fh:
        fh.write("vdd = %.6e\nt_smp = %.6e\n" % (vdd, t_smp))
    phi = np.arctan(1.0 / (w * tau1))
    xo = (np.pi - phi) / w                              # the first overshoot peak
    over1 = 100.0 * np.exp(-xo / tau1) * np.cos(phi)
    # extrema of the cosine's envelope-weighted swing: x_k = (k pi - phi)/w; the last
    # extremum above 1 mV, then the band's crossing after it
    dev = lambda x: d1 * np.exp(-x / tau1) * np.cos(w * x)
    k = 0
    while abs(dev((k + 1) * np.pi / w - phi / w)) > 1e-3:
        k += 1
    xa, xb = max(0.0, (k * np.pi - phi) / w), ((k + 1) * np.pi - phi) / w
    sgn = np.sign(dev(xa))
    for _ in range(200):
        xm = 0.5 * (xa + xb)
        xa, xb = (xm, xb) if sgn * dev(xm) > 1e-3 else (xa, xm)
    t1 = 0.5 * (xa + xb)
    t2 = tau2 * np.log(d2 / 1e-3)
    save_json("kick.json", {"printed": {
        "t_kick_us": max(t1, t2) * 1e6, "overshoot_pct": over1,
        "t_kick0_us": t1 * 1e6, "t_kickv_us": t2 * 1e6,
        "overshoot0_pct": over1, "overshootv_pct": 0.0,
        "depth0_mv": d1 * 1e3, "depthv_mv": d2 * 1e3}})


# ---- the bias bench's p side (design review RV5-4): appended to bias_case's files ----

def bias_p_case():
    """Adds to bias.txt the p-side generator's nodes zp and yp at each tag, and to
    bias.json the p-side figures: ref_match_p_mv, rep_p_mv, drop_p_mv, step_p_mv and
    step_ratio_p.  Runs after bias_case (it reads that case's xpa, xpb, vdd and knee_p)."""
    path = os.path.join(HERE, "bias.txt")
    with open(path) as fh:
        kept = [l for l in fh.read().splitlines()
                if not re.match(r"(zp|yp)_|# p side", l)]
    prm = {m.group(1): float(m.group(2)) for m in
           (re.fullmatch(r"(\w+) = (\S+)", l) for l in kept) if m}
    vdd = prm["vdd"]
    # (step, rppd drop) per tag, in V: zp = xpa + step, yp = zp + drop
    parts = {"c": (0.100, 0.200), "m40": (0.080, 0.190), "85": (0.110, 0.205)}
    lines = ["# p side (RV5-4): generated by make_cases.py, bias_p_case"]
    for g, (step, drop) in parts.items():
        zp = prm["xpa_" + g] + step
        lines += ["zp_%s = %.6g" % (g, zp), "yp_%s = %.6g" % (g, zp + drop)]
    with open(path, "w") as fh:
        fh.write("\n".join(kept + lines) + "\n")
    jpath = os.path.join(HERE, "bias.json")
    with open(jpath) as fh:
        e = json.load(fh)
    pr = e["printed"]
    step, drop = parts["c"]
    pr.update({
        "ref_match_p_mv": abs(prm["xpa_c"] - prm["xpb_c"]) * 1e3,
        "rep_p_mv": (vdd - prm["xpa_c"] - step - drop) * 1e3 - pr["knee_p_mv"],
        "drop_p_mv": drop * 1e3, "step_p_mv": step * 1e3,
        "step_ratio_p": parts["85"][0] / parts["m40"][0]})
    e["generated"] = "tests/cases/make_cases.py: bias_case, bias_p_case"
    save_json("bias.json", e)

if __name__ == "__main__":
    if shutil.which("ngspice") is None:
        raise SystemExit("make_cases: ngspice is not on PATH")
    ngspice_cases()
    twopole_cases()
    settle_case()
    worst_offset_cases()
    cosim_cases()
    wake_case()
    wake_episodes_case()
    wake_off_input_case()
    wake_states_case()
    bias_case()
    bias_p_case()
    core_case()
    seqcases_case()
    flag_case()
    light_case()
    kick_case()
