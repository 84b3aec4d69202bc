"""The damaged-copy suite: each damaged copy is built here from a real, clean cell in a scratch folder,
and the matching check must fail with its specific failure (a crash is not a catch: every entry asserts the
check's own failure message). tests/conftest.py prints the table (damage | check | caught) at the end of the run;
an entry whose test never reached its verdict is printed as not caught.

Only geometry-independent edits are used on uxel_cml2c_1 (being redesigned): its AP/AN pin labels and schematic
labels are swapped, nothing inside the cell is touched."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import faultscan
import gdsedit
from gdsedit import save as _save, um as _um
from uxel import block, char, drc, flow, lef, lvs, pex, schematic, sim, spec, tech, xor
from uxel.tech import FlowError

BUF = "uxel_cmlbuf_1"          # the CML buffer most damages are cut into
MUX = "uxel_c2cml_mux2_2"      # an asymmetric cell: ZP = S ? A1 : A0
CML2C = "uxel_cml2c_1"         # the CML-to-CMOS converter
FILL = "uxel_fill_2"           # a clean cell beside the DRC damage in one batch (uxel_fill_1 alone is not)
C2CML = "uxel_c2cml_2"         # the CMOS-to-CML converter whose netlist the LVS port-order case edits

# (key, damage, check), in table order; CAUGHT[key] is set by the entry's test once its verdict is known
DAMAGES = [
    ("m1_spacing", f"Metal1 spacing cut below M1.b ({BUF})", "DRC (batch of all cells)"),
    ("only_contact", f"only contact of a node removed ({BUF})", "LVS"),
    ("inputs_swapped", f"inputs S/A0 swapped in layout ({MUX})", "LVS"),
    ("inner_node", f"inner node T cut ({BUF})", "LVS"),
    ("ports_swapped", f"ZP/ZN swapped on the .subckt line ({C2CML})", "LVS (port order)"),
    ("w_one_step", f"one MOS W 0.005 um wider in the netlist ({C2CML})", "LVS"),
    ("pin_moved", f"LEF pin AP moved off its shape ({BUF})", "LEF check"),
    ("delay_halved", f"Liberty cell_rise halved ({BUF}, tt)", "re-simulation"),
    ("bias_on_rail", f"bias pin VBN moved onto the VDD rail ({BUF})", "LEF check (+ patched flow)"),
    ("ap_an_cml2c", f"AP/AN swapped, layout + schematic ({CML2C})", "ngspice vs Verilog"),
    ("ap_an_buf", f"AP/AN swapped, layout + schematic ({BUF})", "ngspice vs Verilog"),
    ("kit_pasted", f"kit sg13g2_inv_1 pasted in, both rows ({BUF})", "kit-cell XOR"),
]
CAUGHT = {}

LVS_FAIL = "ERROR : Netlists don't match"     # the kit deck's own verdict in its log


def _mark(key, caught):
    CAUGHT[key] = bool(caught)
    return caught


def _li(ly, name):
    return ly.layer(*tech.L[name])


def _real(results, cell, steps=("layout", "lvs")):
    st = results.get(cell)
    assert st is not None, f"{cell} was not checked (is it in UXEL_CELLS?)"
    for step in steps:
        assert st[step]["ok"], f"the real {cell} must be clean first ({step}: {st[step].get('error')})"
    return tech.BUILD / cell / f"{cell}.gds", tech.BUILD / cell / f"{cell}.spice", spec.load(cell)


@pytest.fixture(scope="module")
def scratch(tmp_path_factory):
    return tmp_path_factory.mktemp("damaged")


def _lvs_caught(r):
    """LVS caught the damage: the deck reports the mismatch itself (not merely a pin-name difference)."""
    log = open(r["log"], errors="replace").read()
    return not r["match"] and LVS_FAIL in log and r["pins_equal"]


# ---- damages ------------------------------------------------------------------------------------------------

def damage_m1_spacing(gds, out):
    """A Metal1 box 0.10 um below the VDD rail (M1.b: 0.18 um)."""
    ly, c = gdsedit.load(gds, BUF)
    y = tech.ROW_H - tech.RAIL_W / 2 - 0.10
    c.shapes(_li(ly, "Metal1")).insert(db.Box(_um(3.0), _um(y - 0.3), _um(3.5), _um(y)))
    return _save(ly, out)


def damage_only_contact(gds, out):
    """Remove the only contact of the upper load resistor's VDD head: that node opens."""
    ly, c = gdsedit.load(gds, BUF)
    cont = _li(ly, "Cont")
    victims = [s for s in c.shapes(cont).each()
               if s.bbox().center().x < _um(1.2) and _um(5.0) < s.bbox().center().y < _um(7.0)]
    assert len(victims) == 1, "expected exactly one contact on that head"
    c.shapes(cont).erase(victims[0])
    return _save(ly, out)


