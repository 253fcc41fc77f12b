#!/usr/bin/env python3
#------------------------------------------------------------------------------
# results.py  -  results tables of README and datasheet from sign-off runs
#------------------------------------------------------------------------------
"""Write the results tables of README.md and doc/datasheet.md from the last `signoff run` of each configuration in RUNS."""
import csv
import datetime
import json
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# The clone whose sign-off runs are read (default this one): `python3 tools/results.py [CLONE]`,
# e.g. the clean clone that CI ran in.  Its commit names the runs; the rows, limits and pending
# list are read from this project and must be that commit's.
FROM = os.path.abspath(sys.argv[1]) if len(sys.argv) > 1 else ROOT
RUNS = {"kavsleepamp": os.path.join(FROM, "build", "signoff", "kavsleepamp"),
        "kavs_core": os.path.join(FROM, "build", "signoff", "kavs_core")}
CORNERS = ["tt_1p20V_27C", "ss_1p08V_m40C", "ss_1p08V_85C", "ff_1p32V_85C", "ff_1p32V_m40C"]
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
DOCS = ["README.md", "doc/datasheet.md"]     # each holds the markers once


def fail(msg):
    sys.exit("results: " + msg)


def config_of(config):
    with open(os.path.join(ROOT, "signoff", config + ".toml"), "rb") as fh:
        return tomllib.load(fh)


def view(config, figure):
    """What a row's figure ran on: the extracted core where the core has a layout and the
    bench is a deck, the drawn layout itself for the core's own commands, else as named."""
    cfg = config_of(config)
    bench = {b["name"]: b for b in cfg.get("bench", [])}.get(figure.split(".")[0], {})
    drawn = bool(cfg.get("library", {}).get("layout")) or any(
        c.get("layout") for c in cfg.get("cell", []))
    if "command" in bench:
        if config == "kavs_core":
            return "layout"
        if figure.startswith("model.card_"):
            return "model (the committed card of the corner, model/params) against extracted-core runs"
        return {"model": "model (fitted at the corner from extracted-core runs)",
                "logic": "Icarus (logic); d_cosim with the model",
                "flow": "routed netlist (ORFS)"}.get(bench["name"], "command")
    if not bench:
        return ""
    return "extracted core" if drawn else "schematic"


def rows(config):
    with open(os.path.join(ROOT, "signoff", config + ".toml"), "rb") as fh:
        cfg = tomllib.load(fh)
    with open(os.path.join(ROOT, cfg["include"]), "rb") as fh:
        lim = tomllib.load(fh)
    return lim["spec"] + cfg.get("spec", [])


def pending():
    """Keys of signoff/pending."""
    keys = set()
    with open(os.path.join(ROOT, "signoff", "pending")) as fh:
        for line in fh:
            if line.strip() and not line.lstrip().startswith("#"):
                keys.add(line.split()[0])
    return keys


def fmt(v):
    a = abs(v)
    if a == 0:
        return "0"
    if a >= 1e5 or a < 1e-2:
        return "%.3g" % v
    return "%.4g" % v


