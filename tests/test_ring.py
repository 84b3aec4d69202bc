"""The guard-ring closure check (uxel/ring.py, the flow's step `ring`).

- Which devices a ring must hold: the rule read from every cell's schematic against the members written below,
  labelled by reading each schematic (the pair, the switches of a steering tree, the tail; never an input
  inverter, a mirror, a latch, a logic gate or a bias device).
- Every cell with a differential pair: the real cell passes with all its members enclosed; damaged copies of
  its GDS fail, naming the cell: the ring's top side removed, and a gap of one contact pitch (0.36 um) cut
  through Activ and Cont of its top, left, right and bottom (rail tap) side. A cut that leaves a 0.01 um thread
  of Activ is still closed and passes (the limit, just inside).
- The fault of the case planted in the generator (tests/faults/ring_top_side_dropped.patch, applied to a copy of
  uxel/): the frame's guard-ring routine draws no top side; the four cells it rings fail, the cells with
  rings of their own still pass.
- A small two-pair layout drawn here: one ring cut while the other stays whole (only the cut ring's fingers
  are named), a gate line across one ring, a ring on a net other than VSS, a finger missing from the layout or
  a device from the schematic (no verdict), and inputs missing or garbled (no verdict, one line naming the
  file).
- LU.d1 as uxel_isteer4's generator measures it: a tie just inside and just past 6 um from its contact, one tie
  past it among three, and the built cell with and without its ring's top-side contacts.
"""
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import faultscan
import gdsedit
from uxel import ring, spec, tech
from uxel.tech import FlowError

HERE = Path(__file__).resolve().parent
CELLS = tech.cell_names()
PITCH = 0.36            # the frame's contact pitch (uxel/frame.py cont_row, cont_col)

# the pairs and tail (and a steering tree's switches) of each cell, labelled by reading its schematic:
# instance names as xschem writes them, with ng x m fingers
MEMBERS = {
    "uxel_c2cml_1": {"MM1": 2, "MM2": 2, "MMT": 2},
    "uxel_c2cml_2": {"MM1": 4, "MM2": 4, "MMT": 4},
    "uxel_c2cml_4": {"MM1": 8, "MM2": 8, "MMT": 8},
    "uxel_c2cml_en_2": {"MM1": 6, "MM2": 6, "MM3": 8, "MM4": 4, "MMT": 4},
    "uxel_c2cml_mux2_2": {"MMS1": 4, "MMS0": 4, "MMA0N": 4, "MMA0P": 4, "MMA1N": 4, "MMA1P": 4, "MMT": 4},
    "uxel_cml2c_1": {"MT1": 22, "MM1": 10, "MM2": 10},
    "uxel_cml2c_2": {"MT1": 22, "MM1": 10, "MM2": 10},
    "uxel_cml2c_4": {"MT1": 22, "MM1": 10, "MM2": 10},
    "uxel_cml2c_cmp_1": {"MT1": 22, "MM1": 10, "MM2": 10},
    "uxel_cmlbuf_1": {"MM1": 2, "MM2": 2, "MM3": 2},
    "uxel_cmlbuf_2": {"MM1": 4, "MM2": 4, "MM3": 4},
    "uxel_cmlbuf_4": {"MM1": 8, "MM2": 8, "MM3": 8},
    "uxel_cmlpair_1": {"MM1": 2, "MM2": 2},
    "uxel_isteer4": {"MMT": 2, "MMK": 2, "MM10": 3, "MM11": 3, "MM20": 3, "MM21": 3, "MM22": 3, "MM23": 3},
}
PAIRED = sorted(MEMBERS)
# the cells whose ring the frame's guard_ring routine draws (uxel/cml.py, uxel/cmlsel.py)
FRAME_RINGED = ("uxel_cmlbuf_1", "uxel_cmlbuf_2", "uxel_cmlbuf_4", "uxel_cmlpair_1")


