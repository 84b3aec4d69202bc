"""Nothing passes silently: every step that reads a tool's result must see it and judge it, or fail and say
what it did not see. Each test builds a damaged copy of a small input (tests/cases/silent_steps/: a log's
closing lines, a few waveform samples) or plants a fault with monkeypatch, sees the step fail with its own
message, and sees the intact input pass. Fast: no cell is built and no sign-off is run."""
import shutil
from pathlib import Path

import klayout.rdb as rdb
import pytest

from uxel import drc
from uxel.tech import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "silent_steps"


# ---- kit DRC: the run's own verdict line, its exit code and its report must agree ------------------------------

def _lyrdb(path, markers):
    """A report database with a category per rule of markers {rule: count} and that many items."""
    r = rdb.ReportDatabase("drc")
    c = r.create_cell("uxel_x")
    for rule, n in markers.items():
        k = r.create_category(rule)
        for _ in range(n):
            it = r.create_item(c.rdb_id(), k.rdb_id())
            it.add_value(1.0)
    r.create_category("M2.a")          # the kit writes every rule, most with no item
    r.save(str(path))
    return path


def _run_drc(tmp_path, monkeypatch, log_text, markers, rc):
    """drc.run_drc with the kit's run_drc.py replaced by one that leaves log_text in drc.log, a report holding
    markers, and exits rc."""
    def fake_run(cell, cmd, cwd, log, timeout=600, env=None, check=True, what=None):
        Path(log).write_text(log_text)
        _lyrdb(Path(cwd) / "x_x_full.lyrdb", markers)
        return rc
    monkeypatch.setattr(drc, "run", fake_run)
    return drc.run_drc("uxel_x", tmp_path / "x.gds", "x", tmp_path / "drc")


PASSED = (CASES / "drc_passed.log").read_text()
FAILED = (CASES / "drc_violations.log").read_text()


def test_drc_clean_verdict_with_a_clean_report_passes(tmp_path, monkeypatch):
    assert _run_drc(tmp_path, monkeypatch, PASSED, {}, 0) == {}


def test_drc_violation_verdict_with_its_markers_is_counted(tmp_path, monkeypatch):
    assert _run_drc(tmp_path, monkeypatch, FAILED, {"M1.b": 1}, 1) == {"M1.b": 1}


@pytest.mark.parametrize("log,markers,rc,cause", [
    # the log cut before its verdict: the old step counted the clean report and passed
    (PASSED.split("Completed running")[0], {}, 0, "no DRC verdict in the log"),
    ("", {}, 0, "no DRC verdict in the log"),
    (PASSED, {"M1.b": 2}, 0, "disagrees with 2 markers"),
    (FAILED, {}, 1, "disagrees with 0 markers"),
    (PASSED, {}, 1, "'KLayout DRC Check Passed' (exit 1) disagrees"),
    (PASSED + FAILED, {}, 0, "says both"),
])
def test_drc_without_an_agreeing_verdict_fails_naming_the_log(tmp_path, monkeypatch, log, markers, rc, cause):
    with pytest.raises(FlowError) as e:
        _run_drc(tmp_path, monkeypatch, log, markers, rc)
    assert cause in e.value.cause and e.value.path.endswith("drc.log"), str(e.value)


@pytest.mark.parametrize("damage", ["cut", "empty"])
def test_drc_garbled_report_fails_naming_it(tmp_path, damage):
    good = _lyrdb(tmp_path / "good.lyrdb", {"M1.b": 1})
    assert drc.count(good) == {"M1.b": 1}
    bad = tmp_path / "bad.lyrdb"
    bad.write_text(good.read_text()[:300] if damage == "cut" else "")
    with pytest.raises(FlowError) as e:
        drc.count(bad)
    assert "DRC report unreadable" in e.value.cause and e.value.path == str(bad)


# ---- kit LVS: a log without the deck's verdict is no verdict ---------------------------------------------------
LVS_MATCH = (CASES / "lvs_match.log").read_text()
SUBCKT = ".SUBCKT uxel_x VSS ZP AP VDD\nM$1 VSS AP ZP VSS sg13_lv_nmos L=0.13u W=1u\n.ENDS uxel_x\n"


def _run_lvs(tmp_path, monkeypatch, log_text):
    """lvs.run_lvs with the kit's run_lvs.py replaced by one that leaves log_text in its log and an extracted
    netlist with the schematic's pins."""
    from uxel import lvs

    def fake_run(cell, cmd, cwd, log, timeout=600, env=None, check=True, what=None):
        (Path(cwd) / "x.log").write_text(log_text)
        (Path(cwd) / "x_extracted.cir").write_text(SUBCKT)
        return 0
    monkeypatch.setattr(lvs, "run", fake_run)
    net = tmp_path / "x.spice"
    net.write_text(SUBCKT)
    return lvs.run_lvs("uxel_x", tmp_path / "x.gds", net, tmp_path / "lvs")


def test_lvs_match_passes_and_mismatch_fails(tmp_path, monkeypatch):
    assert _run_lvs(tmp_path, monkeypatch, LVS_MATCH)["ok"]
    bad = LVS_MATCH.replace("INFO : Congratulations! Netlists match.", "ERROR : Netlists don't match")
    r = _run_lvs(tmp_path, monkeypatch, bad)
    assert not r["ok"] and not r["match"]


@pytest.mark.parametrize("damage", ["cut", "empty"])
def test_lvs_log_without_a_verdict_fails_naming_it(tmp_path, monkeypatch, damage):
    """A log cut before the comparison's message: not a mismatch to report, no verdict at all."""
    text = LVS_MATCH.split("Congratulations")[0] if damage == "cut" else ""
    with pytest.raises(FlowError) as e:
        _run_lvs(tmp_path, monkeypatch, text)
    assert "no LVS verdict in the log" in e.value.cause and e.value.path.endswith("x.log"), str(e.value)