def table(config, head, dirty):
    """One configuration's table lines and its report's time.

    From build/signoff/CONFIG/report.json (verdict, signoff version, checks)
    and spec/values.csv (every figure at every corner), with the rows' limits
    from signoff/CONFIG.toml and the locked limits it includes.  The table
    names the run: the commit, whether that tree had changes not committed,
    the report's date and the verdict.
    """
    run = RUNS[config]
    try:
        with open(os.path.join(run, "report.json")) as fh:
            rep = json.load(fh)
        with open(os.path.join(run, "spec", "values.csv"), newline="") as fh:
            vals = list(csv.DictReader(fh))
    except OSError as e:
        fail("no sign-off run of %s to read (%s); run `make signoff` first" % (config, e))
    stamp = datetime.datetime.fromtimestamp(
        os.path.getmtime(os.path.join(run, "report.json")), datetime.timezone.utc)
    by = {}
    for r in vals:
        by.setdefault(r["row"], {}).setdefault(r["where"], []).append(r)
    out = ["Made by `signoff run signoff/%s.toml` (signoff %s) on commit %s%s, "
           "report of %s UTC; verdict SIGNOFF %s."
           % (config, rep.get("version", "?"), head, " with changes not committed" if dirty else "",
              stamp.strftime("%Y-%m-%d %H:%M"), rep.get("verdict", "?")), ""]
    if config == "kavs_core":
        for name in ("drc", "lvs", "pex"):
            for item in rep["checks"].get(name, {}).get("items", []):
                out.append("- %s: %s, %s" % (name, item.get("status", "?"), item.get("text", "")))
        out.append("")
    out.append("| row | limit | unit | " + " | ".join(CORNERS) + " | netlist | status |")
    out.append("|---|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for s in rows(config):
        name = s["name"]
        if "min" in s and "max" in s:
            limit = ("= %s" % fmt(s["min"])) if s["min"] == s["max"] else (
                "%s to %s" % (fmt(s["min"]), fmt(s["max"])))
        else:
            limit = ("&ge; %s" % fmt(s["min"])) if "min" in s else ("&le; %s" % fmt(s["max"]))
        if s.get("stretch"):
            limit += " (stretch)"
        if s.get("samples"):
            limit += " (%s of %d samples)" % (s.get("statistic", "each"), s["samples"])
        cells = []
        status = "not measured"
        got = by.get(name, {})
        where = view(config, s["figure"])
        for c in CORNERS:
            rs = [r for w, lst in got.items() for r in lst if w.startswith(c)]
            vs = [float(r["value"]) for r in rs if r["value"] not in ("", None)]
            if not vs:
                cells.append("")
                continue
            worst = (min(vs) if "min" in s else max(vs)) if len(vs) > 1 and not s.get("statistic") else vs[0]
            cells.append(fmt(worst))
        # the row's verdict as the report's spec check gives it; stretch rows gate nothing
        # and are not items there, so their status is read off the worst figure here
        for item in rep["checks"].get("spec", {}).get("items", []):
            if item.get("name") == name:
                status = item.get("status", "?")
        if status == "fail" and (config + ":spec:" + name) in pending():
            status = "fail, open in signoff/pending"
        if s.get("stretch"):
            vs = [float(x) for x in cells if x]
            if vs:
                worst = min(vs) if "min" in s else max(vs)
                ok = worst >= s["min"] if "min" in s else worst <= s["max"]
                status = "stretch, %s" % ("met" if ok else "missed")
        out.append("| %s | %s | %s | %s | %s | %s |" % (name, limit, s.get("unit", ""),
                                                      " | ".join(cells), where, status))
    return out, stamp


def main():
    """Put the tables between the markers BEGIN and END in README.md and the datasheet.

    Exits 1 when a report, its values or the markers are missing, so that a
    stale or partial table is never written.
    """
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=FROM,
                          capture_output=True, text=True).stdout.strip() or "no commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           cwd=FROM, capture_output=True, text=True).stdout.strip()
    out = ["Generated by tools/results.py (`make results`) from the last sign-off runs; do not "
           "edit by hand.  A row run with mismatch samples shows its worst sample.", ""]
    stamps = []
    for config in RUNS:
        lines, stamp = table(config, head, dirty)
        out += ["**%s**" % config, ""] + lines + [""]
        stamps.append(stamp.isoformat())
    table_text = "\n".join(out).rstrip()
    # README.md and the datasheet carry the same tables; both are read before either is written
    texts = {}
    for name in DOCS:
        path = os.path.join(ROOT, name)
        try:
            with open(path) as fh:
                texts[path] = fh.read()
        except OSError as e:
            fail("cannot read %s (%s)" % (name, e))
        if BEGIN not in texts[path] or END not in texts[path]:
            fail("%s lacks the markers %s ... %s" % (name, BEGIN, END))
    for path, text in texts.items():
        a, rest = text.split(BEGIN, 1)
        _, b = rest.split(END, 1)
        with open(path, "w") as fh:
            fh.write(a + BEGIN + "\n" + table_text + "\n" + END + b)
    print("results: %s tables written from the reports of %s" % (" and ".join(DOCS), ", ".join(stamps)))


if __name__ == "__main__":
    main()
