"""Nothing passes silently: each check that once counted a missing or unread result as a pass, given that
damaged case (a test-side monkeypatch or an edited copy, never a flag of the product), must fail with its own
message; beside it, the case just inside passes. Fast: no simulation runs (the family checks read synthetic
waves), the pin access log is a committed copy (tests/cases/silent/pinaccess/openroad.log, uxel_cmlbuf_1)."""
import copy
import json
import re
import shutil
import types
from pathlib import Path

import numpy as np
import pytest

from uxel import char, cml2c, datasheet, flow, pinaccess, spec, tech
from uxel.tech import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "silent"
CONV = "uxel_cml2c_1"
CMP = "uxel_cml2c_cmp_1"


# ---- flow: a datasheet that does not render fails its cell ---------------------------------------------------

def _stub_checks(monkeypatch):
    """flow.check_all replaced by the statuses the built cells left in build/ (no tool runs)."""
    def check_all(names, steps=flow.CHECKS, quiet=False):
        return {n: json.loads((tech.BUILD / n / "status.json").read_text()) for n in names}
    monkeypatch.setattr(flow, "check_all", check_all)


def test_flow_fails_a_cell_whose_datasheet_does_not_render(monkeypatch, capsys):
    _stub_checks(monkeypatch)

    def broken(cell, out_dir=None):
        raise RuntimeError("planted: no datasheet")
    monkeypatch.setattr(datasheet, "render", broken)
    rc = flow.main(["check", "uxel_fill_1"])
    out = capsys.readouterr().out
    assert rc == 1, out
    assert "FAIL uxel_fill_1: datasheet: RuntimeError: planted: no datasheet" in out
    assert "0 of 1 cells clean" in out and "failing: uxel_fill_1" in out, out


def test_flow_passes_a_cell_whose_datasheet_renders(monkeypatch, capsys, tmp_path):
    _stub_checks(monkeypatch)
    monkeypatch.setattr(datasheet, "DOCS", tmp_path)
    rc = flow.main(["check", "uxel_fill_1"])
    out = capsys.readouterr().out
    assert rc == 0, out
    assert "1 of 1 cells clean" in out and (tmp_path / "uxel_fill_1.md").exists()


def test_step_without_a_verdict_fails():
    """A step whose result carries no verdict (a dict without ok, ok None, nothing at all) fails."""
    c = flow.Cell("uxel_fill_1")
    for name, result in (("no_ok", {"why": "measured"}), ("ok_none", {"ok": None}), ("nothing", None),
                         ("empty", "")):
        assert not c.step(name, lambda r=result: r), name
        assert "returned" in c.status[name]["error"] and f"step {name}" in c.status[name]["error"]


def test_step_with_a_verdict():
    c = flow.Cell("uxel_fill_1")
    assert c.step("pass", lambda: {"ok": True, "why": "fine"})
    assert c.step("file", lambda: str(tech.BUILD / "uxel_fill_1" / "uxel_fill_1.gds"))
    assert not c.step("fail", lambda: {"ok": False, "why": "measured too slow"})
    assert c.status["fail"]["error"] == "uxel_fill_1: measured too slow"


# ---- datasheet: a check not run has its row --------------------------------------------------------------------

def _built_copy(tmp_path, cell, edit=None):
    """build/<cell>/ (status.json, layout) copied into tmp_path/build, status.json edited by edit(st)."""
    d = tmp_path / "build" / cell
    d.mkdir(parents=True)
    shutil.copy(tech.BUILD / cell / f"{cell}.gds", d)
    st = json.loads((tech.BUILD / cell / "status.json").read_text())
    if edit:
        edit(st)
    (d / "status.json").write_text(json.dumps(st))
    return tmp_path / "build"


def test_datasheet_names_checks_not_run(monkeypatch, tmp_path):
    """Damaged copy: the tt simulation missing from status.json and the extraction failed; the datasheet has a
    'not run' row for the simulation (table and sign-off) and a FAIL row for the extraction."""
    cell = "uxel_cmlbuf_1"

    def edit(st):
        del st["sim_tt"]
        st["pex"] = {"ok": False, "error": f"{cell}: planted extraction failure"}
    monkeypatch.setattr(tech, "BUILD", _built_copy(tmp_path, cell, edit))
    text = datasheet.render(cell, tmp_path / "docs").read_text()
    assert "| tt | not run |" in text
    assert "| extracted ngspice vs Verilog, tt | not run |" in text
    assert "| pex | FAIL |" in text


def test_datasheet_of_a_complete_status(monkeypatch, tmp_path):
    cell = "uxel_cmlbuf_1"
    monkeypatch.setattr(tech, "BUILD", _built_copy(tmp_path, cell))
    text = datasheet.render(cell, tmp_path / "docs").read_text()
    assert "not run" not in text and "FAIL" not in text
    assert "| extracted ngspice vs Verilog, tt | clean |" in text