def damage_cut_inner_node(gds, out):
    """Cut the tail node T (the Metal2 bar joining the tail's drains to the pair's sources)."""
    ly, c = gdsedit.load(gds, BUF)
    m2 = _li(ly, "Metal2")
    r = db.Region(c.shapes(m2))
    cut = db.Region(db.Box(_um(3.5), _um(0.55), _um(3.9), _um(0.95)))
    assert not (r & cut).is_empty(), "the T bar must cross the cut"
    c.shapes(m2).clear()
    c.shapes(m2).insert(r - cut)
    return _save(ly, out)


def swap_labels(gds, out, cell, a, b):
    """Swap the pin texts a and b (Metal1/Metal2 .text): a pure label edit, no geometry touched."""
    ly, c = gdsedit.load(gds, cell)
    n = 0
    for lay in ("Metal1.text", "Metal2.text"):
        for s in c.shapes(_li(ly, lay)).each():
            if s.text_string in (a, b):
                s.text_string = b if s.text_string == a else a
                n += 1
    assert n == 2, f"expected one label each of {a} and {b}, found {n}"
    return _save(ly, out)


def swap_sch_labels(sch, out, a, b):
    text = sch.read_text()
    assert f"lab={a}}}" in text and f"lab={b}}}" in text, f"{sch}: no lab={a} / lab={b}"
    text = text.replace(f"lab={a}}}", "lab=@@}").replace(f"lab={b}}}", f"lab={a}}}").replace("lab=@@}", f"lab={b}}}")
    out.write_text(text)
    return out


