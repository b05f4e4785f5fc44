"""LU.b of the kit's layout rules, read as the rule states it: no part of the
N+Activ outside NWell lies more than 20 um from a substrate tie.

The kit's KLayout deck flags an N+Activ shape only when the whole shape is
farther than 20 um from every tie, so a 40 um tall nmos finger with a tie at
one end passes there. This check grows the ties inside the p-well in steps of
0.5 um up to 20 um and reports each part of N+Activ that they leave uncovered.

Layers and derivations as in the kit's KLayout DRC deck:
    pwell    = the cell's extent - PWell:block - NWell - the edge of DigiSub
    N+Activ  = (Activ - pSD - nSD:block) and pwell
    tie      = (Activ and pSD) and pwell

    python3 tools/latchup_ties.py build/gds/cascode24.gds ...

Each GDS is read for the top cell named like the file. Exit 0 when every part
is within reach, 1 when some is not, 2 when a file or its cell can't be read.
"""

import sys
from pathlib import Path

import klayout.db as db

REACH_UM = 20.0  # LU.b: max. space from N+Activ in the p-well to a tie
STEP_UM = 0.5  # the kit's deck grows the ties in steps of 0.5 um too

LAYERS = {"activ": (1, 0), "nsd_block": (7, 21), "psd": (14, 0), "digisub": (16, 0),
          "nwell": (31, 0), "pwell_block": (46, 21)}


class CannotRun(Exception):
    pass


def regions(layout, cell):
    """The drawn layers of cell, flattened."""
    return {name: db.Region(cell.begin_shapes_rec(layout.layer(*number))) for name, number in LAYERS.items()}


def far_parts(layout, cell, reach_um=REACH_UM, step_um=STEP_UM):
    """(the N+Activ outside NWell, the parts of it beyond reach_um of a tie, the ties)."""
    r = regions(layout, cell)
    edge = r["digisub"] - r["digisub"].sized(-1)
    pwell = db.Region(cell.bbox()) - r["pwell_block"] - r["nwell"] - edge
    nactiv = (r["activ"] - (r["psd"] + r["nsd_block"])) & pwell
    ties = (r["activ"] & r["psd"]) & pwell
    reach, step = ties.dup(), int(round(step_um / layout.dbu))
    for _ in range(int(round(reach_um / step_um))):
        reach = reach.sized(step) & pwell
    far = nactiv - reach
    far.merge()
    return nactiv, far, ties


def check(gds):
    """One line on the cell in gds, and whether it meets LU.b."""
    path = Path(gds)
    if not path.is_file():
        raise CannotRun(f"{gds}: no such file")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(path.stem)
    if cell is None:
        raise CannotRun(f"{gds}: no cell {path.stem}")
    nactiv, far, ties = far_parts(layout, cell)
    shapes = nactiv.count()
    if shapes == 0:
        return f"{path.stem}: LU.b has nothing to judge (no N+Activ outside NWell)", True
    um = layout.dbu
    if far.is_empty():
        return (f"{path.stem}: LU.b met: every part of its {shapes} N+Activ shapes outside NWell "
                f"lies within {REACH_UM:g} um of one of its {ties.count()} substrate ties"), True
    parts = "; ".join(f"({p.bbox().left * um:.2f}, {p.bbox().bottom * um:.2f}) to "
                      f"({p.bbox().right * um:.2f}, {p.bbox().top * um:.2f})" for p in far.each())
    count = far.count()
    return (f"{path.stem}: LU.b missed: {count} part{'s' if count > 1 else ''} of N+Activ outside NWell, "
            f"{far.area() * um * um:.1f} um2, {'lie' if count > 1 else 'lies'} over {REACH_UM:g} um "
            f"from a substrate tie: {parts}"), False


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        print("usage: latchup_ties.py GDS ...", file=sys.stderr)
        return 2
    met = True
    for gds in argv:
        try:
            line, ok = check(gds)
        except (CannotRun, RuntimeError) as error:
            print(f"latchup_ties: can't run: {error}", file=sys.stderr)
            return 2
        print(line)
        met &= ok
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
