"""The 4:1 CML selector cells (uxel_cmlpair_1, uxel_cmlload_1): every flow step, the selector check of
uxel/cmlsel.py (uxel_isteer4 + 4 x uxel_cmlpair_1 + uxel_cmlload_1, all extracted, tt and ss), and a damaged
copy for each thing it checks, built here from the real cells in a scratch folder; each must be caught with
its own failure message (a crash is not a catch)."""
import klayout.db as db
import pytest

import gdsedit
from gdsedit import load as _load, save as _save, scratch_cell, um as _um
from uxel import cmlsel, flow, lvs, schematic, spec, tech

CELLS = [cmlsel.PAIR_CELL, cmlsel.LOAD_CELL]


@pytest.fixture(scope="module")
def scratch(tmp_path_factory):
    return tmp_path_factory.mktemp("cmlsel_damaged")


def _real(results, name):
    assert results[name]["pex"]["ok"], results[name]["pex"].get("error")
    st = results[cmlsel.PAIR_CELL]          # the selector check runs once, as the pair's family check
    assert st["x_check_selector"]["ok"], st["x_check_selector"].get("error")
    return tech.BUILD / name / f"{name}.gds"


# (every flow step of these cells, their family checks included, is asserted in test_cells.py)
def test_selector_numbers(results):
    """Both corners: output equal to the models in every vector, every selection carries the swing."""
    d = results[cmlsel.PAIR_CELL]["x_check_selector"]["detail"]
    lim = spec.load(cmlsel.PAIR_CELL)["selector"]
    for corner in tech.CORNERS:
        r = d["corners"][corner]
        assert r["logic_ok"] and set(r["word"]) == {"0", "1"}
        assert min(r["swing_by_select_mv"].values()) >= lim["min_diff_mv"]
        assert len(r["select_delays_ps"]) == len(cmlsel.SEL_PATH) - 1


def _swapped_pair_inputs(gds, scratch):
    """AP/AN swapped in the pair's layout labels and schematic: (the LVS result, the selector check's result)."""
    name = cmlsel.PAIR_CELL
    d = scratch / "pair_swap"
    d.mkdir()
    ly, c = _load(gds, name)
    n = 0
    for s in c.shapes(ly.layer(*tech.L["Metal1.text"])).each():
        if s.text_string in ("AP", "AN"):
            s.text_string = "AN" if s.text_string == "AP" else "AP"
            n += 1
    assert n == 2
    bad = _save(ly, d / f"{name}.gds")
    sch = (tech.CELLS / name / f"{name}.sch").read_text()
    sch = sch.replace("lab=AP}", "lab=@@}").replace("lab=AN}", "lab=AP}").replace("lab=@@}", "lab=AN}")
    (d / f"{name}.sch").write_text(sch)
    lv = lvs.run_lvs(name, bad, schematic.netlist(name, d / f"{name}.sch", d), d / "lvs")
    return lv, cmlsel.check_selector(scratch_cell(name, d, bad))


def _shorted_load(gds, scratch):
    """The ZP load resistor (upper one) shorted by Metal1 from head to head."""
    name = cmlsel.LOAD_CELL
    d = scratch / "load_short"
    d.mkdir()
    ly, c = _load(gds, name)
    bodies = sorted((b.bbox() for b in db.Region(c.begin_shapes_rec(ly.layer(128, 0))).merged().each()),
                    key=lambda b: b.center().y)
    assert len(bodies) == 2, "expected two rppd bodies"
    b = bodies[-1]
    c.shapes(ly.layer(*tech.L["Metal1"])).insert(
        db.Box(b.left - _um(0.30), b.center().y - _um(0.09), b.right + _um(0.30), b.center().y + _um(0.09)))
    bad = _save(ly, d / f"{name}.gds")
    return cmlsel.check_selector(scratch_cell(name, d, bad))


@pytest.fixture(scope="module")
def damaged(results, scratch):
    """Both damaged copies built and checked side by side (gdsedit.start)."""
    pair, load = (_real(results, n) for n in (cmlsel.PAIR_CELL, cmlsel.LOAD_CELL))
    return gdsedit.start({"pair_swap": lambda: _swapped_pair_inputs(pair, scratch),
                          "load_short": lambda: _shorted_load(load, scratch)})


def test_selector_catches_swapped_pair_inputs(results, damaged):
    """AP/AN swapped in the pair's layout labels and schematic: the deck still matches (a consistent swap; LVS
    fails it on the port order alone, AN now listed before AP), and the selector's output comes out inverted
    against the models for every selection."""
    lv, r = damaged["pair_swap"].result()
    assert lv["match"] and lv["pins_equal"], "the swapped copy is meant to pass the deck (a consistent swap)"
    assert not lv["order_ok"] and not lv["ok"], lv["why"]
    assert not r["ok"]
    assert "differs from the Verilog model" in r["why"], r["why"]
    for corner in tech.CORNERS:
        rc = r["corners"][corner]
        inv = "".join("1" if b == "0" else "0" for b in rc["verilog"])
        assert rc["word"] == inv, f"{corner}: the output should be the model's, inverted"


def test_selector_catches_shorted_load(results, damaged):
    """The ZP load resistor (upper one) shorted by Metal1 from head to head: ZP sits at VDD, the swing
    halves and the selector check must report it."""
    r = damaged["load_short"].result()
    assert not r["ok"]
    assert "selector swing" in r["why"], r["why"]
    for corner in tech.CORNERS:
        assert r["corners"][corner]["min_swing_mv"] < 200


def test_selector_check_runs_once_after_its_cells():
    """The selector check is the pair's alone, and the flow starts the pair after the cells it reads."""
    every = tech.CELLS.iterdir()
    owners = [p.name for p in every if "uxel.cmlsel:check_selector" in spec.extra_checks(spec.load(p.name))]
    assert owners == [cmlsel.PAIR_CELL]
    others = set(cmlsel.SELECTOR_CELLS) - {cmlsel.PAIR_CELL}
    assert flow.order(list(cmlsel.SELECTOR_CELLS))[cmlsel.PAIR_CELL] == others
