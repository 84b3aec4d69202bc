"""Check: no Uxel cell contains a kit sg13g2_stdcell cell (KLayout XOR of Activ, GatPoly and Metal1).

Every kit cell (read from $PDK_ROOT at run time) is laid over every Uxel cell at every site offset that
keeps it inside the cell (x = 0.48 k), in both orientations (R0 and mirrored in x), in both rows of the
double-height cell (bottom row R0, top row mirrored in y as the placer flips it). Inside the kit cell's
boundary the three layers are XORed; an empty XOR means the Uxel cell holds a copy of that kit cell.
Layer areas in the window are compared first; only windows whose three areas all match are XORed.
"""
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

from uxel import tech
from uxel.tech import FlowError

LAYERS = ("Activ", "GatPoly", "Metal1")


def _regions(cell, ly):
    return {n: db.Region(cell.begin_shapes_rec(ly.layer(*tech.L[n]))).merged() for n in LAYERS}


def _bbox(cell, ly):
    return db.Region(cell.begin_shapes_rec(ly.layer(*tech.L["prBoundary"]))).bbox()


def kit_cells():
    """[(name, width_dbu, height_dbu, {orient: {layer: Region}})] with the kit cell's boundary at the origin."""
    ly = db.Layout()
    ly.read(str(tech.stdcell_gds()))
    out = []
    for c in ly.each_cell():
        if not c.name.startswith("sg13g2_") or not c.is_top():
            continue
        b = _bbox(c, ly)
        if b.empty():       # a kit cell left out would never be compared
            raise FlowError(c.name, tech.stdcell_gds(), "kit cell without a prBoundary: cannot place it")
        regs = _regions(c, ly)
        win = db.Region(db.Box(0, 0, b.width(), b.height()))
        variants = {}
        for orient, t in (("R0", db.Trans(-b.left, -b.bottom)),
                          ("MY", db.Trans(db.Trans.M90, db.Vector(b.right, -b.bottom)))):
            variants[orient] = {n: (r.transformed(t) & win) for n, r in regs.items()}
        out.append((c.name, b.width(), b.height(), variants))
    if not out:
        raise FlowError("xor", tech.stdcell_gds(), "no sg13g2_ top cell with a prBoundary read: nothing to compare")
    return out


def scan(gds, kits=None):
    """Kit cells found in the Uxel cell: [(kit, row, offset_um, orient)] (empty = none)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    if top is None:
        raise FlowError(Path(gds).stem, gds, "no cell in the layout")
    b = _bbox(top, ly)
    if b.empty():
        # no boundary, no site offsets: the scan would compare nothing and find nothing
        raise FlowError(top.name, gds, "no prBoundary: the kit-cell scan has no window to place")
    regs = _regions(top, ly)
    kits = kits if kits is not None else kit_cells()
    if not kits:
        raise FlowError(top.name, gds, "no kit cell to compare with")
    H = b.height()
    hits = []
    # the two rows as the kit sees them: bottom row as drawn, top row flipped back to R0 (VSS at y = 0)
    rows = {"bottom": regs,
            "top": {n: r.transformed(db.Trans(db.Trans.M0, db.Vector(0, H))) for n, r in regs.items()}}
    site = round(tech.SITE_W / ly.dbu)
    for row, rr in rows.items():
        cache = {}
        for name, kw, kh, variants in kits:
            for k in range(0, (b.width() - kw) // site + 1):
                x = b.left + k * site
                key = (x, kw, kh)
                if key not in cache:
                    win = db.Region(db.Box(x, 0, x + kw, kh))
                    clip = {n: (r & win).moved(-x, 0) for n, r in rr.items()}
                    cache[key] = (clip, {n: c.area() for n, c in clip.items()})
                clip, areas = cache[key]
                for orient, kr in variants.items():
                    if any(kr[n].area() != areas[n] for n in LAYERS):
                        continue
                    if all((kr[n] ^ clip[n]).is_empty() for n in LAYERS):
                        hits.append((name, row, round(k * tech.SITE_W, 3), orient))
    return hits


def _scan_cell(args):
    cell, gds = args
    return cell, scan(gds)


def run(cells=None):
    cells = cells or tech.cell_names()
    todo = [(c, tech.BUILD / c / f"{c}.gds") for c in cells]
    with ProcessPoolExecutor(max(1, min(len(todo), tech.cores()))) as ex:
        return dict(ex.map(_scan_cell, todo))


def main():
    res = run()
    for cell, hits in sorted(res.items()):
        print(f"{cell:24s} {'no kit cell inside' if not hits else 'HOLDS ' + str(hits[:3])}")
    bad = [c for c, h in res.items() if h]
    print(f"kit-cell XOR: {len(res)} cells, {len(bad)} holding a kit cell")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
