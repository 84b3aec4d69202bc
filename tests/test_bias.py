"""Bias and steering cells (uxel_bias_tail, uxel_bias_replica, uxel_isteer4): every flow step, the family
checks of uxel/bias.py, and a damaged copy for each of those checks (built here from the real cells in a
scratch folder; each must be caught with its specific failure). The offset Monte Carlo runs in its own test."""

import klayout.db as db
import pytest
from pages import page_diff

from uxel import bias, lvs, schematic, tech

CELLS = ["uxel_bias_tail", "uxel_bias_replica", "uxel_isteer4"]


# `results` is the session fixture of tests/conftest.py (every cell checked once, from source).


@pytest.fixture(scope="module")
def scratch(tmp_path_factory):
    return tmp_path_factory.mktemp("bias_damaged")


import gdsedit
from gdsedit import load as _load, save as _save, scratch_cell, um as _um


def short_resistor(gds, name, out, yc, pick=min):
    """Metal1 across the body of the rppd/rhigh whose body is centred on yc (pick min/max: left/rightmost)."""
    ly, c = _load(gds, name)
    bodies = [b for b in db.Region(c.begin_shapes_rec(ly.layer(128, 0))).merged().each()
              if abs(b.bbox().center().y - _um(yc)) < 60]
    assert bodies, f"no resistor body at y {yc}"
    b = pick(bodies, key=lambda p: p.bbox().left).bbox()
    c.shapes(ly.layer(*tech.L["Metal1"])).insert(
        db.Box(b.left - _um(0.30), b.center().y - _um(0.09), b.right + _um(0.30), b.center().y + _um(0.09)))
    return _save(ly, out)


# ---- the real cells -------------------------------------------------------------------------------------
# (every flow step of these cells, their family checks included, is asserted in test_cells.py)
@pytest.mark.parametrize("cell", CELLS)
def test_schematic_is_generated(cell):
    assert (tech.CELLS / cell / f"{cell}.sch").read_text() == bias.schematic_text(cell), \
        f"{cell}.sch differs from uxel.bias.devices(): run python3 -m uxel.bias sch"


def test_vbn_pins_on_the_bias_track(results):
    for cell in ["uxel_bias_tail", "uxel_bias_replica", "uxel_isteer4"]:
        ly, c = _load(tech.BUILD / cell / f"{cell}.gds", cell)
        pins = [s for s in c.shapes(ly.layer(*tech.L["Metal2.text"])).each() if s.text_string == "VBN"]
        assert len(pins) == 1
        boxes = db.Region(c.shapes(ly.layer(*tech.L["Metal2.pin"])))
        b = boxes.bbox()
        assert abs(b.center().x - _um(tech.BIAS_TRACK_X)) == 0, f"{cell}: VBN pin off x = 1.44 um"
        assert b.bottom > _um(tech.RAIL_W / 2) and b.top < _um(tech.ROW_H - tech.RAIL_W / 2), f"{cell}: VBN on a rail"


# ---- damaged copies of the family checks: built and checked side by side (gdsedit.start) -------------------
def _tail_short(scratch):
    """R2A (lower row A, VDD to S2) shorted: the 1:2 ratio loses its degeneration and the tail current."""
    name = "uxel_bias_tail"
    d = scratch / "tail_short"
    d.mkdir()
    bad = short_resistor(tech.BUILD / name / f"{name}.gds", name, d / f"{name}.gds", 1.04)
    return bias.check_bias_tail(scratch_cell(name, d, bad))


def _replica_short(scratch):
    """RL1 (top zone, right) shorted: the replica's load halves, the loop doubles the tail current."""
    name = "uxel_bias_replica"
    d = scratch / "replica_short"
    d.mkdir()
    bad = short_resistor(tech.BUILD / name / f"{name}.gds", name, d / f"{name}.gds", 6.56, pick=max)
    return bias.check_bias_replica(scratch_cell(name, d, bad))


def _replica_cap(scratch):
    """A 2 pF capacitor on the replica node REP added to the extraction (the loop's second pole moved down,
    as a misplaced MOS capacitor would): the start-up transient must see VBN ring."""
    name = "uxel_bias_replica"
    d = scratch / "replica_cap"
    c = scratch_cell(name, d, tech.BUILD / name / f"{name}.gds")
    text = c.pex.read_text()
    rep = bias._replica_nodes(c, text)["REP"]
    assert text.count(".ends") == 1
    c.pex.write_text(text.replace(".ends", f"CDAMAGE {rep} VSS 2p\n.ends"))
    return bias.check_bias_replica(c)


def _swapped_selects(scratch):
    """S0 and S1 swapped in layout and schematic: (the LVS result, the family check's result)."""
    name = "uxel_isteer4"
    d = scratch / "swap"
    d.mkdir()
    ly, c = _load(tech.BUILD / name / f"{name}.gds", name)
    for s in c.shapes(ly.layer(*tech.L["Metal1.text"])).each():
        if s.text_string in ("S0", "S1"):
            s.text_string = "S1" if s.text_string == "S0" else "S0"
    bad = _save(ly, d / f"{name}.gds")
    sch = (tech.CELLS / name / f"{name}.sch").read_text()
    sch = sch.replace("lab=S0}", "lab=@@}").replace("lab=S1}", "lab=S0}").replace("lab=@@}", "lab=S1}")
    (d / f"{name}.sch").write_text(sch)
    net = schematic.netlist(name, d / f"{name}.sch", d)
    lv = lvs.run_lvs(name, bad, net, d / "lvs")
    return lv, bias.check_isteer4(scratch_cell(name, d, bad))