def edit_lef_pin(text, cell, pin, fn):
    """Apply fn to the first RECT of PIN pin in MACRO cell."""
    block_ = re.search(rf"MACRO {cell}\n.*?END {cell}\n", text, re.S).group(0)
    pin_block = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", block_, re.S).group(0)
    r = re.search(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", pin_block)
    new_rect = "RECT " + " ".join(lef.f3(v) for v in fn(*map(float, r.groups()))) + " ;"
    new_pin = pin_block.replace(r.group(0), new_rect, 1)
    return text.replace(block_, block_.replace(pin_block, new_pin, 1), 1)


def halve_cell_rise(text, cell):
    """Every cell_rise table of one cell divided by two (the arc char.verify re-simulates among them)."""
    a = text.index(f"cell ({cell})")
    b = text.find("\n  cell (", a + 1)
    b = len(text) if b < 0 else b
    blk = text[a:b]
    n = blk.count("cell_rise (")
    assert n, f"no cell_rise table of {cell}"

    def halve(m):
        vals = re.sub(r"-?\d+(\.\d+)?(e[-+]?\d+)?", lambda v: char.fmt(float(v.group(0)) / 2), m.group(2))
        return m.group(1) + vals + m.group(3)
    new = re.sub(r"(cell_rise \([^)]*\) \{.*?values \()(.*?)(\);)", halve, blk, flags=re.S)
    assert new != blk
    return text[:a] + new + text[b:], n


def paste_kit_cell(src, out, kit, x_um, row):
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


# ---- the suite ---------------------------------------------------------------------------------------------

def test_drc_catches_metal1_spacing(results, scratch):
    """The flow's DRC (one kit run for every cell, drc.run_batch): the damaged copy beside a clean cell must
    fail with M1.b, alone and abutted, and the clean cell must stay clean."""
    gds, _, _ = _real(results, BUF, ("layout", "drc"))
    (scratch / "m1" / BUF).mkdir(parents=True)
    bad = damage_m1_spacing(gds, scratch / "m1" / BUF / f"{BUF}.gds")
    (scratch / "m1" / FILL).mkdir()
    clean = shutil.copy(tech.BUILD / FILL / f"{FILL}.gds", scratch / "m1" / FILL / f"{FILL}.gds")
    res, lyrdb = drc.run_batch({BUF: bad, FILL: clean}, scratch / "m1" / "batch")
    batch = {"cells": res, "report": str(lyrdb), "seconds": 0, "cpu": 0, "n": 2}
    alone, abut = flow._drc_steps(BUF, batch)
    assert _mark("m1_spacing", not alone["ok"] and "M1.b" in alone["error"] and "M1.b" in abut["error"]), \
        f"DRC did not report M1.b: {alone}"
    assert all(r["ok"] for r in flow._drc_steps(FILL, batch)), f"the clean {FILL} failed beside the damaged copy"


def test_lvs_catches_removed_only_contact(results, scratch):
    gds, net, _ = _real(results, BUF)
    bad = damage_only_contact(gds, scratch / f"{BUF}_cont.gds")
    r = lvs.run_lvs(BUF, bad, net, scratch / "lvs_cont")
    assert _mark("only_contact", _lvs_caught(r)), f"LVS did not report '{LVS_FAIL}': {r}"


def test_lvs_catches_swapped_inputs_of_asymmetric_cell(results, scratch):
    """S and A0 of the 2:1 selector swapped in the layout only (the schematic unchanged): same pin names,
    but S drives the select pair and A0 a data pair, so the deck must report the mismatch."""
    gds, net, _ = _real(results, MUX)
    bad = swap_labels(gds, scratch / f"{MUX}_swap.gds", MUX, "S", "A0")
    r = lvs.run_lvs(MUX, bad, net, scratch / "lvs_swap")
    assert _mark("inputs_swapped", _lvs_caught(r)), f"LVS did not report '{LVS_FAIL}': {r}"


def test_lvs_catches_cut_inner_node(results, scratch):
    gds, net, _ = _real(results, BUF)
    bad = damage_cut_inner_node(gds, scratch / f"{BUF}_cut.gds")
    r = lvs.run_lvs(BUF, bad, net, scratch / "lvs_cut")
    assert _mark("inner_node", _lvs_caught(r)), f"LVS did not report '{LVS_FAIL}': {r}"


def _netlist_copy(net, out, old, new):
    text = net.read_text()
    bad = text.replace(old, new, 1)
    assert bad != text, f"no '{old}' in {net}"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(bad)
    return out


def test_lvs_catches_ports_swapped_on_the_subckt_line(results, scratch):
    """The netlist's .subckt line with ZP and ZN swapped and every device line unchanged: the deck alone
    matches (it pairs top-level pins by name); the step must fail on the port order."""
    gds, net, _ = _real(results, C2CML)
    bad = _netlist_copy(net, scratch / "ports" / f"{C2CML}.spice", f".subckt {C2CML} A ZP ZN ", f".subckt {C2CML} A ZN ZP ")
    r = lvs.run_lvs(C2CML, gds, bad, scratch / "lvs_ports")
    assert _mark("ports_swapped", r["match"] and r["pins_equal"] and not r["order_ok"] and not r["ok"]), r["why"]


def test_lvs_catches_one_device_one_grid_step_wider(results, scratch):
    """MM1 (one NMOS of the pair) 7.2 -> 7.205 um wide in the netlist: the deck must report the mismatch."""
    gds, net, _ = _real(results, C2CML)
    bad = _netlist_copy(net, scratch / "w_step" / f"{C2CML}.spice", "sg13_lv_nmos w=7.2u l=0.13u",
                        "sg13_lv_nmos w=7.205u l=0.13u")
    r = lvs.run_lvs(C2CML, gds, bad, scratch / "lvs_w_step")
    assert _mark("w_one_step", _lvs_caught(r) and r["order_ok"]), f"LVS did not report '{LVS_FAIL}': {r}"


@pytest.fixture(scope="module")
def lef_text(results, scratch):
    """The LEF of every built cell, as the block flow writes it."""
    _real(results, BUF)
    cells, _ = block.built_cells()
    good = lef.write(cells, scratch / "uxel.lef")
    assert lef.check_lef(good, [BUF]) == [], "the real LEF must pass the LEF check first"
    return good.read_text()


def test_lef_check_catches_pin_moved_off_its_shape(lef_text, scratch):
    bad = scratch / "moved.lef"
    bad.write_text(edit_lef_pin(lef_text, BUF, "AP", lambda a, b, c, d: (a + 0.48, b, c + 0.48, d)))
    probs = lef.check_lef(bad, [BUF])
    caught = any(p.startswith(f"{BUF}: pin AP in LEF") and "differs from the layout" in p for p in probs)
    assert _mark("pin_moved", caught), probs


LEF_PATCH = Path(__file__).parent / "faults" / "lef_bias_on_rail.patch"


def test_the_lef_patch_says_it_is_a_test_bug():
    head = LEF_PATCH.read_text().splitlines()[:3]
    assert any("deliberate test bug" in ln.lower() for ln in head), head


def _copy_block_flow(scratch):
    """tests/faults/lef_bias_on_rail.patch applied to a scratch copy of uxel/, beside the real cells/, block/,
    lib/ and build/; the copy's block flow run in a subprocess: (return code, output)."""
    root = scratch / "lef_patched"
    shutil.rmtree(root, ignore_errors=True)
    err = faultscan.apply_to_copy(LEF_PATCH, tech.ROOT, "uxel", root)
    assert not err, f"the patch does not apply: {err}"
    for d in ("cells", "block", "lib", "build"):
        os.symlink(tech.ROOT / d, root / d)
    r = subprocess.run([sys.executable, "-m", "uxel.block", "--out", str(scratch / "block_bad")], cwd=root,
                       capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(root), PDK="ihp-sg13g2"))
    return r.returncode, r.stdout + r.stderr


