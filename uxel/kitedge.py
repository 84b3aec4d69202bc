"""The kit's standard cells at a row edge, measured from the kit's GDS (sg13g2_stdcell), for the cells that sit
beside them in a row.

For every kit cell and each of its two side edges: how near each layer comes to the edge, or how far past it
it reaches (a negative inset); the kit cells that come nearest on each layer and side (the neighbours that
the abutment DRC places beside every Uxel cell, uxel/drc.py); and the region that the NWell and pSD of some
kit cell reach into a neighbour's two rows (tests/test_kit_edges.py measures Uxel cells against it).

Run as `python3 -m uxel.kitedge` to print the measurement.
"""
import klayout.db as db

from uxel import tech
from uxel.tech import FlowError

RAIL_BAND = 0.25     # um either side of a row edge: the rails (0.22) and taps (0.15, pSD 0.18), the same in every
#                      kit cell and in the Uxel frame; every layer but NWell is measured outside these bands, and
#                      pSD inside them as well ("pSD at a rail": the taps' pSD reach differs from cell to cell)
WINDOW = 1.0         # um: a layer whose nearest shape stays further than this from the edge needs no neighbour;
#                      more than any space rule of the deck between two layers a standard cell draws (NW.b 0.62;
#                      NW.b1, 1.8 um, holds only between NWells at different potentials: every kit and Uxel
#                      NWell is on VDD)
REACHING = ("NWell", "pSD")     # the layers the kit draws past a cell's boundary


def _um(v):
    return round(v * tech.DBU, 3)


def kit_layout(gds=None):
    """The kit's standard-cell GDS as a Layout; FlowError naming the file when it is missing or unreadable."""
    gds = gds or tech.stdcell_gds()
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:
        raise FlowError("kit cells", gds, f"cannot read the kit's standard-cell GDS: {str(e).splitlines()[0]}") \
            from None
    return ly


def kit_cells(ly):
    """The kit cells of ly: every cell with a prBoundary, by name."""
    b = ly.find_layer(*tech.L["prBoundary"])
    out = {}
    for c in ly.each_cell():
        if b is not None and not c.bbox_per_layer(b).empty():
            out[c.name] = c
    return dict(sorted(out.items()))


def _classes(ly, c, H):
    """{layer class: merged Region} of cell c: every layer it draws except labels (datatype 25, TEXT 63/0) and
    the boundary; Activ split into P+Activ (under pSD) and N+Activ; all but NWell off the rail bands."""
    rails = db.Region()
    band = round(RAIL_BAND / tech.DBU)
    for y in (0, H):
        rails.insert(db.Box(c.bbox().left - 10000, y - band, c.bbox().right + 10000, y + band))
    skip = {tech.L["TEXT"], tech.L["prBoundary"]}
    names = {v: k for k, v in tech.L.items()}
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        if key in skip or info.datatype == 25:
            continue
        r = db.Region(c.begin_shapes_rec(li)).merged()
        if r.is_empty():
            continue
        out[names.get(key, f"{info.layer}/{info.datatype}")] = r
    if "Activ" in out:
        act = out.pop("Activ")
        psd = out.get("pSD", db.Region())
        out["P+Activ"] = act & psd
        out["N+Activ"] = act - psd
    if "pSD" in out:            # the taps' pSD reaches 0.03 to 0.30 past the edge, from cell to cell
        out["pSD at a rail"] = out["pSD"] & rails
    for k in list(out):
        if k not in ("NWell", "pSD at a rail"):
            out[k] = out[k] - rails
        if out[k].is_empty():
            del out[k]
    return out


def rail_bands_cross(ly=None):
    """[(kit cell, layer)] where a layer other than pSD and NWell crosses the cell's boundary inside a rail
    band, the Metal1 rail itself aside (sg13g2_nor3_2's reaches 5 nm past, onto its neighbour's rail): none in the
    kit as installed (its taps and contacts stop at the boundary), which is what lets measure() leave those
    bands out."""
    ly = ly or kit_layout()
    bl = ly.layer(*tech.L["prBoundary"])
    band = round(RAIL_BAND / tech.DBU)
    hw = round(tech.RAIL_W / 2 / tech.DBU)
    out = []
    for name, c in kit_cells(ly).items():
        bb = c.bbox_per_layer(bl)
        rails, m1rails = db.Region(), db.Region()
        for y in (bb.bottom, bb.top):
            rails.insert(db.Box(bb.left - 10000, y - band, bb.right + 10000, y + band))
            m1rails.insert(db.Box(bb.left - 10000, y - hw, bb.right + 10000, y + hw))
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if (info.layer, info.datatype) in (tech.L["pSD"], tech.L["NWell"], tech.L["prBoundary"],
                                               tech.L["TEXT"]) or info.datatype == 25:
                continue
            r = db.Region(c.begin_shapes_rec(li)) & rails
            if info.layer == tech.L["Metal1"][0]:
                r -= m1rails
            if not (r - db.Region(db.Box(bb.left, bb.bottom - 10000, bb.right, bb.top + 10000))).is_empty():
                out.append((name, f"{info.layer}/{info.datatype}"))
    return out


