"""Kit-cell XOR: no Uxel cell holds a kit sg13g2_stdcell cell; a copy with a kit cell pasted in is caught."""
import klayout.db as db
import pytest

from uxel import tech, xor


@pytest.fixture(scope="module")
def kits():
    return xor.kit_cells()


def test_no_uxel_cell_holds_a_kit_cell(results, kits):
    hits = {c: xor.scan(tech.BUILD / c / f"{c}.gds", kits) for c in tech.cell_names()}
    assert not any(hits.values()), {c: h[:3] for c, h in hits.items() if h}


def _paste(src, out, kit, x_um, row):
    """Replace Activ/GatPoly/Metal1 of the cell inside the kit cell's window by the kit cell's own shapes."""
    ly = db.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    kl = db.Layout()
    kl.read(str(tech.stdcell_gds()))
    kc = kl.cell(kit)
    kb = db.Region(kc.begin_shapes_rec(kl.layer(*tech.L["prBoundary"]))).bbox()
    H = round(tech.CELL_H / ly.dbu)
    x = round(x_um / ly.dbu)
    t = db.Trans(x, 0) if row == "bottom" else db.Trans(db.Trans.M0, db.Vector(x, H))
    win = db.Region(db.Box(kb)).transformed(t)
    for n in xor.LAYERS:
        li = ly.layer(*tech.L[n])
        mine = db.Region(top.begin_shapes_rec(li)) - win
        theirs = db.Region(kc.begin_shapes_rec(kl.layer(*tech.L[n]))).transformed(t) & win
        top.shapes(li).clear()
        top.shapes(li).insert(mine + theirs)
    ly.write(str(out))
    return out


@pytest.mark.parametrize("row", ["bottom", "top"])
def test_damaged_kit_cell_pasted_in(results, kits, tmp_path, row):
    src = tech.BUILD / "uxel_cmlbuf_1" / "uxel_cmlbuf_1.gds"
    bad = _paste(src, tmp_path / "pasted.gds", "sg13g2_inv_1", 2.4, row)
    hits = xor.scan(bad, kits)
    assert ("sg13g2_inv_1", row, 2.4, "R0") in hits, hits
