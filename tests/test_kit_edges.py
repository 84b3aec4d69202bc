"""What the kit's cells bring across a row edge (uxel/kitedge.py, measured from the kit's GDS), the frame's
keep-outs that follow from it (uxel/tech.py), and every built cell beside the kit's cells.

Two measurements of the same question, "is a Uxel cell clean beside any kit cell?":
  * the kit's DRC on every cell in a row with the kit cells that come nearest its edges on each layer
    (uxel/drc.py run_kit_rows, part of the flow's abutment check), here on damaged copies just past and just
    inside each keep-out on each side;
  * KLayout Region space checks, written here, of each built cell's P+Activ, N+Activ, NFET gates and pSD
    against the NWell and pSD that every one of the kit's 84 cells reaches across its edge (kitedge.reach:
    all cells at once, on both sides, R0 and mirrored, in both rows). They judge the four rules a kit
    neighbour can break by its reach alone (NW.f, NW.d, pSD.b, pSD.d/pSD.j); the kit's deck judges the rest.
"""
import json

import klayout.db as db
import pytest

from uxel import drc, kitedge, tech
from uxel.tech import FlowError

from gdsedit import load, save, um

KIT_RULES = ("NW_f", "NW_d", "pSD_b", "pSD_d", "pSD_j")


@pytest.fixture(scope="module")
def meas():
    return kitedge.measure()


