"""The case c-abut-kit (tests/fixtures/c-abut-kit/pairs.toml, a copy of the case): Uxel cells beside ordinary
sg13g2_stdcell cells as a placer puts them in a row, each layout built here from the library's built cells
and the kit's GDS, and run through the kit's run_drc.py (full rule set, --no_density). The five layouts go into
one GDS, 40 um apart, and one kit run checks them, the markers split back by layout; every layout must report
the errors the case expects (0)."""
import re
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from uxel import drc, kitedge, spec, tech
from uxel.tech import FlowError

from gdsedit import save, um

HERE = Path(__file__).resolve().parent
CASE = HERE / "fixtures" / "c-abut-kit" / "pairs.toml"


def read_case(path=CASE):
    """The case's layouts: [{name, uxel: {cell, x, orient}, kit_pair, kit_pair_right (optional), expected}];
    FlowError naming the file and the entry on anything missing or of the wrong kind."""
    d = spec.read_toml(path, "c-abut-kit")
    cases = d.get("case")
    if not isinstance(cases, list) or not cases:
        raise FlowError("c-abut-kit", path, "no [[case]] entries")
    out = []
    for i, c in enumerate(cases):
        who = f"case {i + 1} ({c.get('name', '?')})"
        if not isinstance(c.get("name"), str) or not c["name"]:
            raise FlowError("c-abut-kit", path, f"{who}: no name")
        if not isinstance(c.get("expected_drc_errors"), int) or isinstance(c.get("expected_drc_errors"), bool):
            raise FlowError("c-abut-kit", path, f"{who}: expected_drc_errors must be a whole number")
        for key in ("uxel", "kit_pair") + (("kit_pair_right",) if "kit_pair_right" in c else ()):
            e = c.get(key)
            if not isinstance(e, dict) or not isinstance(e.get("cell"), str) or \
                    not isinstance(e.get("x"), (int, float)) or isinstance(e.get("x"), bool):
                raise FlowError("c-abut-kit", path, f"{who}: {key} needs a cell name and a number x")
        if c["uxel"].get("orient", "R0") not in ("R0", "MX", "MY", "R180"):
            raise FlowError("c-abut-kit", path, f"{who}: uxel orient {c['uxel'].get('orient')!r} is not R0, MX, "
                                                "MY or R180")
        out.append(c)
    return out


def _case_cell(ly, kits, c, gds_of):
    """One case's layout as a cell of ly (which holds the kit's cells): the Uxel cell at its x and orientation
    (origin on its boundary's lower-left corner), each kit cell as a pair spanning the double row (R0 at
    (x, 0), MX at (x, 7.56)). gds_of(cell) is the Uxel cell's GDS, read once into ly."""
    u = c["uxel"]
    if u["cell"] in kits or not u["cell"].startswith("uxel_"):
        raise FlowError(c["name"], CASE, f"{u['cell']} is not a Uxel cell")
    if ly.cell(u["cell"]) is None:
        ly.read(str(gds_of(u["cell"])))
    uc = ly.cell(u["cell"])
    if uc is None:
        raise FlowError(c["name"], gds_of(u["cell"]), f"no top cell {u['cell']}")
    bl = ly.layer(*tech.L["prBoundary"])
    W, H = uc.bbox_per_layer(bl).width(), round(tech.CELL_H / tech.DBU)
    top = ly.create_cell(c["name"])
    t = {"R0": db.Trans(um(u["x"]), 0), "MX": db.Trans(db.Trans.M0, db.Vector(um(u["x"]), H)),
         "MY": db.Trans(db.Trans.M90, db.Vector(um(u["x"]) + W, 0)),
         "R180": db.Trans(db.Trans.R180, db.Vector(um(u["x"]) + W, H))}[u.get("orient", "R0")]
    top.insert(db.CellInstArray(uc.cell_index(), t))
    for key in ("kit_pair", "kit_pair_right"):
        if key not in c:
            continue
        k = kits.get(c[key]["cell"])
        if k is None:
            raise FlowError(c["name"], tech.stdcell_gds(), f"no kit cell {c[key]['cell']}")
        x = um(c[key]["x"])
        top.insert(db.CellInstArray(k.cell_index(), db.Trans(x, 0)))
        top.insert(db.CellInstArray(k.cell_index(), db.Trans(db.Trans.M0, db.Vector(x, H))))
    return top


TOP = "c_abut_kit"


