"""Bad input stops a cell with one line naming the cell, the file and the cause; nothing is lost."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from uxel import layout, schematic, spec, tech
from uxel.tech import FlowError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def test_malformed_spec():
    with pytest.raises(FlowError) as e:
        spec.load("x", CASES / "bad_spec" / "spec.toml")
    assert "spec.toml" in str(e.value) and "malformed TOML" in str(e.value)


def test_spec_negative_current():
    with pytest.raises(FlowError) as e:
        spec.load("x", CASES / "bad_spec" / "spec_negative.toml")
    assert "current_ua" in str(e.value)


def test_missing_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(FlowError) as e:
        tech.kit()
    assert "/nonexistent/ihp-sg13g2" in str(e.value)


def test_pdk_names_another_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(FlowError) as e:
        tech.kit()
    assert "nokit" in str(e.value)


def test_flow_cli_reports_other_kit():
    env = dict(__import__("os").environ, PDK="nokit")
    r = subprocess.run([sys.executable, "-m", "uxel.flow", "build", "uxel_fill_1"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 2 and "nokit" in r.stdout


def test_schematic_that_does_not_netlist(tmp_path):
    with pytest.raises(FlowError) as e:
        schematic.netlist("broken", CASES / "broken_sch" / "broken.sch", tmp_path)
    assert "broken.sch" in str(e.value) and "not found" in str(e.value)


def test_layout_script_that_raises_keeps_earlier_gds(tmp_path):
    out = tmp_path / "raising.gds"
    out.write_bytes(b"earlier result")
    with pytest.raises(FlowError) as e:
        layout.build("raising", CASES / "raising_layout" / "layout.py", out)
    msg = str(e.value)
    assert "raising_layout/layout.py" in msg and "resistor does not fit" in msg
    assert out.read_bytes() == b"earlier result"


def test_missing_tool(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(FlowError) as e:
        tech.tool("xschem")
    assert "xschem" in str(e.value)


def test_uxel_cells_narrowing_is_said(monkeypatch, capsys):
    monkeypatch.setattr(tech, "_NARROWED", [])
    monkeypatch.setenv("UXEL_CELLS", "uxel_fill_1 uxel_cmlbuf_1")
    assert tech.cell_names() == ["uxel_cmlbuf_1", "uxel_fill_1"]
    err = capsys.readouterr().err
    assert "UXEL_CELLS narrows this run to 2 of" in err and "uxel_cml2c_1" in err, err
    monkeypatch.delenv("UXEL_CELLS")
    assert len(tech.cell_names()) > 2 and capsys.readouterr().err == ""


def test_uxel_cells_unknown_name_stops(monkeypatch):
    monkeypatch.setenv("UXEL_CELLS", "uxel_fill_1 uxel_nosuch_1")
    with pytest.raises(FlowError) as e:
        tech.cell_names()
    assert "uxel_nosuch_1" in str(e.value) and "not in cells/" in str(e.value)


@pytest.mark.parametrize("narrow, ci, refused", [("uxel_fill_1", "true", True), ("", "true", False),
                                                  ("uxel_fill_1", "", False)])
def test_ci_refuses_a_narrowed_suite(narrow, ci, refused):
    """pytest under CI with UXEL_CELLS set stops before any test; without either, the same call runs."""
    env = dict(__import__("os").environ, UXEL_CELLS=narrow, CI=ci)
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        "tests/test_bad_input.py::test_malformed_spec"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    out = r.stdout + r.stderr
    if refused:
        assert r.returncode != 0 and "CI runs every cell" in out and "1 passed" not in out, out
    else:
        assert r.returncode == 0 and "1 passed" in out, out
        assert ("NARROWED RUN" in out) == bool(narrow), out
        # the run's record says it is not the whole suite, so the unmet list's cost rows do not read it
        rec = __import__("json").loads((tech.BUILD / "cost" / "tests.json").read_text())
        assert isinstance(rec["whole"], str) and "tests/test_bad_input.py::test_malformed_spec, not tests" in \
            rec["whole"] and (f"UXEL_CELLS={narrow!r}" in rec["whole"]) == bool(narrow), rec["whole"]
        assert "is not a run of the whole suite" in out, out