def measure(ly=None):
    """{kit cell: {(layer class, side): inset um}}: side "L" or "R"; inset = distance from that boundary edge
    to the class's nearest shape, negative when the class reaches past the edge."""
    ly = ly or kit_layout()
    cells = kit_cells(ly)
    if not cells:
        raise FlowError("kit cells", tech.stdcell_gds(), "no cell with a prBoundary in the kit's GDS")
    bl = ly.layer(*tech.L["prBoundary"])
    out = {}
    for name, c in cells.items():
        bb = c.bbox_per_layer(bl)
        d = {}
        for k, r in _classes(ly, c, bb.height()).items():
            rb = r.bbox()
            d[(k, "L")] = _um(rb.left - bb.left)
            d[(k, "R")] = _um(bb.right - rb.right)
        out[name] = d
    return out


def extremes(meas):
    """{(layer class, side): (inset, [every kit cell at that inset])} for each class and side whose nearest
    shape comes within WINDOW of the edge: the cells that come nearest (ties all kept)."""
    keys = sorted({k for d in meas.values() for k in d})
    out = {}
    for k in keys:
        vals = {n: d[k] for n, d in meas.items() if k in d}
        m = min(vals.values())
        if m <= WINDOW:
            out[k] = (m, sorted(n for n, v in vals.items() if abs(v - m) < 5e-4))
    return out


def neighbours(meas=None):
    """The kit cells the abutment DRC places beside every Uxel cell: for each layer class and side, every kit
    cell whose shapes come nearest to (or reach furthest past) that edge. Sorted by name."""
    meas = meas if meas is not None else measure()
    return sorted({n for _, cells in extremes(meas).values() for n in cells})


def reach(W, ly=None):
    """{"NWell": Region, "pSD": Region} in a Uxel cell's coordinates (dbu; the cell W um wide, CELL_H high): the
    union, over every kit cell, of the part of that layer which reaches past its boundary into a cell beside it,
    with the kit cell on the left or the right, R0 or mirrored (MY), in the bottom row (R0) or the top row
    (MX); the taps' pSD included."""
    ly = ly or kit_layout()
    bl = ly.layer(*tech.L["prBoundary"])
    Wd = round(W / tech.DBU)
    Hd = round(tech.CELL_H / tech.DBU)
    rows = (db.Trans(), db.Trans(db.Trans.M0, db.Vector(0, Hd)))
    out = {k: db.Region() for k in REACHING}
    for c in kit_cells(ly).values():
        bb = c.bbox_per_layer(bl)
        for k in REACHING:
            r = db.Region(c.begin_shapes_rec(ly.layer(*tech.L[k]))).merged()
            past = r - db.Region(bb)
            if past.is_empty():
                continue
            left_part = past & db.Region(db.Box(bb.left - 10000, -10000, bb.left, bb.top + 10000))
            right_part = past - left_part
            # a neighbour on our left brings its right part (R0) or its left part mirrored (MY) to x >= 0;
            # one on our right brings its left part (R0) or its right part mirrored to x <= W
            into_left = right_part.transformed(db.Trans(-bb.right, 0)) + \
                left_part.transformed(db.Trans(db.Trans.M90, db.Vector(bb.left, 0)))
            into_right = left_part.transformed(db.Trans(Wd - bb.left, 0)) + \
                right_part.transformed(db.Trans(db.Trans.M90, db.Vector(Wd + bb.right, 0)))
            for t in rows:
                out[k] += (into_left + into_right).transformed(t)
    return {k: v.merged() for k, v in out.items()}


def main():
    meas = measure()
    print(f"{len(meas)} kit cells in {tech.stdcell_gds()}")
    for (k, side), (v, cells) in extremes(meas).items():
        print(f"  {k:10s} {side}: {v:+.3f} um  {' '.join(cells)}")
    print("neighbours:", " ".join(neighbours(meas)))


if __name__ == "__main__":
    main()