@pytest.fixture(scope="module")
def rules():
    """The rule values the kit's DRC uses: its technology file, then its deck's defaults for what that lacks."""
    k = tech.kit_tech()
    mod = json.loads((k / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json").read_text())
    dflt = json.loads((k / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())
    out = {}
    for r in KIT_RULES:
        v = mod.get("drc_rules", {}).get(r, dflt.get("drc_rules", {}).get(r))
        assert isinstance(v, (int, float)), f"rule {r} not in the kit's rule files"
        out[r] = v
    return out


# ---- the kit's reach and the frame's constants ---------------------------------------------------------------

def test_kit_reach_is_what_the_frame_assumes(meas):
    """tech.KIT_NWELL_REACH and KIT_PSD_REACH are the furthest any kit cell's NWell and PMOS-band pSD reach past
    its left or right edge: not less (a keep-out would fall short), not more (a kit change would go unnoticed)."""
    nw = -min(d[k] for d in meas.values() for k in d if k[0] == "NWell")
    psd = -min(d[k] for d in meas.values() for k in d if k[0] == "pSD")
    assert len(meas) == 84, f"{len(meas)} kit cells measured"
    assert abs(nw - tech.KIT_NWELL_REACH) < 5e-4, nw
    assert abs(psd - tech.KIT_PSD_REACH) < 5e-4, psd


def test_rule_values_are_the_kits(rules):
    assert (tech.NW_F, tech.NW_D, tech.PSD_B) == (rules["NW_f"], rules["NW_d"], rules["pSD_b"])
    assert tech.EDGE_KEEPOUT == pytest.approx(tech.KIT_NWELL_REACH + rules["NW_f"])
    assert tech.N_KEEPOUT == pytest.approx(tech.KIT_NWELL_REACH + rules["NW_d"])
    assert tech.PSD_KEEPOUT == pytest.approx(tech.KIT_PSD_REACH + rules["pSD_b"])
    assert tech.EDGE_KEEPOUT - 0.03 >= tech.PSD_KEEPOUT, "a guard ring's pSD (0.03 outside its Activ) too near"


def test_only_pSD_and_NWell_cross_a_kit_cell_edge_at_the_rails():
    assert kitedge.rail_bands_cross() == []


def test_neighbours_hold_every_nearest_cell(meas):
    """Each layer and side's nearest kit cells are among the neighbours, the ones the issue's case names
    among them; the furthest NWell and pSD reaches are the two cells that set the keep-outs."""
    ext = kitedge.extremes(meas)
    nb = kitedge.neighbours(meas)
    for (k, side), (v, cells) in ext.items():
        assert set(cells) <= set(nb), (k, side)
    assert {"sg13g2_buf_2", "sg13g2_decap_4", "sg13g2_o21ai_1", "sg13g2_slgcp_1", "sg13g2_dlhq_1",
            "sg13g2_ebufn_2"} <= set(nb), nb
    assert ext[("NWell", "R")] == (-0.3, ["sg13g2_dlhq_1", "sg13g2_slgcp_1"])
    assert ext[("pSD", "R")][0] == -0.16 and "sg13g2_buf_2" in ext[("pSD", "R")][1]


@pytest.mark.parametrize("order", [0, 1])
def test_extremes_take_the_nearest_in_either_order(order):
    """Unequal insets in both orders: the nearest (least inset, furthest reach) is taken, never the furthest;
    ties are all kept; a class whose nearest shape is just past WINDOW needs no neighbour, one just inside
    does."""
    rows = [("k_far", {("NWell", "L"): -0.24, ("Metal1", "R"): kitedge.WINDOW + 0.005}),
            ("k_near", {("NWell", "L"): -0.30, ("Metal1", "R"): kitedge.WINDOW + 0.01}),
            ("k_tie", {("NWell", "L"): -0.30, ("GatPoly", "L"): kitedge.WINDOW})]
    meas = dict(rows if order == 0 else rows[::-1])
    ext = kitedge.extremes(meas)
    assert ext[("NWell", "L")] == (-0.30, ["k_near", "k_tie"])
    assert ("Metal1", "R") not in ext
    assert ext[("GatPoly", "L")] == (kitedge.WINDOW, ["k_tie"])
    assert kitedge.neighbours(meas) == ["k_near", "k_tie"]


def test_missing_or_garbled_kit_gds_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read the kit's standard-cell GDS"):
        kitedge.kit_layout(tmp_path / "none.gds")
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbled" * 3)
    with pytest.raises(FlowError, match="garbled.gds"):
        kitedge.kit_layout(bad)
    empty = tmp_path / "empty.gds"
    save(db.Layout(), empty)
    with pytest.raises(FlowError, match="no cell with a prBoundary"):
        kitedge.measure(kitedge.kit_layout(empty))


# ---- the second measurement: every built cell against every kit cell's reach ---------------------------------

def _cell_regions(gds, name):
    ly, c = load(gds, name)
    if c is None:
        raise FlowError(name, gds, "no such top cell")

    def r(k):
        li = ly.find_layer(*tech.L[k])
        return db.Region() if li is None else db.Region(c.begin_shapes_rec(li)).merged()
    bb = c.bbox_per_layer(ly.layer(*tech.L["prBoundary"]))
    nw, psd, act, gp = r("NWell"), r("pSD"), r("Activ"), r("GatPoly")
    nplus = act - psd - nw
    return {"W": bb.width() * tech.DBU, "box": bb, "NWell": nw, "pSD": psd, "P+": (act & psd) - nw,
            "N+": nplus, "NFET gate": gp & nplus}


def beside_kit(gds, name, rules, reach=None):
    """[violation text] of the cell at gds beside every kit cell's reach: NW.f (P+Activ outside NWell), NW.d
    (N+Activ outside NWell), pSD.b (our pSD apart from theirs, off the rail bands), pSD.d (N+Activ), pSD.j
    (NFET gates); an overlap counts as a zero space."""
    m = _cell_regions(gds, name)
    reach = reach or kitedge.reach(m["W"])
    nw, psd = reach["NWell"], reach["pSD"]
    # pSD.b off the rail bands, where our taps' pSD and a neighbour's join, as the kit's own do; a pSD of ours
    # that overlaps a neighbour's there joins it (the fill cells' PMOS bands) and is left to the deck
    bands = db.Region()
    for y in (0.0, tech.ROW_H, tech.CELL_H):
        bands.insert(db.Box(um(-5), um(y - kitedge.RAIL_BAND), um(m["W"] + 5), um(y + kitedge.RAIL_BAND)))
    psd_off = psd - bands
    ours_apart = (m["pSD"] - bands).merged().not_interacting(psd_off)
    out = []
    for rule, mine, theirs, d in (("NW.f", m["P+"], nw, rules["NW_f"]), ("NW.d", m["N+"], nw, rules["NW_d"]),
                                  ("pSD.b", ours_apart, psd_off, rules["pSD_b"]),
                                  ("pSD.d", m["N+"], psd, rules["pSD_d"]),
                                  ("pSD.j", m["NFET gate"], psd, rules["pSD_j"])):
        n = mine.separation_check(theirs, um(d)).count() + (mine & theirs).count()
        if n:
            out.append(f"{rule} x{n}")
    return out


def own_reach_inside_kits(gds, name):
    """The part of our NWell and pSD past our left/right edges, folded onto the cell, lies inside what some kit
    cell brings there (kitedge.reach): a kit cell beside us meets no more than it meets beside the kit."""
    m = _cell_regions(gds, name)
    reach = kitedge.reach(m["W"])
    bb = m["box"]
    out = []
    for k in ("NWell", "pSD"):
        past = m[k] - db.Region(db.Box(bb.left, bb.bottom - 10000, bb.right, bb.top + 10000))
        folded = (past.transformed(db.Trans(db.Trans.M90, db.Vector(0, 0)))
                  & db.Region(db.Box(0, -10000, 10000, bb.top + 10000)))
        folded += (past.transformed(db.Trans(db.Trans.M90, db.Vector(2 * bb.right, 0)))
                   & db.Region(db.Box(bb.right - 10000, -10000, bb.right, bb.top + 10000)))
        extra = folded - reach[k]
        if not extra.is_empty():
            out.append(f"{k}: {extra.bbox()}")
    return out


def _gds(results, cell):
    st = results[cell]
    assert st["layout"]["ok"], st["layout"].get("error")
    return tech.BUILD / cell / f"{cell}.gds"


@pytest.mark.parametrize("cell", tech.cell_names())
def test_every_cell_clear_of_every_kit_cells_reach(results, rules, cell):
    assert beside_kit(_gds(results, cell), cell, rules) == []
    assert own_reach_inside_kits(_gds(results, cell), cell) == []


# ---- damaged copies just past and just inside each keep-out, on each side -------------------------------------

BUF = "uxel_cmlbuf_1"      # no NWell: guard ring at EDGE_KEEPOUT on both sides
TAIL = "uxel_bias_tail"    # lower-row NMOS at N_KEEPOUT from its left edge


def _grow(gds, name, out, newname, grow=(), mirror=False):
    """A copy of the cell, its top cell renamed newname: for each (layer, side, at, by) of grow, the shapes of
    `layer` that reach `at` um from the `side` edge ("L" or "R") reach `by` um further towards it, over their
    whole height there (a ring's side down into the rail tap it joins). mirror=True mirrors the copy (MY)
    afterwards: what was at its left edge is at its right."""
    ly, c = load(gds, name)
    c.name = newname
    bb = c.bbox_per_layer(ly.layer(*tech.L["prBoundary"]))
    for layer, side, at, by in grow:
        li = ly.layer(*tech.L[layer])
        x = bb.left + um(at) if side == "L" else bb.right - um(at)
        probe = db.Box(x, bb.bottom - um(0.3), x + 10, bb.top + um(0.3)) if side == "L" else \
            db.Box(x - 10, bb.bottom - um(0.3), x, bb.top + um(0.3))
        hit = db.Region(c.begin_shapes_rec(li)).merged() & db.Region(probe)
        assert not hit.is_empty(), f"no {layer} {at} um from the {side} edge of {name}"
        for p in hit.each():
            b = p.bbox()
            c.shapes(li).insert(db.Box(x - um(by), b.bottom, x, b.top) if side == "L" else
                                db.Box(x, b.bottom, x + um(by), b.top))
    if mirror:
        c.transform(db.Trans(db.Trans.M90, db.Vector(bb.right + bb.left, 0)))
    return save(ly, out)


@pytest.fixture(scope="module")
def damaged(results, tmp_path_factory):
    """{name: (gds, the rule that must fire, or None: must pass)}: each keep-out 5 nm past, on the left and on
    the right, and the same cells at the limit."""
    d = tmp_path_factory.mktemp("kit_edges")
    buf, tail = _gds(results, BUF), _gds(results, TAIL)
    k, n, p = tech.EDGE_KEEPOUT, tech.N_KEEPOUT, tech.PSD_KEEPOUT
    out = {"uxel_ok_ring": (_grow(buf, BUF, d / "ok_ring.gds", "uxel_ok_ring"), None),
           "uxel_ok_nd": (_grow(tail, TAIL, d / "ok_nd.gds", "uxel_ok_nd"), None)}
    for side in ("L", "R"):
        s = side.lower()
        # the guard ring's Activ (with its pSD, which stays 0.03 outside it) 5 nm nearer the edge: 0.535
        out[f"uxel_dmg_nwf_{s}"] = (_grow(buf, BUF, d / f"nwf_{s}.gds", f"uxel_dmg_nwf_{s}",
                                          [("Activ", side, k, 0.005), ("pSD", side, k - 0.03, 0.005)]), "NW.f")
        # the ring's pSD alone at 0.465 and at 0.47 (the limit) from the edge
        out[f"uxel_dmg_psd_{s}"] = (_grow(buf, BUF, d / f"psd_{s}.gds", f"uxel_dmg_psd_{s}",
                                          [("pSD", side, k - 0.03, k - 0.03 - p + 0.005)]), "pSD.b")
        out[f"uxel_ok_psd_{s}"] = (_grow(buf, BUF, d / f"psdok_{s}.gds", f"uxel_ok_psd_{s}",
                                         [("pSD", side, k - 0.03, k - 0.03 - p)]), None)
    # the bias tail's lower-row NMOS (N+Activ 0.61 from its left edge) 5 nm nearer: on the left, and mirrored
    for s, mir in (("l", False), ("r", True)):
        out[f"uxel_dmg_nd_{s}"] = (_grow(tail, TAIL, d / f"nd_{s}.gds", f"uxel_dmg_nd_{s}",
                                         [("Activ", "L", n, 0.005)], mirror=mir), "NW.d")
    return out


def test_second_measurement_catches_each_keepout_just_past(damaged, rules):
    for name, (gds, rule) in damaged.items():
        got = beside_kit(gds, name, rules)
        if rule is None:
            assert got == [], (name, got)
        else:
            assert got and all(g.startswith(rule) for g in got), (name, got)


@pytest.fixture(scope="module")
def kit_rows_damaged(damaged, tmp_path_factory):
    """The flow's DRC beside the kit neighbours (drc.run_kit_rows) on every copy 5 nm past a keep-out and every
    pSD copy at its limit, in two runs side by side (the copies unchanged at the limit are the real cells,
    which the flow's own run judges)."""
    from concurrent.futures import ThreadPoolExecutor
    d = tmp_path_factory.mktemp("rows")
    todo = sorted(n for n in damaged if not n.startswith(("uxel_ok_ring", "uxel_ok_nd")))
    halves = [{n: damaged[n][0] for n in todo[i::2]} for i in range(2)]
    with ThreadPoolExecutor(2) as ex:
        got = list(ex.map(lambda i: drc.run_kit_rows(halves[i], d / f"run{i}")[0], range(2)))
    return {**got[0], **got[1]}


def test_kit_rows_drc_catches_each_keepout_just_past(results, damaged, kit_rows_damaged):
    """Each copy 5 nm past a keep-out fails with that rule and no other, beside the kit cell that reaches
    furthest on both sides (sg13g2_slgcp_1: NWell 0.30, pSD 0.16) while sg13g2_o21ai_1 beside it in the same
    row (NWell 0.29 past its right edge) stays clean; the copies at the limit pass."""
    res = kit_rows_damaged
    assert None not in res, res.get(None)
    for real in (BUF, TAIL):        # at the limit: the real cells, in the flow's own run
        assert results[real]["abut"]["ok"], results[real]["abut"].get("error")
    for name, (_, rule) in damaged.items():
        if name in ("uxel_ok_ring", "uxel_ok_nd"):
            continue
        v = res[name]
        if rule is None:
            assert v == {}, (name, v)
            continue
        assert f"{rule} beside sg13g2_slgcp_1" in v, (name, v)
        assert all(k.startswith(rule + " beside ") for k in v), (name, v)
        assert not any(k.endswith("sg13g2_o21ai_1") for k in v), (name, v)


def test_kit_rows_layout_refuses_bad_input(results, tmp_path):
    gds = _gds(results, "uxel_fill_2")
    with pytest.raises(FlowError, match="no kit cell sg13g2_nokit_1"):
        drc.kit_rows_layout({"uxel_fill_2": gds}, tmp_path / "a.gds", kits=["sg13g2_nokit_1"])
    with pytest.raises(FlowError, match="cannot read"):
        drc.kit_rows_layout({"uxel_fill_2": tmp_path / "none.gds"}, tmp_path / "b.gds", kits=["sg13g2_inv_1"])
    with pytest.raises(FlowError, match="no top cell uxel_nocell"):
        drc.kit_rows_layout({"uxel_nocell": gds}, tmp_path / "c.gds", kits=["sg13g2_inv_1"])
    with pytest.raises(FlowError, match="no kit neighbour"):
        drc.kit_rows_layout({"uxel_fill_2": gds}, tmp_path / "d.gds", kits=[])