def test_every_cell_is_labelled():
    assert set(MEMBERS) <= set(CELLS), sorted(set(MEMBERS) - set(CELLS))


@pytest.mark.parametrize("cell", CELLS)
def test_members_from_the_schematic(results, cell):
    """The rule, run on the cell's xschem netlist, finds exactly the labelled members (none in a cell without a
    differential pair: bias cells, loads, fills)."""
    nodes, mem = ring.schematic_pairs(tech.BUILD / cell / f"{cell}.spice", cell)
    assert dict(mem) == MEMBERS.get(cell, {}), (cell, nodes, mem)


@pytest.mark.parametrize("cell", [c for c in CELLS if spec.load(c)["kind"] != "fill"])
def test_the_flow_runs_the_ring_check(results, cell):
    """Each cell that is not a fill has the step; a cell with a pair has every member finger enclosed."""
    st = results[cell]
    assert "ring" in st, f"{cell}: no ring step"
    rec = st["ring"]
    assert rec["ok"], rec.get("error")
    d = rec["detail"]
    want = sum(MEMBERS.get(cell, {}).values())
    assert d["fingers"] == d["schematic_fingers"] == d["enclosed"] == want, d
    assert bool(d["rings"]) == (want > 0), d["rings"]


# ---- damaged copies of every cell with a pair -------------------------------------------------------------

def _cut(src, dst, cell, box, keep=0.0):
    """A copy of src with Activ and Cont removed inside box (x1, y1, x2, y2 um; it must hold Activ); keep > 0
    leaves a thread of Activ that tall along the box's bottom edge."""
    ly, top = gdsedit.load(src, cell)
    x1, y1, x2, y2 = box
    cut = db.Region(db.Box(gdsedit.um(x1), gdsedit.um(y1 + keep), gdsedit.um(x2), gdsedit.um(y2)))
    for name in ("Activ", "Cont"):
        li = ly.layer(*tech.L[name])
        r = db.Region(top.shapes(li))
        assert name != "Activ" or not (r & cut).is_empty(), f"{cell}: no Activ in {box} to cut"
        top.shapes(li).clear()
        top.shapes(li).insert(r - cut)
    return gdsedit.save(ly, dst)


def _damages(ring_):
    """{damage: (box, keep)} from the ring's outer and hole boxes."""
    ox1, oy1, ox2, oy2 = ring_["outer"]
    hx1, hy1, hx2, hy2 = ring_["hole"]
    cx, cy = round((hx1 + hx2) / 2, 3), round((hy1 + hy2) / 2, 3)
    g = PITCH / 2
    return {
        "top side removed": ((hx1, hy2, hx2, oy2 + 0.05), 0.0),
        "gap in the top side": ((cx - g, hy2, cx + g, oy2 + 0.05), 0.0),
        "gap in the left side": ((ox1 - 0.05, cy - g, hx1, cy + g), 0.0),
        "gap in the right side": ((hx2, cy - g, ox2 + 0.05, cy + g), 0.0),
        "gap in the rail tap": ((cx - g, oy1 - 0.05, cx + g, hy1), 0.0),
        "top side cut to a 0.01 um thread (still closed)": ((cx - g, hy2, cx + g, oy2 + 0.05), 0.01),
    }


DAMAGES = list(_damages({"outer": [0, 0, 1, 1], "hole": [0, 0, 1, 1]}))


@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("cell", PAIRED)
def test_damaged_ring_fails(results, cell, damage, tmp_path):
    rec = results[cell]["ring"]
    assert rec["ok"], f"the real {cell} must pass first: {rec.get('error')}"
    rings = rec["detail"]["rings"]
    assert len(rings) == 1, f"{cell}: one ring expected, found {rings}"
    box, keep = _damages(rings[0])[damage]
    gds = _cut(tech.BUILD / cell / f"{cell}.gds", tmp_path / f"{cell}.gds", cell, box, keep)
    r = ring.check_layout(gds, tech.BUILD / cell / f"{cell}.spice", cell)
    n = sum(MEMBERS[cell].values())
    if keep:
        assert r["ok"] and r["enclosed"] == n, r["why"]
        return
    assert not r["ok"] and r["enclosed"] == 0 and len(r["open"]) == n, r["why"]
    assert r["why"].startswith(f"ring: {n} of {n} gate fingers of the pairs and tail of {cell} not enclosed"), r["why"]


