"""Every cell from source: netlist, layout, DRC alone and abutted, guard-ring closure, LVS, extraction, tt/ss
simulation."""
import pytest

from uxel import flow, spec, tech, unmet

CELLS = tech.cell_names()


def _steps(cell):
    s = spec.load(cell)
    base = ["spec", "netlist", "layout", "drc", "abut", "lvs"]
    if s["kind"] == "fill":
        return base
    sims = [f"sim_{c}" for c in tech.CORNERS] if s["kind"] == "cml" else []
    return base + ["ring", "pex"] + sims + [flow.extra_step_name(e) for e in spec.extra_checks(s)]


@pytest.mark.parametrize("cell,step", [(c, s) for c in CELLS for s in _steps(c)])
def test_cell_step(results, cell, step):
    """Every step ran and passed, or failed only on figures it measured outside their promise (flow.unmet_only):
    those stand as a row of the unmet list, which this run prints, and do not fail here."""
    st = results[cell]
    assert step in st, f"{cell}: step {step} did not run ({[k for k, v in st.items() if not v['ok']]} failed)"
    if flow.unmet_only(st[step]):
        rows = {r.id: r for r in unmet.unmet()}
        rid = st[step].get("unmet_row", f"{cell}.{step[2:]}")
        assert rid in rows and st[step]["error"] in rows[rid].line(), \
            f"{cell}: {step} missed a promise that the unmet list does not hold: {st[step]['error']}"
        return
    assert st[step]["ok"], st[step].get("error")


def test_make_cell_interface(results):
    for c in CELLS:
        assert (tech.BUILD / c / f"{c}.gds").exists()
        text = (tech.BUILD / c / f"{c}.spice").read_text()
        assert f".subckt {c} " in text


@pytest.mark.parametrize("cell", [c for c in CELLS if spec.load(c)["kind"] == "cml"])
def test_swing_and_logic_both_corners(results, cell):
    s = spec.load(cell)
    for corner in tech.CORNERS:
        d = results[cell][f"sim_{corner}"]["detail"]
        assert d["logic_ok"], f"{cell} {corner}: {d['outputs']} != model {d['verilog']}"
        if s["pins"]["cml_out"]:
            assert d["min_swing_mv"] >= s["swing"]["min_diff_mv"]
