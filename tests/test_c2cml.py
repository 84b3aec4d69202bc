"""CMOS-to-CML converters: every check of the five cells from source, and damaged copies built
here from the real cells in a scratch folder, each caught with its specific failure:
  * ZP/ZN swapped in layout and schematic (a consistent swap LVS accepts): the ngspice-versus-Verilog
    check fails on every sampled bit (the output polarity is checked, ZP follows A);
  * the enable converter's dummy branch cut off from VDD (its only Via1s to the rail removed): the enable
    check reports the tail leaving saturation when disabled;
  * the enable switch bypassed (a Metal2 jumper from the tail node to the pair's common source): the
    enable check reports current in the loads and outputs not both high when disabled."""
from types import SimpleNamespace

import klayout.db as db
import pytest

from uxel import c2cml, flow, lvs, pex, schematic, sim, spec, tech

CELLS = ["uxel_c2cml_1", "uxel_c2cml_2", "uxel_c2cml_4", "uxel_c2cml_en_2", "uxel_c2cml_mux2_2"]
LOADS = ["uxel_cmlbuf_1", "uxel_cmlbuf_2", "uxel_cmlbuf_4"]
EN = "uxel_c2cml_en_2"


# `results` is the session fixture of tests/conftest.py (every cell checked once, from source);
# the per-step assertions for these cells live in tests/test_cells.py.
@pytest.mark.parametrize("cell", CELLS)
def test_swing_polarity_both_corners(results, cell):
    s = spec.load(cell)
    for corner in tech.CORNERS:
        d = results[cell][f"sim_{corner}"]["detail"]
        assert d["logic_ok"], f"{cell} {corner}: {d['outputs']} != model {d['verilog']}"
        assert d["min_swing_mv"] >= s["swing"]["min_diff_mv"]
        assert d["max_delay_ps"] <= s["delay"]["max_ps"]


def test_enable_datasheet_section(results):
    d = results[EN][flow.extra_step_name(spec.extra_checks(spec.load(EN))[0])]["detail"]
    assert d["ok"], d["fails"]
    assert {r[0] for r in d["datasheet"]["rows"]} == set(tech.CORNERS)
    assert all(v is not None for r in d["datasheet"]["rows"] for v in r[2:6])


# ---- damaged copies -----------------------------------------------------------------------------------

import gdsedit
from gdsedit import load as _load, save as _save, um as _um


def swap_labels(gds, out, cell, a, b):
    ly, c = _load(gds, cell)
    n = 0
    for lay in ("Metal1.text", "Metal2.text"):
        for s in c.shapes(ly.layer(*tech.L[lay])).each():
            if s.text_string in (a, b):
                s.text_string = b if s.text_string == a else a
                n += 1
    assert n == 2, f"expected one label each of {a} and {b}"
    return _save(ly, out)


def swap_sch(sch, out, a, b):
    text = sch.read_text().replace(f"lab={a}}}", "lab=@@}").replace(f"lab={b}}}", f"lab={a}}}")
    out.write_text(text.replace("lab=@@}", f"lab={b}}}"))
    return out


def _zp_zn_swap(d):
    """ZP/ZN swapped in layout and schematic: (the LVS result, the tt check's result)."""
    cell = "uxel_c2cml_1"
    d.mkdir()
    bad = swap_labels(tech.BUILD / cell / f"{cell}.gds", d / f"{cell}.gds", cell, "ZP", "ZN")
    sch = swap_sch(tech.CELLS / cell / f"{cell}.sch", d / f"{cell}.sch", "ZP", "ZN")
    net = schematic.netlist(cell, sch, d)
    lv = lvs.run_lvs(cell, bad, net, d / "lvs")
    p = pex.extract(cell, bad, d / "pex")
    s = spec.load(cell)
    load = tech.BUILD / s["bench"]["load"] / "pex" / f"{s['bench']['load']}.pex.spice"
    return lv, sim.check(cell, s, p, "tt", d / "sim_tt", load)


