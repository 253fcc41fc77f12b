#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plots.py  -  the datasheet's curves from a sign-off run
#------------------------------------------------------------------------------
"""Draw the datasheet's main curves as small PNG plots in doc/.

Usage: python3 tools/plots.py [--run build/signoff/kavsleepamp] [--out doc]
       (`make plots`, after `make signoff`)

Reads the raw files and logs that one `signoff run signoff/kavsleepamp.toml`
left in its run folder (spec/BENCH/CORNER/): ac.raw (open-loop and buffer
loop gain), wake.raw (the four wake-up cases), the offset samples' run.log,
noise.raw (input-referred spectrum), bias.raw (bias lines from EN) and the
swing bench's run.log (gain against OUT).  Then draws the core's layout with
tools/layout_png.py under $PYTHON_EXE.  Each plot's caption names its run:
the configuration, the commit of the clone that made it (`git rev-parse
--short HEAD` there, marked when its tree has changes not committed) and the
report's date.

Exit status 2 when a run folder, a raw file, a log line or a corner is
missing: a partial set of plots is never written over a whole one.
"""
import argparse
import datetime
import glob
import json
import os
import re
import subprocess
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kavs.raw import read_raw, RawError   # noqa: E402

CORNERS = ["tt_1p20V_27C", "ss_1p08V_m40C", "ss_1p08V_85C", "ff_1p32V_85C", "ff_1p32V_m40C"]
SIZE = (6.4, 3.6)      # inches at 100 dpi: 640 x 360 pixels
DPI = 100
MAX_BYTES = 200_000    # doc/ plots stay small


def fail(msg):
    print("plots: " + msg, file=sys.stderr)
    sys.exit(2)


def git(where, *args):
    r = subprocess.run(["git", "-C", where] + list(args), capture_output=True, text=True)
    return r.stdout.strip()


def run_name(run):
    """The caption line that names the run."""
    rep = os.path.join(run, "report.json")
    try:
        with open(rep) as fh:
            verdict = json.load(fh).get("verdict", "?")
    except (OSError, ValueError) as e:
        fail("no report in %s (%s): run `make signoff` first" % (run, e))
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(rep), datetime.timezone.utc)
    # the clone that made the run: RUN is PROJECT/build/signoff/NAME
    where = os.path.abspath(os.path.join(run, "..", "..", ".."))
    head = git(where, "rev-parse", "--short", "HEAD") or "no commit"
    dirty = git(where, "status", "--porcelain", "--untracked-files=no")
    return ("signoff run signoff/%s.toml, commit %s%s, report of %s UTC (SIGNOFF %s)"
            % (os.path.basename(run.rstrip("/")), head, "+changes" if dirty else "",
               stamp.strftime("%Y-%m-%d %H:%M"), verdict))


def plot_of(path, name):
    """The plot called `name` (case-insensitive start) in a raw file."""
    try:
        plots = read_raw(path)
    except (OSError, RawError) as e:
        fail("cannot read %s: %s" % (path, e))
    for p in plots:
        if p.plotname.lower().startswith(name.lower()):
            return p
    fail("%s holds no '%s' plot" % (path, name))


def vec(p, name, path):
    if name not in p.vectors:
        fail("%s: no vector %s" % (path, name))
    return p.vectors[name]


def corner_dir(run, bench, corner):
    d = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(d):
        fail("no run of bench %s at %s in %s" % (bench, corner, run))
    return d


def save(fig, out, name, caption):
    fig.text(0.01, 0.005, caption, fontsize=6, color="0.35", ha="left", va="bottom")
    path = os.path.join(out, name)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    if os.path.getsize(path) > MAX_BYTES:
        fail("%s is %d bytes, over %d" % (path, os.path.getsize(path), MAX_BYTES))
    print("plots: wrote %s" % os.path.relpath(path, ROOT))