def test_lef_check_catches_bias_pin_on_rail(lef_text, scratch):
    """VBN moved onto the VDD rail: the LEF check reports it (an edited copy of the LEF), and the block flow
    refuses the LEF that a copy of the LEF writer with the planted fault writes: it stops at the LEF check,
    naming every cell with a bias pin."""
    bad = scratch / "bias_on_rail.lef"
    bad.write_text(edit_lef_pin(lef_text, BUF, "VBN", lambda a, b, c, d: (a, tech.ROW_H - 0.3, c, tech.ROW_H + 0.3)))
    probs = lef.check_lef(bad, [BUF])
    caught = any(p.startswith(f"{BUF}: bias pin VBN") and "overlaps the rail at y=3.78" in p for p in probs)
    rc, text = _copy_block_flow(scratch)
    biased = [c for c in block.built_cells()[0] if spec.load(c)["pins"].get("bias")]
    lines = text.splitlines()
    named = [c for c in biased if any(ln.startswith(f"block: LEF: {c}: bias pin VBN ")
                                      and ln.endswith("overlaps the rail at y=3.78") for ln in lines)]
    refused = rc == 1 and "block: FAIL" in text and "LEF check failed" in text
    assert BUF in biased
    caught = caught and refused and named == biased and not (scratch / "block_bad" / "openroad.log").exists()
    assert _mark("bias_on_rail", caught), f"LEF check: {probs}; copy's block flow (rc {rc}): {text[-3000:]}"


def test_resimulation_catches_halved_delay(results, scratch):
    """The re-simulated arc's cell_rise table halved in a scratch copy of the typical library: the
    re-simulation must find cell_rise about 50 % under its simulation, off the limit where lib/between.json lists
    it within (the real table agrees with the report, checked in test_liberty.py)."""
    _real(results, BUF, ("layout", "pex"))
    lib = char.LIB_DIR / f"{char.LIBS['tt']}.lib"
    text, n = halve_cell_rise(lib.read_text(), BUF)
    bad = scratch / lib.name
    bad.write_text(text)
    v = char.verify(BUF, lib=bad)
    rows = {r["kind"]: r for r in v["rows"]}
    cr = rows["cell_rise"]
    caught = (not v["ok"] and cr["off"] and not cr["listed"] and 0.4 < cr["lib_ps"] / cr["sim_ps"] < 0.6
              and not any(r["off"] != r["listed"] for k, r in rows.items() if k != "cell_rise")
              and "cell_rise" in v["why"] and "says within" in v["why"])
    assert _mark("delay_halved", caught), v["why"]


def _sim_swap(results, scratch, cell, key):
    """AP/AN swapped in layout labels and schematic labels: a consistent swap the deck accepts (LVS fails it on
    the port order alone: the schematic now lists AN before AP); the ngspice-versus-Verilog check must see that
    the output is inverted."""
    gds, _, s = _real(results, cell)
    d = scratch / f"swap_{cell}"
    d.mkdir()
    bad = swap_labels(gds, d / f"{cell}.gds", cell, "AP", "AN")
    sch = swap_sch_labels(tech.CELLS / cell / f"{cell}.sch", d / f"{cell}.sch", "AP", "AN")
    net = schematic.netlist(cell, sch, d)
    r = lvs.run_lvs(cell, bad, net, d / "lvs")
    assert r["match"] and r["pins_equal"], f"the swapped copy is meant to pass the deck (a consistent swap): {r}"
    assert not r["order_ok"] and not r["ok"], r["why"]
    p = pex.extract(cell, bad, d / "pex")
    res = sim.check(cell, s, p, "tt", d / "sim_tt")
    out = s["pins"]["cmos_out"][0] if s["pins"].get("cmos_out") else s["pins"]["cml_out"][0]
    inverted = all(a != b for a, b in zip(res["outputs"][out], res["verilog"][out]))
    caught = not res["logic_ok"] and "outputs differ from the Verilog model" in res["fails"] and inverted
    assert _mark(key, caught), f"{cell}: ngspice vs Verilog: {res['fails']}"


def test_sim_catches_ap_an_swap_cml2c(results, scratch):
    _sim_swap(results, scratch, CML2C, "ap_an_cml2c")


def test_sim_catches_ap_an_swap_cmlbuf(results, scratch):
    _sim_swap(results, scratch, BUF, "ap_an_buf")


def test_xor_catches_pasted_kit_cell(results, scratch):
    gds, _, _ = _real(results, BUF)
    kits = xor.kit_cells()
    assert xor.scan(gds, kits) == [], "the real cell must hold no kit cell first"
    found = []
    for row in ("bottom", "top"):
        bad = paste_kit_cell(gds, scratch / f"pasted_{row}.gds", "sg13g2_inv_1", 2.4, row)
        found.append(("sg13g2_inv_1", row, 2.4, "R0") in xor.scan(bad, kits))
    assert _mark("kit_pasted", all(found)), f"kit cell found per row (bottom, top): {found}"
