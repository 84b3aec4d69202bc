"""Damaged copies of a real cell, built here in a scratch folder: each check must catch its damage and
report the specific failure (a crash is not a catch)."""
import shutil
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import gdsedit
import pytest
from gdsedit import save as _save, um as _um

from uxel import drc, lvs, pex, schematic, sim, spec, tech

CELL = "uxel_cmlbuf_1"
ROWS = []


def _load(gds):
    return gdsedit.load(gds, CELL)


def _li(ly, name):
    return ly.layer(*tech.L[name])




@pytest.fixture(scope="module")
def real(results, tmp_path_factory):
    assert results[CELL]["layout"]["ok"] and results[CELL]["lvs"]["ok"], "the real cell must be clean first"
    d = tmp_path_factory.mktemp("damaged")
    return d, tech.BUILD / CELL / f"{CELL}.gds", tech.BUILD / CELL / f"{CELL}.spice", spec.load(CELL)


def damage_m1_spacing(gds, out):
    """A Metal1 box 0.10 um below the VDD rail (M1.b: 0.18 um)."""
    ly, c = _load(gds)
    y = tech.ROW_H - tech.RAIL_W / 2 - 0.10
    c.shapes(_li(ly, "Metal1")).insert(db.Box(_um(3.0), _um(y - 0.3), _um(3.5), _um(y)))
    return _save(ly, out)


def damage_only_contact(gds, out):
    """Remove the only contact of the upper load resistor's VDD head: that node opens."""
    ly, c = _load(gds)
    cont = _li(ly, "Cont")
    victims = [s for s in c.shapes(cont).each()
               if s.bbox().center().x < _um(1.2) and _um(5.0) < s.bbox().center().y < _um(7.0)]
    assert len(victims) == 1, "expected exactly one contact on that head"
    c.shapes(cont).erase(victims[0])
    return _save(ly, out)


def damage_cut_inner_node(gds, out):
    """Cut the tail node T (the Metal2 bar joining the tail's drains to the pair's sources)."""
    ly, c = _load(gds)
    m2 = _li(ly, "Metal2")
    r = db.Region(c.shapes(m2))
    # the gap between the tail device and the pair, on the T bar's height
    cut = db.Region(db.Box(_um(3.5), _um(0.55), _um(3.9), _um(0.95)))
    assert not (r & cut).is_empty(), "the T bar must cross the cut"
    c.shapes(m2).clear()
    c.shapes(m2).insert(r - cut)
    return _save(ly, out)


def swap_ap_an_layout(gds, out):
    ly, c = _load(gds)
    for lay in ("Metal1.text", "Metal2.text"):
        li = _li(ly, lay)
        for s in c.shapes(li).each():
            if s.text_string in ("AP", "AN"):
                s.text_string = "AN" if s.text_string == "AP" else "AP"
    return _save(ly, out)


def swap_ap_an_schematic(sch, out):
    text = sch.read_text().replace("lab=AP}", "lab=@@}").replace("lab=AN}", "lab=AP}").replace("lab=@@}", "lab=AN}")
    out.write_text(text)
    return out


def test_drc_catches_metal1_spacing(real):
    d, gds, net, s = real
    bad = damage_m1_spacing(gds, d / f"{CELL}_m1.gds")
    v = drc.run_drc(CELL, bad, CELL, d / "drc_m1")
    ROWS.append(("Metal1 spacing cut below M1.b", "DRC", "M1.b" in v))
    assert "M1.b" in v, f"DRC did not report M1.b: {v}"


def test_lvs_catches_removed_only_contact(real):
    d, gds, net, s = real
    bad = damage_only_contact(gds, d / f"{CELL}_cont.gds")
    r = lvs.run_lvs(CELL, bad, net, d / "lvs_cont")
    ROWS.append(("only contact of a node removed", "LVS", not r["match"]))
    assert not r["match"], "LVS matched a layout whose load resistor lost its only VDD contact"


def test_lvs_catches_cut_inner_node(real):
    d, gds, net, s = real
    bad = damage_cut_inner_node(gds, d / f"{CELL}_cut.gds")
    r = lvs.run_lvs(CELL, bad, net, d / "lvs_cut")
    ROWS.append(("inner node T cut", "LVS", not r["match"]))
    assert not r["match"], "LVS matched a layout with the tail node cut"


def test_sim_catches_ap_an_swap(real):
    """AP/AN swapped in layout and schematic: LVS may pass, the extracted-vs-Verilog check must fail."""
    d, gds, net, s = real
    (d / "swap").mkdir()
    bad = swap_ap_an_layout(gds, d / "swap" / f"{CELL}.gds")
    sch = swap_ap_an_schematic(tech.CELLS / CELL / f"{CELL}.sch", d / "swap" / f"{CELL}.sch")
    bad_net = schematic.netlist(CELL, sch, d / "swap")
    r = lvs.run_lvs(CELL, bad, bad_net, d / "swap" / "lvs")
    assert r["match"] and r["pins_equal"], "the swapped copy is meant to pass LVS (a consistent swap)"
    p = pex.extract(CELL, bad, d / "swap" / "pex")
    res = sim.check(CELL, s, p, "tt", d / "swap" / "sim_tt")
    ROWS.append(("AP/AN swapped in layout and schematic", "ngspice vs Verilog", not res["logic_ok"]))
    assert not res["logic_ok"], "the ngspice-versus-Verilog check passed a cell whose inputs are swapped"
    # the swap inverts the output: every sampled bit differs from the model
    assert all(a != b for a, b in zip(res["outputs"]["Z"], res["verilog"]["Z"]))