def bode(run, out, cap, vname, fname, title):
    fig, (am, ph) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.35), sharex=True)
    for c in CORNERS:
        path = os.path.join(corner_dir(run, "ac", c), "ac.raw")
        p = plot_of(path, "AC Analysis")
        f = np.real(vec(p, "frequency", path))
        h = vec(p, vname, path)
        am.semilogx(f, 20 * np.log10(np.abs(h)), label=c, lw=1)
        ph.semilogx(f, np.degrees(np.unwrap(np.angle(h))), lw=1)
    am.axhline(0, color="0.6", lw=0.6)
    am.axvline(1e6, color="0.6", lw=0.6, ls=":")
    am.set_ylabel("gain (dB)")
    am.set_title(title, fontsize=9)
    am.legend(fontsize=6, ncol=2)
    ph.axhline(-180 + 55, color="0.6", lw=0.6, ls=":")
    ph.set_ylabel("phase (deg)")
    ph.set_xlabel("frequency (Hz)")
    for a in (am, ph):
        a.grid(True, which="both", lw=0.3)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out, fname, cap)


def wake(run, out, cap):
    fig, axs = plt.subplots(1, 2, figsize=(SIZE[0], SIZE[1]), sharey=True)
    for ax, c in zip(axs, ("tt_1p20V_27C", "ss_1p08V_m40C")):
        path = os.path.join(corner_dir(run, "wake", c), "wake.raw")
        p = plot_of(path, "Transient")
        t = vec(p, "time", path) * 1e6
        labels = {1: "from 0 V, EN after edge", 2: "from VDD, EN after edge",
                  3: "from 0 V, EN before edge", 4: "from VDD, EN before edge"}
        for k in range(1, 5):
            ax.plot(t, vec(p, "v(out%d)" % k, path), lw=1, label="case %d: %s" % (k, labels[k]))
        ax.plot(t, vec(p, "v(ready1)", path) * 0.25, color="0.5", lw=0.6, ls="--",
                label="READY case 1 (x0.25)")
        ax.set_title("wake-up, %s" % c, fontsize=9)
        ax.set_xlabel("time (us)")
        ax.set_xlim(0, 8)
        ax.grid(True, lw=0.3)
    axs[0].set_ylabel("OUT (V)")
    axs[0].legend(fontsize=5)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out, "wake_cases.png", cap)


def offset(run, out, cap):
    vals = []
    for d in sorted(glob.glob(os.path.join(run, "spec", "offset", "tt_1p20V_27C_sample_*"))):
        found = [float(m.group(1)) for m in
                 re.finditer(r"^vos_mv = (\S+)$", open(os.path.join(d, "run.log")).read(), re.M)]
        if len(found) != 1:
            fail("%s: %d vos_mv lines, not one" % (d, len(found)))
        vals.append(found[0])
    if len(vals) < 10:
        fail("only %d offset samples in %s" % (len(vals), run))
    v = np.array(vals)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.hist(v, bins=12, color="tab:blue", alpha=0.8)
    ax.set_xlabel("input offset (mV)")
    ax.set_ylabel("samples")
    ax.set_title("offset, %d fixed-seed mismatch samples at tt: mean %.2f mV, sigma %.2f mV"
                 % (len(v), v.mean(), v.std(ddof=1)), fontsize=9)
    ax.grid(True, lw=0.3)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out, "offset_hist.png", cap)


def noise(run, out, cap):
    path = os.path.join(corner_dir(run, "noise", "tt_1p20V_27C"), "noise.raw")
    p = plot_of(path, "Noise Spectral")
    f = vec(p, "frequency", path)
    en = vec(p, "en_nv", path)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.loglog(f, en, lw=1)
    ax.axvline(1e4, color="0.6", lw=0.6, ls=":")
    ax.axhline(80, color="tab:red", lw=0.6, ls="--", label="stretch row: 80 nV/rtHz at 10 kHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.set_title("input-referred noise, tt, 1.2 V, 27 C (.noise)", fontsize=9)
    ax.legend(fontsize=6)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out, "noise.png", cap)


def bias(run, out, cap):
    fig, axs = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for ax, c in zip(axs, ("tt_1p20V_27C", "ss_1p08V_m40C")):
        path = os.path.join(corner_dir(run, "bias", c), "bias.raw")
        p = plot_of(path, "Transient")
        t = vec(p, "time", path) * 1e6
        for n in ("v(vbn)", "v(vbnc)", "v(vbp)", "v(vbpc)", "v(en)"):
            ax.plot(t, vec(p, n, path), lw=1 if n != "v(en)" else 0.6,
                    ls="-" if n != "v(en)" else "--", label=n[2:-1].upper())
        ax.set_title("bias start from EN, %s" % c, fontsize=9)
        ax.set_xlabel("time (us)")
        ax.grid(True, lw=0.3)
    axs[0].set_ylabel("V")
    axs[0].legend(fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out, "bias_start.png", cap)


