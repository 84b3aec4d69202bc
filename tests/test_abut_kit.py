"""The case c-abut-kit (tests/fixtures/c-abut-kit/pairs.toml, a copy of the case): Uxel cells beside ordinary
sg13g2_stdcell cells as a placer puts them in a row, each layout built here from the library's built cells
and the kit's GDS, and run through the kit's run_drc.py (full rule set, --no_density), one run per layout.
Every layout must report the errors the case expects (0)."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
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


def case_layout(c, gds_of, out):
    """One case's layout: the Uxel cell at its x and orientation (origin on its boundary's lower-left corner),
    each kit cell as a pair spanning the double row (R0 at (x, 0), MX at (x, 7.56)). gds_of(cell) is the Uxel
    cell's GDS. Returns the top cell's name."""
    ly = kitedge.kit_layout()
    kits = kitedge.kit_cells(ly)
    u = c["uxel"]
    if u["cell"] in kits or not u["cell"].startswith("uxel_"):
        raise FlowError(c["name"], CASE, f"{u['cell']} is not a Uxel cell")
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
    save(ly, out)
    return top.name


def run_case(c, gds_of, d):
    d.mkdir(parents=True, exist_ok=True)
    gds = d / f"{c['name']}.gds"
    top = case_layout(c, gds_of, gds)
    return drc.run_drc(c["name"], gds, top, d / "drc")


@pytest.fixture(scope="module")
def ran(results, tmp_path_factory):
    """{case name: {rule: count}} of every layout of the case, the layouts checked side by side."""
    root = tmp_path_factory.mktemp("abut_kit")

    def gds_of(cell):
        assert results[cell]["layout"]["ok"], results[cell]["layout"].get("error")
        return tech.BUILD / cell / f"{cell}.gds"
    cases = read_case()
    with ThreadPoolExecutor(len(cases)) as ex:
        got = list(ex.map(lambda c: run_case(c, gds_of, root / c["name"]), cases))
    return {c["name"]: (c, v) for c, v in zip(cases, got)}


@pytest.mark.parametrize("name", [c["name"] for c in read_case()])
def test_case_layout_reports_what_the_case_expects(ran, name):
    c, v = ran[name]
    assert sum(v.values()) == c["expected_drc_errors"], f"{name}: {v}"


def test_the_case_holds_its_five_layouts():
    names = [c["name"] for c in read_case()]
    assert names == ["abut_buf2_c2cml2", "abut_c2cml2_decap4", "abut_o21ai1_cmlbuf1", "abut_inv1_c2cml2",
                     "abut_buf2_fill1_buf2"]


def test_a_layout_with_errors_is_seen(results, tmp_path):
    """The harness reports what the deck finds: the first layout (sg13g2_buf_2 left of uxel_c2cml_2) with the
    cell's guard-ring pSD grown to 0.465 um from its left edge, 0.305 um from sg13g2_buf_2's pSD: pSD.b."""
    src = tech.BUILD / "uxel_c2cml_2" / "uxel_c2cml_2.gds"
    ly = db.Layout()
    ly.read(str(src))
    cell = ly.cell("uxel_c2cml_2")
    li = ly.layer(*tech.L["pSD"])
    x = um(tech.EDGE_KEEPOUT - 0.03)
    hit = db.Region(cell.begin_shapes_rec(li)).merged() & db.Region(db.Box(x, -300, x + 10, cell.bbox().top + 300))
    assert not hit.is_empty()
    for p in hit.each():
        cell.shapes(li).insert(db.Box(x - um(0.045), p.bbox().bottom, x, p.bbox().top))
    bad = save(ly, tmp_path / "uxel_c2cml_2.gds")
    c = dict(read_case()[0])
    v = run_case(c, lambda _: bad, tmp_path / "run")
    assert v.get("pSD.b", 0) > 0, v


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
        case_layout(dict(c, kit_pair={"cell": "sg13g2_nokit_1", "x": 0.0}),
                    lambda cell: tech.BUILD / cell / f"{cell}.gds", tmp_path / "a.gds")
    with pytest.raises(FlowError, match="is not a Uxel cell"):
        case_layout(dict(c, uxel={"cell": "sg13g2_inv_1", "x": 1.44}),
                    lambda cell: tech.BUILD / cell / f"{cell}.gds", tmp_path / "b.gds")
