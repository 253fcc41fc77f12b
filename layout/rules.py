#!/usr/bin/env python3
#------------------------------------------------------------------------------
# rules.py  -  latch-up tie reach and wide-metal spacing counts
#------------------------------------------------------------------------------
"""Count LU.b and wide-metal spacing violations in a GDS, as `name = number` lines.

Usage: $PYTHON_EXE layout/rules.py [GDS] [--top CELL]
       (defaults build/gds/kavs_core.gds, kavs_core; `make layout-rules`)

Written from the rules' text in the kit's SG13G2 Layout Rules (rev. 0.4),
sections 5.16, 5.17 and 7.2.2; layer numbers come from the kit's KLayout
layer map (libs.tech/klayout/tech/sg13g2.lyp).  Exit status 2, and no
figure, when the layout, its top cell or the layer map can't be read.
"""
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# ---- LU.b (section 7.2.2) ----
# Max. space from any portion of N+Activ inside PWell to a pSD-PWell tie.
LU_B_UM = 20.0              # LU.b
CIRCLE_N = 256              # 20 um reach polygon: at most 1.5 nm short

# ---- wide-line spacing (sections 5.16, 5.17) ----
# (rule, min space, line wider than, parallel run more than), um
M1_WIDE = [("M1.e", 0.22, 0.30, 1.0),     # M1.e
           ("M1.f", 0.60, 10.0, 10.0)]    # M1.f
MN_WIDE = [("e", 0.24, 0.39, 1.0),        # Mn.e, n = 2 to 5
           ("f", 0.60, 10.0, 10.0)]       # Mn.f, n = 2 to 5
SHOW = 20                   # places printed per rule, at most


def fail(msg):
    print("rules: " + msg, file=sys.stderr)
    sys.exit(2)


def layer_map():
    """Layer name (e.g. 'Activ.drawing') to (layer, datatype), from the kit's .lyp."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT not set")
    path = os.path.join(root, LYP)
    try:
        tree = ET.parse(path)
    except (OSError, ET.ParseError) as e:
        fail("layer map %s: %s" % (path, e))
    names = {}
    for p in tree.iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        if not name or not src or "/" not in src:
            continue
        ld = src.split("@")[0].split("/")
        try:
            names[name.strip()] = (int(ld[0]), int(ld[1]))
        except ValueError:
            continue
    return names


class Core:
    """A top cell's flattened layers, by the kit's names."""

    def __init__(self, gds, top):
        if not os.path.isfile(gds):
            fail("%s missing" % gds)
        self.ly = db.Layout()
        try:
            self.ly.read(gds)
        except Exception as e:          # klayout raises RuntimeError on bad streams
            fail("cannot read %s: %s" % (gds, e))
        cell = self.ly.cell(top)
        if cell is None:
            fail("no cell %s in %s" % (top, gds))
        if cell.bbox().empty():
            fail("cell %s is empty" % top)
        self.cell = cell
        self.map = layer_map()

    def um(self, x):
        return int(round(x / self.ly.dbu))

    def region(self, name):
        if name not in self.map:
            fail("layer %s not in the kit's layer map" % name)
        l, d = self.map[name]
        li = self.ly.find_layer(l, d)
        if li is None:                  # layer absent from this GDS
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(li)).merged()


# ---- LU.b ----

def lu_b(core):
    """N+ areas in the substrate with any part beyond LU.b of every tie."""
    chip = db.Region(core.cell.bbox()).sized(core.um(LU_B_UM + 1.0))
    pwell = chip - core.region("NWell.drawing") - core.region("PWell.block")
    activ = core.region("Activ.drawing")
    psd = core.region("pSD.drawing")
    nact = ((activ - psd - core.region("nSD.block")) & pwell).merged()
    # a tie: P+ Activ in the substrate with a contact on it
    ptap = (activ & psd & pwell).merged().interacting(core.region("Cont.drawing"))
    r = core.um(LU_B_UM)
    circle = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / CIRCLE_N)),
                                  round(r * math.sin(2 * math.pi * k / CIRCLE_N)))
                         for k in range(CIRCLE_N)])
    reach = db.Region()
    for p in ptap.each():
        reach += db.Region(p).minkowski_sum(circle)
    reach.merge()
    far = nact.not_inside(reach)
    print("lu_b: %d N+ areas in the substrate, %d ties, %d beyond %.0f um"
          % (nact.count(), ptap.count(), far.count(), LU_B_UM))
    for p in list((far - reach).each())[:SHOW]:
        b = p.bbox()
        print("  LU.b at %.3f, %.3f" % (b.center().x * core.ly.dbu, b.center().y * core.ly.dbu))
    return far.count()


# ---- M1.e, M1.f, Mn.e, Mn.f ----

def wide_space(core, metal, space, width, run):
    """Pairs of facing edges closer than space over a run, one edge on a wide line.

    Notches of one polygon count as spaces, as M1.b and Mn.b count them.
    """
    wide = metal.sized(-core.um(width / 2)).sized(core.um(width / 2))   # width > width
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = metal.space_check(core.um(space), False, db.Metrics.Projection, None,
                              core.um(run) + 1, None)                  # run > run
    hits = []
    for ep in pairs.each():
        for e in (ep.first, ep.second):
            if (db.Edges(e) & wide_edges).length() > 0:
                hits.append(ep)
                break
    return hits


def wide_spaces(core):
    total = 0
    layers = [("Metal1", M1_WIDE)] + [("Metal%d" % n, [("M%d.%s" % (n, r), s, w, l)
                                                      for r, s, w, l in MN_WIDE])
                                      for n in range(2, 6)]
    for name, rules in layers:
        metal = core.region(name + ".drawing")
        for rule, space, width, run in rules:
            hits = wide_space(core, metal, space, width, run)
            print("%s: %d pairs (space under %.2f um, width over %.2f um, run over %.1f um)"
                  % (rule, len(hits), space, width, run))
            for ep in hits[:SHOW]:
                c = ep.bbox().center()
                print("  %s at %.3f, %.3f, space %.3f um"
                      % (rule, c.x * core.ly.dbu, c.y * core.ly.dbu, ep.distance() * core.ly.dbu))
            total += len(hits)
    return total


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="?", default="build/gds/kavs_core.gds")
    ap.add_argument("--top", default="kavs_core")
    a = ap.parse_args()
    core = Core(a.gds, a.top)
    lu = lu_b(core)
    ws = wide_spaces(core)
    print("lu_b_violations = %d" % lu)
    print("wide_space_violations = %d" % ws)


if __name__ == "__main__":
    main()
