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