def swing(run, out, cap):
    fig, ax = plt.subplots(figsize=SIZE)
    # the swing bench runs at the corners its row names (the stretch row: ss, 1.08 V, -40 C)
    have = [c for c in CORNERS if os.path.isdir(os.path.join(run, "spec", "swing", c))]
    if not have:
        fail("no run of bench swing in %s" % run)
    for c in have:
        log = os.path.join(corner_dir(run, "swing", c), "run.log")
        pts = [(float(a), float(b)) for a, b in
               re.findall(r"^swing: OUT (\S+) V, gain (\S+) dB$", open(log).read(), re.M)]
        if len(pts) < 5:
            fail("%s: only %d gain points" % (log, len(pts)))
        x, y = zip(*pts)
        ax.plot(x, y, marker="o", ms=3, lw=1, label=c)
    ax.axhline(60, color="tab:red", lw=0.6, ls="--", label="stretch row: 60 dB (ss, 1.08 V, -40 C)")
    ax.set_xlabel("OUT (V), held by a DC servo")
    ax.set_ylabel("open-loop gain (dB)")
    ax.set_title("open-loop gain against output voltage, %s" % ", ".join(have), fontsize=9)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(True, lw=0.3)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out, "gain_vs_vout.png", cap)


def kick(run, out, cap):
    """OUT after the sampling array's reconnection (tb/kick.spice), at the corner
    slowest back within 1 mV and at the one that overshoots most."""
    fig, axs = plt.subplots(1, 2, figsize=(SIZE[0], SIZE[1]), sharey=True)
    for ax, c in zip(axs, ("ss_1p08V_85C", "ff_1p32V_85C")):
        d = corner_dir(run, "kick", c)
        path = os.path.join(d, "kick.raw")
        p = plot_of(path, "Transient")
        t = np.real(vec(p, "time", path))
        prm = {}
        with open(os.path.join(d, "kick.txt")) as fh:
            for line in fh:
                k, _, v = line.partition(" = ")
                prm[k.strip()] = float(v)
        t_smp = prm["t_smp"]
        for k, lab in ((1, "array reset to 0 V"), (2, "array reset to VDD")):
            v = np.real(vec(p, "v(out%d)" % k, path))
            settled = np.mean(v[t >= t[-1] - 1e-6])
            ax.plot((t - t_smp) * 1e6, (v - settled) * 1e3, lw=1, label=lab)
        for y in (-1, 1):
            ax.axhline(y, color="0.5", lw=0.6, ls=":")
        ax.axvline(0.5, color="0.6", lw=0.6, ls="--")
        ax.set_xlim(-0.05, 1.5)
        ax.set_ylim(-40, 40)
        ax.set_title("kick, %s" % c, fontsize=9)
        ax.set_xlabel("time after the switch closes (us)")
        ax.grid(True, lw=0.3)
    axs[0].set_ylabel("OUT - settled (mV)")
    axs[0].legend(fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, out, "kick.png", cap)


def layout(out):
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        fail("PYTHON_EXE not set (a Python with klayout) for the layout picture")
    r = subprocess.run([exe, os.path.join(ROOT, "tools", "layout_png.py"),
                        os.path.join(ROOT, "build", "gds", "kavs_core.gds"),
                        os.path.join(out, "kavs_core_layout.png"), "--top", "kavs_core"])
    if r.returncode:
        fail("tools/layout_png.py failed (%d)" % r.returncode)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "kavsleepamp"))
    ap.add_argument("--out", default=os.path.join(ROOT, "doc"))
    a = ap.parse_args()
    cap = run_name(a.run) + "; tools/plots.py"
    os.makedirs(a.out, exist_ok=True)
    bode(a.run, a.out, cap, "v(h_ol)", "bode_open_loop.png",
         "open loop, OUT at VDD/2, 5 pF, extracted core, five corners")
    bode(a.run, a.out, cap, "h_buf", "bode_buffer.png",
         "loop gain of the 0.3 V unity-gain buffer, 5 pF, extracted core")
    wake(a.run, a.out, cap)
    kick(a.run, a.out, cap)
    offset(a.run, a.out, cap)
    noise(a.run, a.out, cap)
    bias(a.run, a.out, cap)
    swing(a.run, a.out, cap)
    layout(a.out)


if __name__ == "__main__":
    main()
