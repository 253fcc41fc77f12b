#------------------------------------------------------------------------------
# model_params.py  -  fitted model parameters from a sign-off run
#------------------------------------------------------------------------------
"""Copy the model bench's fitted parameters into model/params/CORNER.json.

    python3 tools/model_params.py [RUN]      (make model-params)

RUN is a sign-off run's folder, build/signoff/kavsleepamp by default (what
`signoff run signoff/kavsleepamp.toml` leaves); a `signoff sim ... model` folder
(build/signoff/kavsleepamp.sim.model) serves too.  Each corner's params.json,
written by model/bench.py in RUN/spec/model/CORNER/, becomes
model/params/CORNER.json with a header that says it was generated, by what,
from which run and at which commit.  Exits 1 when a corner of the locked
limits has no parameters in RUN, writing none.
"""

import datetime
import json
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "kavsleepamp.limits.toml")
OUT = os.path.join(ROOT, "model", "params")


def corners():
    with open(LIMITS, "rb") as fh:
        return [c["name"] for c in tomllib.load(fh)["corner"]]


def git(*args):
    r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    return r.stdout.strip() if r.returncode == 0 else ""


def run_stamp(run):
    """The run's signoff version, verdict and report time, from report.json
    (a full run); a sim run has none, and says so."""
    rep = os.path.join(run, "report.json")
    if not os.path.isfile(rep):
        return {"report": None, "note": "no report.json: a signoff sim run, or a run cut short"}
    with open(rep) as fh:
        r = json.load(fh)
    t = datetime.datetime.fromtimestamp(os.path.getmtime(rep), datetime.timezone.utc)
    return {"report": os.path.relpath(rep, ROOT), "signoff": r.get("version"),
            "verdict": r.get("verdict"), "report_time_utc": t.strftime("%Y-%m-%d %H:%M")}


def main(argv):
    run = os.path.abspath(argv[1] if len(argv) > 1 else
                          os.path.join(ROOT, "build", "signoff", "kavsleepamp"))
    found, missing = {}, []
    for c in corners():
        p = os.path.join(run, "spec", "model", c, "params.json")
        if os.path.isfile(p):
            with open(p) as fh:
                found[c] = json.load(fh)
        else:
            missing.append(c)
    if missing:
        print("model_params: no params.json for %s in %s (run the model bench there first)"
              % (", ".join(missing), os.path.relpath(run, ROOT)), file=sys.stderr)
        return 1
    head = git("rev-parse", "HEAD") or "unknown (no git)"
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    stamp = run_stamp(run)
    os.makedirs(OUT, exist_ok=True)
    for c, d in found.items():
        rec = {
            "generated": "by tools/model_params.py (make model-params) from the sign-off run named in run; regenerate, do not edit",
            "generated_by": d.get("generated_by", "model/bench.py"),
            "run": os.path.relpath(run, ROOT),
            "run_stamp": stamp,
            "commit": d.get("commit") or head,
            "commit_dirty": d.get("commit_dirty", dirty),
            "corner": c,
        }
        rec.update({k: v for k, v in d.items() if k not in rec and k != "generated_by"})
        with open(os.path.join(OUT, c + ".json"), "w") as fh:
            json.dump(rec, fh, indent=1, sort_keys=True)
            fh.write("\n")
    print("model_params: %d corners written to model/params from %s"
          % (len(found), os.path.relpath(run, ROOT)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