# ---- the fault of the case, planted in the frame's ring routine -------------------------------------------

PATCH = HERE / "faults" / "ring_top_side_dropped.patch"


def test_the_patch_says_it_is_a_test_bug():
    head = PATCH.read_text().splitlines()[:3]
    assert any("deliberate test bug" in ln.lower() for ln in head), head


def test_ring_without_top_side_in_the_generator_fails(results, tmp_path):
    """The patch applied to a copy of uxel/; the copy's layouts of the frame-ringed cells fail the check (each
    names the cell), and uxel_c2cml_1 and uxel_cml2c_1, ringed by their own routines, still pass."""
    root = tmp_path / "copy"
    err = faultscan.apply_to_copy(PATCH, tech.ROOT, "uxel", root)
    assert not err, f"the patch does not apply: {err}"
    os.symlink(tech.ROOT / "cells", root / "cells")
    cells = FRAME_RINGED + ("uxel_c2cml_1", "uxel_cml2c_1")
    script = "import sys\nfrom uxel import layout\nfor c in sys.argv[1:]:\n    layout.build(c)\n"
    for c in cells:
        (root / "build" / c).mkdir(parents=True)
    r = subprocess.run([sys.executable, "-c", script, *cells], cwd=root, capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=str(root), PDK="ihp-sg13g2"))
    assert r.returncode == 0, r.stderr[-2000:]
    for c in cells:
        res = ring.check_layout(root / "build" / c / f"{c}.gds", tech.BUILD / c / f"{c}.spice", c)
        if c in FRAME_RINGED:
            assert not res["ok"] and res["enclosed"] == 0 and c in res["why"], (c, res["why"])
        else:
            assert res["ok"], (c, res["why"])


# ---- a small two-pair layout drawn here ------------------------------------------------------------------

SCH = """* two CML pairs, each with its tail
.subckt t_pairs ZP0 ZN0 AP0 AN0 ZP1 ZN1 AP1 AN1 VBN VSS
M10 ZP0 AP0 T0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
M20 ZN0 AN0 T0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MT0 T0 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
M11 ZP1 AP1 T1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
M21 ZN1 AN1 T1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MT1 T1 VBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
"""


