#------------------------------------------------------------------------------
# crossings.py  -  the blocks' shortest benches at the crossing corners
#------------------------------------------------------------------------------
"""Runs the bias, core, ac and supply benches on the schematic at corners the specification's ranges allow beyond the five locked ones, and writes doc/crossings.md (make crossings)."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
RUNS = os.path.join(ROOT, "build", "crossings")
OPTIONS = "method=gear reltol=1e-4"

# name: (MOS corner, resistor and capacitor corner, VDD, temperature)
CROSSINGS = {
    "ss_1p08V_m40C_rcbcs": ("ss", "bcs", 1.08, -40),   # passives opposite to the MOS corner
    "ss_1p08V_85C_rcbcs": ("ss", "bcs", 1.08, 85),
    "ff_1p32V_m40C_rcwcs": ("ff", "wcs", 1.32, -40),
    "ff_1p32V_85C_rcwcs": ("ff", "wcs", 1.32, 85),
    "ff_1p08V_85C": ("ff", "bcs", 1.08, 85),           # fast and hot at the low supply
    "ff_1p08V_m40C": ("ff", "bcs", 1.08, -40),
    "ss_1p32V_m40C": ("ss", "wcs", 1.32, -40),         # slow at the high supply
    "ss_1p32V_85C": ("ss", "wcs", 1.32, 85),
    "sf_1p08V_85C": ("sf", "typ", 1.08, 85),           # skewed MOS
    "fs_1p08V_85C": ("fs", "typ", 1.08, 85),
}
# bench: (deck, post script's bench name or None), the figures that have rows
BENCHES = {
    "bias": ("tb/bias.spice", "bias", ["t_bias_us", "vibias_max_v", "margin_min_mv", "margin_p_mv",
                                       "ref_match_mv", "ref_casc_n_mv", "ref_casc_p_mv"]),
    "core": ("tb/core.spice", "core", ["margin_mv"]),
    "ac": ("tb/ac.spice", "ac", ["gain_db", "ugb_hz", "pm_deg", "gain_buf_db"]),
    "supply": ("tb/supply.spice", None, ["idd_on_ua", "idd_off_na"]),
}
# the rows that judge those figures (the specification's or the project's), as (min, max)
LIMITS = {"t_bias_us": (None, 1.5), "vibias_max_v": (None, 1.08), "margin_min_mv": (50, None),
          "margin_p_mv": (50, None), "ref_match_mv": (None, 10), "ref_casc_n_mv": (0, None),
          "ref_casc_p_mv": (0, None), "margin_mv": (50, None), "gain_db": (75, None),
          "ugb_hz": (1e6, None), "pm_deg": (55, None), "gain_buf_db": (75, None),
          "idd_on_ua": (None, 25), "idd_off_na": (None, 100)}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def header(name):
    mos, rc, vdd, temp = CROSSINGS[name]
    lib = lambda f, s: ".lib %s %s" % (os.path.join(MODELS, "models", f), s)
    return "\n".join(["* crossing %s" % name, lib("cornerMOSlv.lib", "mos_" + mos),
                      lib("cornerRES.lib", "res_" + rc), lib("cornerCAP.lib", "cap_" + rc),
                      ".option seed=1 " + OPTIONS, ".temp %g" % temp, ".param vdd=%g" % vdd, ""])


def deck_text(path, cross):
    """The bench with its includes made absolute (they are relative to tb/)."""
    out = []
    for line in open(os.path.join(ROOT, path)):
        m = re.match(r"^(\.include\s+)(\S+)(.*)$", line)
        if m and not os.path.isabs(m.group(2)):
            line = "%s%s%s\n" % (m.group(1), os.path.normpath(
                os.path.join(ROOT, "tb", m.group(2))), m.group(3))
        out.append(line)
    title, body = out[0], "".join(out[1:])
    return title + header(cross) + body


def run(job):
    cross, bench = job
    deck, post, _ = BENCHES[bench]
    d = os.path.join(RUNS, cross, bench)
    os.makedirs(d, exist_ok=True)
    subprocess.run(["cp", os.path.join(MODELS, ".spiceinit"), d], check=True)
    with open(os.path.join(d, "run.sp"), "w") as fh:
        fh.write(deck_text(deck, cross))
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, env=env, capture_output=True, text=True)
    with open(os.path.join(d, "run.log"), "w") as fh:
        fh.write(r.stdout + r.stderr)
    if r.returncode != 0:
        return cross, bench, {}, "ngspice exit %d (%s)" % (r.returncode, os.path.join(d, "run.log"))
    text = r.stdout
    if post:
        p = subprocess.run([sys.executable, "-m", "kavs.post", post, d], cwd=ROOT,
                           capture_output=True, text=True)
        if p.returncode != 0:
            return cross, bench, {}, "post: " + p.stderr.strip().splitlines()[-1]
        text += "\n" + p.stdout
    figs = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return cross, bench, figs, ""


def verdict(name, v):
    lo, hi = LIMITS[name]
    return (lo is None or v >= lo) and (hi is None or v <= hi)


def main():
    jobs = [(c, b) for c in CROSSINGS for b in BENCHES]
    # one thread per ngspice run, four runs at a time
    with ThreadPoolExecutor(4) as ex:
        results = list(ex.map(run, jobs))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    lines = ["# Crossings: the blocks' shortest benches beyond the five locked corners", "",
             "Generated by tools/crossings.py (`make crossings`, run outside CI); do not edit by hand.",
             "Made on commit %s%s, on the schematic (estimated wire loads, no extraction)."
             % (commit, " with uncommitted changes to tracked files" if dirty else ""),
             "Each figure against the row that judges it at the locked corners; a miss is marked",
             "**miss**, a run that gave no figure says why.  Corners: MOS corner, supply, temperature,",
             "and the resistor and capacitor corner (rcbcs or rcwcs where opposite to the MOS corner).",
             ""]
    misses = 0
    for bench, (_, _, names) in BENCHES.items():
        lines += ["## %s" % bench, "", "| crossing | " + " | ".join(names) + " |",
                  "|---|" + "---|" * len(names)]
        for cross in CROSSINGS:
            r = [x for x in results if x[0] == cross and x[1] == bench][0]
            if r[3]:
                lines.append("| %s | %s |" % (cross, "no figure: " + r[3].replace("|", "/")))
                misses += 1
                continue
            cells = []
            for n in names:
                if n not in r[2]:
                    cells.append("missing")
                    misses += 1
                    continue
                v = r[2][n]
                ok = verdict(n, v)
                misses += 0 if ok else 1
                cells.append(("%.4g" % v) + ("" if ok else " **miss**"))
            lines.append("| %s | %s |" % (cross, " | ".join(cells)))
        lines.append("")
    with open(os.path.join(ROOT, "doc", "crossings.md"), "w") as fh:
        fh.write("\n".join(lines))
    print("crossings: doc/crossings.md written, %d runs, %d misses or missing figures"
          % (len(results), misses))
    return 0


if __name__ == "__main__":
    sys.exit(main())
