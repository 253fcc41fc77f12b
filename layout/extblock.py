#------------------------------------------------------------------------------
# extblock.py  -  add EXTBlock over poly resistors in a GDS
#------------------------------------------------------------------------------
"""Add EXTBlock (111/0) over each PolyRes (128/0) resistor that Magic wrote without it."""
# Usage: $PYTHON_EXE layout/extblock.py IN.gds [OUT.gds]   (OUT defaults to IN)
# Magic's GDS of rppd lacks EXTBlock, so the read-back has no resistor and LVS
# fails.  EXTBlock covers the resistor's poly, body and heads, by 0.18 um (Rppd.d).

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18          # Rppd.d: EXTBlock enclosure of GatPoly
MERGE_UM = 0.155             # close notches, as Magic's own rule does


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: extblock.py IN.gds [OUT.gds]")
    src = argv[1]
    dst = argv[2] if len(argv) == 3 else src
    layout = db.Layout()
    layout.read(src)
    dbu = layout.dbu
    res = layout.layer(*POLYRES)
    poly = layout.layer(*GATPOLY)
    ext = layout.layer(*EXTBLOCK)
    added = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(res))
        if body.is_empty():
            continue
        have = db.Region(cell.shapes(ext))
        # poly of the resistor: body plus the heads that touch it
        heads = db.Region(cell.shapes(poly)).interacting(body)
        block = (body + heads).merged().sized(round(ENCLOSURE_UM / dbu))
        block = block.sized(round(MERGE_UM / dbu)).sized(-round(MERGE_UM / dbu))
        block -= have
        if block.is_empty():
            continue
        cell.shapes(ext).insert(block)
        added += 1
    layout.write(dst)
    print(f"extblock: EXTBlock added in {added} cell(s), written to {dst}")


if __name__ == "__main__":
    main(sys.argv)