def _enable_copy(d, damage):
    d.mkdir()
    ly, c = _load(tech.BUILD / EN / f"{EN}.gds", EN)
    damage(ly, c)
    gds = _save(ly, d / f"{EN}.gds")
    p = pex.extract(EN, gds, d / "pex")
    cell = SimpleNamespace(name=EN, dir=d, gds=gds, pex=p, spec=spec.load(EN))
    return c2cml.check_enable(cell)


@pytest.fixture(scope="module")
def damaged(results, tmp_path_factory):
    """The three damaged copies built and checked side by side (gdsedit.start)."""
    d = tmp_path_factory.mktemp("c2cml_damaged")
    return gdsedit.start({"swap": lambda: _zp_zn_swap(d / "swap"),
                          "nodummy": lambda: _enable_copy(d / "nodummy", cut_dummy_from_vdd),
                          "bypass": lambda: _enable_copy(d / "bypass", bypass_enable_switch)})


def test_sim_catches_zp_zn_swap(results, damaged):
    """ZP/ZN swapped in layout and schematic: the deck matches and the pin names agree (a consistent swap); LVS
    fails it on the port order alone (the schematic now lists ZN before ZP), and the polarity check must fail."""
    cell = "uxel_c2cml_1"
    assert results[cell]["lvs"]["ok"], "the real cell must be clean first"
    r, res = damaged["swap"].result()
    assert r["match"] and r["pins_equal"], "the swapped copy is meant to pass the deck (a consistent swap)"
    assert not r["order_ok"] and not r["ok"], r["why"]
    assert not res["logic_ok"], "the polarity check passed a converter whose outputs are swapped"
    assert "outputs differ from the Verilog model" in res["fails"]
    assert all(x != y for x, y in zip(res["outputs"]["Z"], res["verilog"]["Z"])), "ZP must follow NOT A"


def cut_dummy_from_vdd(ly, c):
    """Remove the Via1s that land the dummy's drain risers on the VDD rail: the dummy branch floats."""
    li = ly.layer(*tech.L["Via1"])
    victims = [s for s in c.shapes(li).each() if s.bbox().center().y == _um(tech.ROW_H)]
    assert victims, "expected the dummy's vias on the VDD rail"
    for s in victims:
        c.shapes(li).erase(s)


def bypass_enable_switch(ly, c):
    """A Metal2 jumper from the tail node bar (level L0) to the enable switch's drain bar (level L1)."""
    li = ly.layer(*tech.L["Metal2"])
    y0, y1 = _um(c2cml.L0), _um(c2cml.L1)
    boxes = [s.bbox() for s in c.shapes(li).each()]
    # the enable switch's drain bar: the leftmost long Metal2 bar on level L1
    bars = sorted((b for b in boxes if b.height() == 200 and b.center().y == y1 and b.width() > 1000),
                  key=lambda b: b.left)
    assert bars, "no Metal2 bar on level L1"
    x = bars[0].center().x
    assert any(b.height() == 200 and b.center().y == y0 and b.left < x < b.right for b in boxes), \
        "the tail bar must lie below"
    c.shapes(li).insert(db.Box(x - 100, y0, x + 100, y1))


def test_enable_check_catches_starved_tail(results, damaged):
    assert results[EN]["lvs"]["ok"], "the real cell must be clean first"
    r = damaged["nodummy"].result()
    assert not r["ok"], "the enable check passed a converter whose dummy branch is open"
    assert any("(tail) is linear, designed saturation" in f and "EN=0" in f for f in r["fails"]), r["fails"]


def test_enable_check_catches_bypassed_switch(results, damaged):
    assert results[EN]["lvs"]["ok"], "the real cell must be clean first"
    r = damaged["bypass"].result()
    assert not r["ok"], "the enable check passed a converter whose enable switch is bypassed"
    assert any("still flows to the loads" in f for f in r["fails"]), r["fails"]
    assert any("disabled outputs not both high" in f for f in r["fails"]), r["fails"]
