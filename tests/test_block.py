"""The demonstration block uxel_demo (uxel/block.py): OpenROAD places and routes every built Uxel cell in
ordinary rows; the merged GDS passes the kit DRC and LVS; timing is reported at tt and ss; a bias pin moved
onto a rail is rejected by the LEF check and, when the block is placed and routed on that LEF all the same
(the flow's place-and-route step called by itself, as no run of the flow can), by the block's LVS; the
committed docs/block.md is this run's page, line by line."""
import re

import pytest
from pages import page_diff

from uxel import block, lef, tech
from uxel.tech import FlowError


@pytest.fixture(scope="module")
def res(block_run):
    """The block in build/block (conftest's block_run), where the unmet list reads its figures."""
    return block_run


def test_every_built_cell_is_in_the_block(res):
    built, _ = block.built_cells()
    inst = res["netlist"]["instances"]
    missing = [c for c in built if inst.get(c, 0) < 1]
    assert not missing, f"built cells not in the block: {missing}"
    assert block.FLOP in inst and block.XOR in inst


def test_rows_of_both_sites_and_both_orientations(res):
    assert res["rows"]["CoreSite"] > 0 and res["rows"]["UxelDoubleSite"] > 0, res["rows"]
    assert res["placement"] == {k: "ok" for k in block.PLACEMENT_CHECKS}, res["placement"]


def test_route_clean(res):
    assert res["drt_violations"] == 0, f"detailed-route violations: {res['out']}/drt.rpt"
    assert res["inst_pins_no_ap"] == 0, f"pins without access points: {res['out']}/openroad.log"


def test_fill_cells_only(res):
    assert res["fills"], "no fill inserted"
    assert all(m in block.KIT_FILLS or m.startswith("uxel_fill_") for m in res["fills"]), res["fills"]


def test_bias_nets_driven_and_on_metal2_up(res):
    d = res["netlist"]
    bias_cells = ("uxel_bias_replica", "uxel_bias_tail")
    assert all(c in d["uxel_instances"] for c in bias_cells), f"bias cells not in the block: {res['cells']}"
    assert d["bias_nets"] == ["vbn_bias_replica", "vbn_bias_tail"], d["bias_nets"]
    n_vbn = sum(len(v) for v in d["bias"].values())
    assert n_vbn > 0
    assert res["bias_on_metal2_up"], res["bias_layers"]


def test_merged_gds_drc_clean(res):
    assert res["drc_errors"] == 0, f"kit DRC on the merged GDS: {res['drc']} ({res['out']}/drc)"


def test_lvs_match(res):
    assert res["lvs_ok"], f"block LVS: {res['lvs']['log']}"


def test_timing_tt_and_ss(res):
    for corner in ("tt", "ss"):
        s = res[f"sta_{corner}"]
        assert block.lib_path(corner).exists(), f"no {block.lib_path(corner)}"
        assert s["uxel_lib"] == str(block.lib_path(corner)), f"{corner}: timed with {s['uxel_lib']}"
        assert not s["no_liberty"], f"{corner}: cells timed as black boxes (no Liberty): {s['no_liberty']}"
        assert isinstance(s["setup_ns"], float) and isinstance(s["hold_ns"], float), s
        assert s["cml_path"], f"{corner}: no path through the CML nets ({s['report']})"


def test_verdict_holds(res):
    """Every check ran (DRC, LVS, STA at every corner) and passed."""
    assert res["ok"] and res["why"] == [], res["why"]


def test_page_is_this_run(res, tmp_path):
    """docs/block.md (written by `make block`) is the page of the suite's own run, line by line: two runs, on any
    machine, give the same numbers."""
    fresh = tmp_path / "block.md"
    block.write_report(res, fresh)
    diff = page_diff("docs/block.md", block.REPORT.read_text(), fresh.read_text(), f"{res['out']}/result.json")
    assert diff is None, diff


# ---- damaged copy: the bias pin of uxel_cmlbuf_1 moved onto the VDD rail ----------------------------------

def _bias_on_rail(text, cell="uxel_cmlbuf_1", pin="VBN"):
    m = re.search(rf"MACRO {cell}\n.*?END {cell}\n", text, re.S)
    blk = m.group(0)
    p = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", blk, re.S).group(0)
    r = re.search(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", p)
    x1, _, x2, _ = map(float, r.groups())
    new = p.replace(r.group(0), f"RECT {lef.f3(x1)} {lef.f3(tech.ROW_H - 0.3)} {lef.f3(x2)} {lef.f3(tech.ROW_H + 0.3)} ;", 1)
    return text.replace(blk, blk.replace(p, new, 1), 1)


SMALL = ("uxel_c2cml_1", "uxel_cmlbuf_1", "uxel_bias_tail", "uxel_fill_1")


@pytest.fixture(scope="module")
def damaged_lef(res, tmp_path_factory):
    bad = tmp_path_factory.mktemp("block_bad") / "bias_on_rail.lef"
    bad.write_text(_bias_on_rail((block.Path(res["out"]) / "uxel.lef").read_text()))
    return bad


def test_damaged_bias_on_rail_rejected_by_block_lvs(damaged_lef, tmp_path):
    """The flow's place-and-route step called by itself on the damaged LEF (a small block of the damaged cell,
    its driver and its bias; run_flow stops at the LEF check, tests/test_damage_suite.py): the router connects
    VBN at the false place, and the block LVS must not match."""
    from uxel import lvs
    built, _ = block.built_cells()
    missing = [c for c in SMALL if c not in built]
    assert not missing, f"the small block needs {', '.join(missing)} built (build/<cell>/ with a clean status)"
    assert lef.check_lef(damaged_lef, list(SMALL)), "the damaged LEF passed the LEF check"
    out = tmp_path / "b"
    out.mkdir()
    try:
        _, gds, cdl = block.place_route(out, sorted(SMALL), damaged_lef, lambda *a: None, {})
        r = lvs.run_lvs(block.NAME, gds, cdl, out / "lvs")
    except FlowError as e:
        pytest.fail(f"the small block with the damaged LEF did not reach its LVS: {e}")
    assert not r["ok"] and r["match"] is False, \
        f"block LVS did not report a mismatch with VBN of uxel_cmlbuf_1 on the rail: {r}"