def _pairs_gds(path, ring_nets=("VSS", "VSS"), drop_gate=None):
    """Two pairs side by side (k = 0, 1), each with its tail inside its own p+ ring (Activ, pSD, Cont, Metal1)
    whose Metal1 carries the label ring_nets[k]. drop_gate=(k, i) leaves out finger i (0, 1: the pair, 2: the
    tail) of pair k. Returns the path and each ring's outer box."""
    ly = db.Layout()
    ly.dbu = tech.DBU
    top = ly.create_cell("t_pairs")
    li = {n: ly.layer(*tech.L[n]) for n in ("Activ", "GatPoly", "pSD", "Cont", "Metal1", "Metal1.text")}
    u = gdsedit.um

    def box(layer, x1, y1, x2, y2):
        top.shapes(li[layer]).insert(db.Box(u(x1), u(y1), u(x2), u(y2)))

    def label(s, x, y):
        top.shapes(li["Metal1.text"]).insert(db.Text(s, db.Trans(u(x), u(y))))

    def contact(x, y, net=None):
        box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box("Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        if net:
            label(net, x, y)

    rings = []
    for k in (0, 1):
        ox = 6.0 * k
        # fingers: Activ 1.0 wide, 0.5 tall; GatPoly 0.13 across it with a contacted pad beyond
        for i, (ax, ay, g, pad_y, sd) in enumerate(((1.0, 1.0, f"AP{k}", 0.72, (f"ZP{k}", None)),
                                                    (3.0, 1.0, f"AN{k}", 0.72, (None, f"ZN{k}")),
                                                    (1.0, 2.5, "VBN", 3.28, ("VSS", None)))):
            box("Activ", ox + ax, ay, ox + ax + 1.0, ay + 0.5)
            contact(ox + ax + 0.2, ay + 0.25, sd[0])
            contact(ox + ax + 0.8, ay + 0.25, sd[1])
            if drop_gate != (k, i):
                gx = ox + ax + 0.435
                box("GatPoly", gx, min(ay - 0.2, pad_y), gx + 0.13, max(ay + 0.7, pad_y))
                box("GatPoly", gx - 0.07, pad_y - 0.12, gx + 0.2, pad_y + 0.12)
                contact(gx + 0.065, pad_y, g)
        # the common node T: the pair's inner strips and the tail's drain on one Metal1 piece
        box("Metal1", ox + 1.7, 1.12, ox + 3.3, 1.38)
        box("Metal1", ox + 1.7, 1.12, ox + 1.93, 2.88)
        x1, y1, x2, y2, w = ox + 0.3, 0.2, ox + 4.7, 4.0, 0.3
        r = db.Region(db.Box(u(x1), u(y1), u(x2), u(y2))) - db.Region(db.Box(u(x1 + w), u(y1 + w), u(x2 - w),
                                                                                u(y2 - w)))
        for layer in ("Activ", "Metal1"):
            top.shapes(li[layer]).insert(r)
        top.shapes(li["pSD"]).insert(r.sized(30))
        for yc in (1.0, 2.0, 3.0):
            box("Cont", x1 + 0.07, yc - 0.08, x1 + 0.23, yc + 0.08)
        label(ring_nets[k], x1 + 0.15, 2.0)
        rings.append((x1, y1, x2, y2))
    return gdsedit.save(ly, path), rings


@pytest.fixture
def pairs(tmp_path):
    (tmp_path / "t_pairs.spice").write_text(SCH)
    gds, rings = _pairs_gds(tmp_path / "t_pairs.gds")
    return gds, tmp_path / "t_pairs.spice", rings


def test_two_pairs_whole(pairs):
    gds, sch, _ = pairs
    r = ring.check_layout(gds, sch, "t_pairs")
    assert r["ok"] and r["enclosed"] == r["fingers"] == 6 and len(r["rings"]) == 2, r


@pytest.mark.parametrize("k", [0, 1])
def test_one_ring_cut_the_other_whole(pairs, tmp_path, k):
    """A gap of one contact pitch in ring k's top side: its pair's three fingers are named, the other pair's
    are not; a 0.01 um thread left across the same gap passes."""
    gds, sch, rings = pairs
    x1, y1, x2, y2 = rings[k]
    cx = (x1 + x2) / 2
    box = (cx - PITCH / 2, y2 - 0.35, cx + PITCH / 2, y2 + 0.05)
    cut = _cut(gds, tmp_path / "cut.gds", "t_pairs", box)
    r = ring.check_layout(cut, sch, "t_pairs")
    assert not r["ok"] and r["enclosed"] == 3 and len(r["open"]) == 3, r
    assert all(x1 < float(o.split("(")[1].split(",")[0]) < x2 for o in r["open"]), r["open"]
    thread = _cut(gds, tmp_path / "thread.gds", "t_pairs", (box[0], y2 - 0.30, box[2], box[3]), keep=0.01)
    assert ring.check_layout(thread, sch, "t_pairs")["ok"]


@pytest.mark.parametrize("k", [0, 1])
def test_a_gate_line_across_a_ring_cuts_it(pairs, tmp_path, k):
    """GatPoly 0.13 um wide across ring k's top side (no implant under it): that ring is open, the other whole."""
    gds, sch, rings = pairs
    x1, y1, x2, y2 = rings[k]
    ly, top = gdsedit.load(gds, "t_pairs")
    cx = (x1 + x2) / 2
    top.shapes(ly.layer(*tech.L["GatPoly"])).insert(
        db.Box(gdsedit.um(cx), gdsedit.um(y2 - 0.40), gdsedit.um(cx + 0.13), gdsedit.um(y2 + 0.10)))
    r = ring.check_layout(gdsedit.save(ly, tmp_path / "poly.gds"), sch, "t_pairs")
    assert not r["ok"] and r["enclosed"] == 3 and len(r["open"]) == 3, r
    assert all(x1 < float(o.split("(")[1].split(",")[0]) < x2 for o in r["open"]), r["open"]


@pytest.mark.parametrize("k", [0, 1])
def test_a_ring_on_another_net_fails(tmp_path, k):
    (tmp_path / "t.spice").write_text(SCH)
    nets = ["VSS", "VSS"]
    nets[k] = "VX"
    gds, _ = _pairs_gds(tmp_path / "t.gds", ring_nets=tuple(nets))
    r = ring.check_layout(gds, tmp_path / "t.spice", "t_pairs")
    assert not r["ok"] and r["enclosed"] == 3 and all("on net VX, not VSS" in o for o in r["open"]), r


@pytest.mark.parametrize("drop", [(0, 0), (1, 2)])
def test_a_finger_missing_from_the_layout_is_no_verdict(tmp_path, drop):
    (tmp_path / "t.spice").write_text(SCH)
    gds, _ = _pairs_gds(tmp_path / "t.gds", drop_gate=drop)
    with pytest.raises(FlowError, match="no verdict on the ring"):
        ring.check_layout(gds, tmp_path / "t.spice", "t_pairs")


@pytest.mark.parametrize("dev", ["MT1", "M20"])
def test_a_device_missing_from_the_schematic_is_no_verdict(pairs, tmp_path, dev):
    """The other way round: the layout holds a member that the schematic lacks (pair 1's tail, or a pair
    device)."""
    gds, _, _ = pairs
    bad = tmp_path / "less.spice"
    bad.write_text("\n".join(ln for ln in SCH.splitlines() if not ln.startswith(dev + " ")) + "\n")
    with pytest.raises(FlowError, match="no verdict on the ring"):
        ring.check_layout(gds, bad, "t_pairs")


# ---- LU.d1 as uxel_isteer4's generator measures it (bias._tie_beyond_cont) ---------------------------------
# The kit's deck gave no LU.d1 marker on uxel_isteer4 with its ring's top-side contacts removed: the generator
# asserts its own measure (no point of a p+ tie outside NWell further than 6 um from a contact on it, measured
# inside Activ NOT GatPoly), which these cases hold to its limit.

def _ties(ends):
    """Ties (Activ AND pSD, 0.30 tall) each with one contact at its left end (right edge at x = 1.23) and its
    right end at 1.23 + ends[k] um; returns a frame-like object for bias._tie_beyond_cont."""
    import types
    ly = db.Layout()
    ly.dbu = tech.DBU
    top = ly.create_cell("t_ties")
    li = {n: ly.layer(*tech.L[n]) for n in ("Activ", "GatPoly", "pSD", "NWell", "Cont")}
    u = gdsedit.um
    for k, reach in enumerate(ends):
        y = 1.0 + 1.0 * k
        top.shapes(li["Activ"]).insert(db.Box(u(1.0), u(y), u(1.23 + reach), u(y + 0.30)))
        top.shapes(li["pSD"]).insert(db.Box(u(0.97), u(y - 0.03), u(1.26 + reach), u(y + 0.33)))
        top.shapes(li["Cont"]).insert(db.Box(u(1.07), u(y + 0.07), u(1.23), u(y + 0.23)))
    return types.SimpleNamespace(ly=ly, top=top, li=li)     # ly held: the cell lives in it


@pytest.mark.parametrize("reach,far", [(5.98, False), (6.02, True)])
def test_lu_d1_measure_at_its_limit(reach, far):
    from uxel import bias
    assert bool(bias._tie_beyond_cont(_ties([reach]))) == far


@pytest.mark.parametrize("k", [0, 1, 2])
def test_lu_d1_measure_names_the_one_tie_past_it(k):
    from uxel import bias
    ends = [5.0, 5.0, 5.0]
    ends[k] = 6.5
    far = bias._tie_beyond_cont(_ties(ends))
    assert len(far) == 1 and f"{1000 + 1000 * k}" in far[0], far


def test_lu_d1_measure_on_uxel_isteer4(results):
    """The built cell: nothing past 6 um; its ring's three top-side contacts removed: the middle of the top side
    (x 6.77 .. 12.91 um, as measured when the ring was drawn) is."""
    import types
    from uxel import bias
    cell = "uxel_isteer4"
    assert results[cell]["layout"]["ok"]
    ly, top = gdsedit.load(tech.BUILD / cell / f"{cell}.gds", cell)
    f = types.SimpleNamespace(top=top, li={n: ly.layer(*tech.L[n]) for n in ("Activ", "GatPoly", "pSD", "NWell",
                                                                             "Cont")})
    assert bias._tie_beyond_cont(f) == []
    li = f.li["Cont"]
    r = db.Region(top.shapes(li))
    top_side = db.Region(db.Box(*(gdsedit.um(v) for v in (0.9, bias.ISTEER4_RING_TOP[0], 18.8,
                                                          bias.ISTEER4_RING_TOP[1]))))
    assert (r & top_side).count() == 3
    top.shapes(li).clear()
    top.shapes(li).insert(r - top_side)
    assert bias._tie_beyond_cont(f) == ["(6770,2850;12910,3150)"]


# ---- inputs missing or garbled: no verdict, a line naming the file and the cause ---------------------------

def test_missing_layout(pairs, tmp_path):
    _, sch, _ = pairs
    with pytest.raises(FlowError, match="layout missing") as e:
        ring.check_layout(tmp_path / "none.gds", sch, "t_pairs")
    assert e.value.path == str(tmp_path / "none.gds")


def test_garbled_layout(pairs, tmp_path):
    _, sch, _ = pairs
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a GDS file at all\n" * 20)
    with pytest.raises(FlowError, match="unreadable GDS"):
        ring.check_layout(bad, sch, "t_pairs")


def test_layout_without_the_cell(pairs, tmp_path):
    gds, _, _ = pairs
    other = tmp_path / "other.spice"
    other.write_text(SCH.replace(".subckt t_pairs", ".subckt other_cell"))
    with pytest.raises(FlowError, match="no cell other_cell in the GDS"):
        ring.check_layout(gds, other, "other_cell")


def test_missing_schematic_netlist(pairs, tmp_path):
    gds, _, _ = pairs
    with pytest.raises(FlowError, match="schematic netlist missing"):
        ring.check_layout(gds, tmp_path / "none.spice", "t_pairs")


@pytest.mark.parametrize("text,cause", [
    (SCH.replace(".subckt t_pairs", ".subckt other"), "no .subckt t_pairs"),
    (SCH.replace(".ends", ""), "no .subckt t_pairs"),
    (SCH.replace("M10 ZP0 AP0 T0 VSS sg13_lv_nmos", "M10 ZP0 AP0 T0"), "MOS line without its 4 nets and a model"),
    (SCH.replace("ng=1 m=1\nM20", "ng=one m=1\nM20"), "ng or m not a number"),
])
def test_garbled_schematic_netlist(pairs, tmp_path, text, cause):
    gds, _, _ = pairs
    bad = tmp_path / "bad.spice"
    bad.write_text(text)
    with pytest.raises(FlowError, match=cause):
        ring.check_layout(gds, bad, "t_pairs")