def case_layouts(cases, gds_of, out):
    """Every case's layout in one GDS, each in a cell of its own named after the case, stacked 40 um apart
    (drc.BATCH_GAP, more than any rule reaches): one kit run checks them all. Returns {case: {"box": DBox,
    "at": (x, y) um, "cells": the cells it places}}."""
    ly = kitedge.kit_layout()
    kits = kitedge.kit_cells(ly)
    top = ly.create_cell(TOP)
    where, y = {}, 0
    for c in cases:
        cc = _case_cell(ly, kits, c, gds_of)
        bb = cc.bbox()
        top.insert(db.CellInstArray(cc.cell_index(), db.Trans(0, y - bb.bottom)))
        where[c["name"]] = {"at": (0.0, (y - bb.bottom) * tech.DBU), "cells": {ly.cell(i.cell_index).name
                                                                          for i in cc.each_inst()},
                            "box": db.DBox(bb.left * tech.DBU, y * tech.DBU, bb.right * tech.DBU,
                                           (y + bb.height()) * tech.DBU)}
        y += bb.height() + um(drc.BATCH_GAP)
    save(ly, out)
    return where


def split_cases(lyrdb, where):
    """{case: {rule: count}}: a marker of a case's cell, or of the top cell inside its box, counts for that
    case; one inside a placed cell counts for every case that places it (as its own run would report it)."""
    r = rdb.ReportDatabase("")
    r.load(str(lyrdb))
    cells = {c.rdb_id(): c.name() for c in r.each_cell()}
    res = {n: {} for n in where}
    for it in r.each_item():
        rule = r.category_by_id(it.category_id()).name()
        cname = re.sub(r"\$VAR\d+$", "", cells.get(it.cell_id(), TOP))
        if cname == TOP:
            n, _ = drc._placed(where, drc._boxes(it))
            hit = [n] if n is not None else list(where)
        elif cname in where:
            hit = [cname]
        else:
            hit = [n for n, w in where.items() if cname in w["cells"]] or list(where)
        for n in hit:
            res[n][rule] = res[n].get(rule, 0) + 1
    return res


def run_cases(cases, gds_of, d):
    d.mkdir(parents=True, exist_ok=True)
    gds = d / "c_abut_kit.gds"
    where = case_layouts(cases, gds_of, gds)
    return split_cases(drc.run_drc("c-abut-kit", gds, TOP, d / "drc", report=True), where)


DAMAGED = "uxel_c2cml_2_psd"     # uxel_c2cml_2 with its guard ring's pSD grown to 0.465 um from its left edge


def _damaged_c2cml2(out):
    src = tech.BUILD / "uxel_c2cml_2" / "uxel_c2cml_2.gds"
    ly = db.Layout()
    ly.read(str(src))
    cell = ly.cell("uxel_c2cml_2")
    cell.name = DAMAGED
    li = ly.layer(*tech.L["pSD"])
    x = um(tech.EDGE_KEEPOUT - 0.03)
    hit = db.Region(cell.begin_shapes_rec(li)).merged() & db.Region(db.Box(x, -300, x + 10, cell.bbox().top + 300))
    assert not hit.is_empty()
    for p in hit.each():
        cell.shapes(li).insert(db.Box(x - um(0.045), p.bbox().bottom, x, p.bbox().top))
    return save(ly, out)


@pytest.fixture(scope="module")
def ran(results, tmp_path_factory):
    """{case name: (case, {rule: count})} of every layout of the case, and of the first one with the damaged
    uxel_c2cml_2 (named "<first>_damaged"), all in one kit run."""
    root = tmp_path_factory.mktemp("abut_kit")
    bad = _damaged_c2cml2(root / f"{DAMAGED}.gds")

    def gds_of(cell):
        if cell == DAMAGED:
            return bad
        assert results[cell]["layout"]["ok"], results[cell]["layout"].get("error")
        return tech.BUILD / cell / f"{cell}.gds"
    cases = read_case()
    first = cases[0]
    dmg = dict(first, name=first["name"] + "_damaged", uxel=dict(first["uxel"], cell=DAMAGED))
    got = run_cases(cases + [dmg], gds_of, root)
    return {c["name"]: (c, got[c["name"]]) for c in cases + [dmg]}


@pytest.mark.parametrize("name", [c["name"] for c in read_case()])
def test_case_layout_reports_what_the_case_expects(ran, name):
    c, v = ran[name]
    assert sum(v.values()) == c["expected_drc_errors"], f"{name}: {v}"