@pytest.fixture(scope="module")
def damaged(results, scratch):
    return gdsedit.start({"tail_short": lambda: _tail_short(scratch), "replica_short": lambda: _replica_short(scratch),
                          "replica_cap": lambda: _replica_cap(scratch), "swap": lambda: _swapped_selects(scratch)})


def test_bias_tail_catches_shorted_degeneration(results, damaged):
    name = "uxel_bias_tail"
    assert results[name]["x_check_bias_tail"]["ok"]
    r = damaged["tail_short"].result()
    assert not r["ok"]
    assert "degeneration drop" in r["why"], r["why"]


def test_bias_replica_catches_shorted_replica_load(results, damaged):
    name = "uxel_bias_replica"
    assert results[name]["x_check_bias_replica"]["ok"]
    r = damaged["replica_short"].result()
    assert not r["ok"]
    assert "off 0.3 x VDD" in r["why"], r["why"]
    assert max(r["swing_error_pct"]) > 50


def test_bias_replica_catches_lost_phase_margin(results, damaged):
    r = damaged["replica_cap"].result()
    assert not r["ok"]
    assert "VBN overshoot" in r["why"], r["why"]


def test_isteer4_catches_swapped_selects(results, damaged):
    """S0 and S1 swapped in layout and schematic: the deck still matches (LVS fails it on the port order alone:
    the schematic now lists S1 before S0), and the ngspice-versus-Verilog check must see I1 and I2 exchanged."""
    name = "uxel_isteer4"
    assert results[name]["x_check_isteer4"]["ok"]
    lv, r = damaged["swap"].result()
    assert lv["match"] and lv["pins_equal"], "the swapped copy is meant to pass the deck (a consistent swap)"
    assert not lv["order_ok"] and not lv["ok"], lv["why"]
    assert not r["ok"]
    for corner in tech.CORNERS:
        lg = r["logic"][corner]
        assert not lg["match"]
        assert lg["ngspice"]["I1"] == lg["verilog"]["I2"] and lg["ngspice"]["I2"] == lg["verilog"]["I1"]
        assert lg["ngspice"]["I0"] == lg["verilog"]["I0"] and lg["ngspice"]["I3"] == lg["verilog"]["I3"]


# ---- the offset report's Monte Carlo (report only; its machinery is checked here) --------------------------
def _one_load_longer(text, l_new):
    """The extracted netlist with the rppd from VDD to ZP drawn l_new um long (the damaged copy): exactly one such
    line, holding one l= term."""
    out, hits = [], 0
    for ln in text.splitlines():
        w = ln.split()
        if w[1:3] == ["VDD", "ZP"] and "rppd" in ln:
            assert sum(t.startswith("l=") for t in w) == 1, ln
            ln = " ".join(f"l={l_new}u" if t.startswith("l=") else t for t in w)
            hits += 1
        out.append(ln)
    assert hits == 1, f"{hits} load rppd lines from VDD to ZP in the extraction"
    return "\n".join(out) + "\n"


def test_offset_monte_carlo(tmp_path):
    """>= 200 seeded samples, reproducible; a damaged copy (one load rppd 2 % long) must show up as the
    predicted systematic offset, sample by sample."""
    o = bias.offset_report(tmp_path)
    assert o["n"] >= 200
    msg = page_diff("docs/offset.md", (tech.ROOT / "docs" / "offset.md").read_text(), bias.offset_markdown(o),
                    "this run's offset report")
    assert msg is None, msg
    a, m = o["analytic_mV"], o["mc_mV"]
    for k in ("all", "mos", "res"):
        assert a[k] > 0 and m[k]["sigma"] > 0
    px = tmp_path / "pex" / f"{bias.OFFSET_CELL}.pex.spice"
    base = bias.offset_mc(bias.OFFSET_CELL, tmp_path / "again", px, True, True)
    assert abs(bias._stats(base)[1] - m["all"]["sigma"]) < 1e-9, "the same seed must give the same samples"
    l0 = bias.CMLBUF_LOAD_L
    l1 = round(l0 * 1.021, 2)
    bad_px = tmp_path / "damaged" / px.name
    bad_px.parent.mkdir()
    bad_px.write_text(_one_load_longer(px.read_text(), l1))
    bad = bias.offset_mc(bias.OFFSET_CELL, tmp_path / "damaged", bad_px, True, True)
    shift = [b - g for b, g in zip(bad, base)]
    pred = o["op"]["id_over_gm_mV"] * (bias.rppd_r(0.5, l1) / bias.rppd_r(0.5, l0) - 1)
    mean, sd = bias._stats(shift)
    assert mean > 0 and abs(mean / pred - 1) < 0.25, f"shift {mean:.2f} mV, predicted {pred:.2f} mV"
    assert sd < 0.3 * pred, "the same seed must draw the same mismatch in the damaged copy"