def test_the_case_holds_its_five_layouts():
    names = [c["name"] for c in read_case()]
    assert names == ["abut_buf2_c2cml2", "abut_c2cml2_decap4", "abut_o21ai1_cmlbuf1", "abut_inv1_c2cml2",
                     "abut_buf2_fill1_buf2"]


def test_a_layout_with_errors_is_seen(ran):
    """The harness reports what the deck finds: the first layout (sg13g2_buf_2 left of uxel_c2cml_2) with the
    cell's guard-ring pSD grown to 0.465 um from its left edge, 0.305 um from sg13g2_buf_2's pSD: pSD.b, in
    that layout only."""
    c, v = ran["abut_buf2_c2cml2_damaged"]
    assert v.get("pSD.b", 0) > 0, v
    assert all(sum(w.values()) == 0 for n, (_, w) in ran.items() if n != c["name"]), ran


@pytest.mark.parametrize("text,msg", [
    ("", "no \\[\\[case\\]\\] entries"),
    ('[[case]]\nname = "a"\nuxel = { cell = "uxel_fill_2", x = 0.0 }\n', "expected_drc_errors"),
    ('[[case]]\nname = "a"\nexpected_drc_errors = 0\nuxel = { cell = "uxel_fill_2", x = 0.0 }\n',
     "kit_pair needs a cell name and a number x"),
    ('[[case]]\nname = "a"\nexpected_drc_errors = 0\nuxel = { cell = "uxel_fill_2", x = "0" }\n'
     'kit_pair = { cell = "sg13g2_inv_1", x = 0.0 }\n', "uxel needs a cell name and a number x"),
    ('[[case]]\nname = "a"\nexpected_drc_errors = 0\nuxel = { cell = "uxel_fill_2", x = 0.0, orient = "R90" }\n'
     'kit_pair = { cell = "sg13g2_inv_1", x = 0.0 }\n', "orient 'R90'"),
    ("[[case]\nname=", "pairs.toml"),
])
def test_garbled_case_file_fails_naming_it(tmp_path, text, msg):
    p = tmp_path / "pairs.toml"
    p.write_text(text)
    with pytest.raises(FlowError, match=msg):
        read_case(p)


def test_unknown_cells_fail(results, tmp_path):
    c = dict(read_case()[3])
    with pytest.raises(FlowError, match="no kit cell sg13g2_nokit_1"):
        case_layouts([dict(c, kit_pair={"cell": "sg13g2_nokit_1", "x": 0.0})],
                     lambda cell: tech.BUILD / cell / f"{cell}.gds", tmp_path / "a.gds")
    with pytest.raises(FlowError, match="is not a Uxel cell"):
        case_layouts([dict(c, uxel={"cell": "sg13g2_inv_1", "x": 1.44})],
                     lambda cell: tech.BUILD / cell / f"{cell}.gds", tmp_path / "b.gds")


def test_markers_split_by_case(tmp_path):
    """A marker of a case's cell counts for it; one in the top cell for the case whose box holds it; one inside
    a placed cell for every case that places it; one that no case owns, for all."""
    where = {"a": {"box": db.DBox(0, 0, 20, 7.56), "at": (0, 0), "cells": {"uxel_x", "sg13g2_buf_2"}},
             "b": {"box": db.DBox(0, 47.56, 20, 55.12), "at": (0, 47.56), "cells": {"uxel_y", "sg13g2_buf_2"}}}
    r = rdb.ReportDatabase("t")
    for cell, rule, box in (("a", "NW.f", db.DBox(1, 1, 2, 2)), (TOP, "pSD.b", db.DBox(1, 50, 2, 51)),
                            ("uxel_y$VAR1", "M1.b", db.DBox(0, 0, 1, 1)),
                            ("sg13g2_buf_2", "Cnt.a", db.DBox(0, 0, 1, 1)),
                            (TOP, "M2.a", db.DBox(1, 30, 2, 31))):
        it = r.create_item(r.create_cell(cell).rdb_id(), r.create_category(rule).rdb_id())
        it.add_value(box)
    path = tmp_path / "t.lyrdb"
    r.save(str(path))
    assert split_cases(path, where) == {"a": {"NW.f": 1, "Cnt.a": 1, "M2.a": 1},
                                        "b": {"pSD.b": 1, "M1.b": 1, "Cnt.a": 1, "M2.a": 1}}
