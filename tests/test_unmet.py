"""The unmet list (uxel/unmet.py, `make unmet`, `make release`): it holds targets.toml's rows with their numbers,
lists a figure with no measurement as not measured, and puts each kind of target on the right side of its
limit: just met leaves the list, just missed by one unit of its last digit joins it."""
import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
import benches
from pages import page_diff

from uxel import unmet
from uxel.tech import FlowError

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "unmet"
CONVERTERS = ["uxel_cml2c_1", "uxel_cml2c_2", "uxel_cml2c_4", "uxel_cml2c_cmp_1"]


def _bench():
    return benches.load("pvt45_cml2c")


# ---- the real list --------------------------------------------------------------------------------------

def test_the_real_list_holds_the_brief_with_its_numbers(tmp_path):
    """With no build/ (a fresh clone): the HBT parts not built, the offset on the wrong stage in a report that names
    no commit, the converters' 45-corner counts held by a report of a commit git cannot find, the front-end study and
    the cost of CI held by reports whose files changed since, and the block's slack and the cells' figures not
    measured. (The README says which of these reports counts as of this commit.)"""
    rows = {r.id: r for r in unmet.unmet(ROOT, build=tmp_path / "build")}
    for part in ("c2ecl", "ecl2c", "ecl_release_table"):
        assert rows[part].measured == unmet.NOT_BUILT, rows[part]
    for gap in ("pages_name_their_run",):
        assert not rows[gap].met and rows[gap].measured == "not run", rows[gap]
    r = rows["offset_receiver"]
    assert r.measured == unmet.NOT_MEASURED and "docs/offset.md names no commit" in r.where, r
    assert "it holds the input pair of uxel_cmlbuf_1" in r.where, r
    for rid in ("ci_cpu_per_cell", "ci_wall_2core"):
        no = f"no {tmp_path / 'build' / 'cost' / 'tests.json'}; docs/cost.json measured commit 65d7e65; "
        assert rows[rid].measured == unmet.NOT_MEASURED and rows[rid].where.startswith(no), rows[rid]
    for rid in ("frontend_corners", "frontend_tt_delay", "frontend_current", "frontend_area"):
        r = rows[rid]
        assert r.measured == unmet.NOT_MEASURED and "docs/cml2c_study.json measured commit 463e167; " in r.where, r
    data = json.loads((ROOT / "docs" / "pvt45.json").read_text())
    for c in CONVERTERS:      # its figures, beside its commit, which this repository does not hold
        n, r = data["cells"][c]["passing"], rows[f"pvt45.{c}"]
        assert n < 45 and r.measured == unmet.NOT_MEASURED and f"it holds {n} corners, not counted" in r.where, r
        assert f"names commit {data['commit']}, which git cannot find" in r.where, r
    for corner in ("tt", "ss"):
        for kind in ("setup", "hold", "limits"):
            r = rows[f"block.{kind}_{corner}"]
            assert r.measured == unmet.NOT_MEASURED and "build/block/result.json" in r.where, r
    cell_rows = [r for r in rows.values() if r.id.startswith("uxel_")]
    assert cell_rows and all(r.measured == unmet.NOT_MEASURED for r in cell_rows)
    assert {"uxel_cmlbuf_1.delay_tt", "uxel_cmlbuf_1.swing_ss", "uxel_cml2c_cmp_1.dcd_power"} <= set(rows)


def test_make_unmet_prints_one_line_per_miss_and_the_count():
    r = subprocess.run(["make", "-s", "unmet"], cwd=ROOT, capture_output=True, text=True)
    lines = r.stdout.strip().splitlines()
    assert r.returncode == 0, r.stdout + r.stderr
    assert lines[-1] == f"unmet: {len(lines) - 1}" and len(lines) > 1, lines[-3:]
    assert all(ln.startswith("UNMET ") and " - target " in ln and ", measured " in ln for ln in lines[:-1])
    assert any(ln.startswith("UNMET c2ecl: ") and "measured not built" in ln for ln in lines)


def test_make_release_refuses_while_the_list_holds_a_row():
    r = subprocess.run(["make", "-s", "release"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0
    assert "UNMET c2ecl: " in r.stdout and "release: refused" in r.stdout, r.stdout
    assert not list((ROOT / "build" / "release").glob("*.tar.gz"))


def test_pvt45_page_is_its_json_rendered():
    """docs/pvt45.md is what the bench renders from docs/pvt45.json: no hand edits."""
    b = _bench()
    data = json.loads((ROOT / "docs" / "pvt45.json").read_text())
    assert data["written_by"] == "bench/pvt45_cml2c.py --report" and data["corners"] == 45
    assert set(CONVERTERS) <= set(data["cells"])
    assert _page_diff((ROOT / "docs" / "pvt45.md").read_text(), b.render(data)) is None


def _page_diff(page, fresh):
    return page_diff("docs/pvt45.md", page, fresh, "docs/pvt45.json")


def test_damaged_pvt45_page_is_caught():
    b = _bench()
    data = json.loads((ROOT / "docs" / "pvt45.json").read_text())
    page = (ROOT / "docs" / "pvt45.md").read_text()
    n = data["cells"]["uxel_cml2c_1"]["passing"]
    bad = page.replace(f"| uxel_cml2c_1 | {n} of 45 |", f"| uxel_cml2c_1 | {n + 1} of 45 |", 1)
    assert bad != page
    msg = _page_diff(bad, b.render(data))
    assert msg and "is not the bench's rendering" in msg and f"{n + 1} of 45" in msg
    # a line added after the last row, and the last row dropped: both caught
    for bad in (page + "| extra | row |\n", page.rstrip("\n").rsplit("\n", 1)[0] + "\n"):
        msg = _page_diff(bad, b.render(data))
        assert msg and "is not the bench's rendering" in msg, bad[-200:]


# ---- each kind of target on both sides of its limit ------------------------------------------------------

@pytest.fixture
def root(tmp_path):
    """A small project: the case's targets.toml, the real block constraints, two real cells' spec.toml."""
    r = tmp_path / "root"
    shutil.copytree(CASE, r)
    (r / "block").mkdir()
    shutil.copy(ROOT / "block" / "constraints.toml", r / "block")
    for c in ("uxel_cmlbuf_1", "uxel_cml2c_cmp_1"):
        (r / "cells" / c).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / c / "spec.toml", r / "cells" / c)
    (r / "docs").mkdir()
    (r / ".gitignore").write_text("build/\n")
    _commit(r)
    return r


GIT = ["git", "-c", "user.name=uxel", "-c", "user.email=uxel@localhost", "-c", "commit.gpgsign=false"]


def _commit(r):
    """Everything in r committed (a git work tree made if it is none); HEAD's hash, which the reports name."""
    if not (r / ".git").exists():
        subprocess.run(GIT + ["init", "-q", str(r)], check=True)
    subprocess.run(GIT + ["-C", str(r), "add", "-A"], check=True)
    subprocess.run(GIT + ["-C", str(r), "commit", "-q", "--allow-empty", "-m", "m"], check=True)
    return _head(r)


def _head(r):
    return subprocess.run(["git", "-C", str(r), "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip()


def _row(root, rid):
    rows = {x.id: x for x in unmet.rows(root)}
    return rows[rid]


def _pvt45(root, passing=45, delay=150.0, **over):
    runs = [{"corner": "tt 1.20 V 25 C", "ok": True, "why": "",
             "outputs": {"Z": {"worst_delay_ps": delay}, "ZN": {"worst_delay_ps": delay - 5}}}]
    d = {"date": "2026-12-17", "corners": 45, "input_mv": 300, "rate_gbps": 5.0, "load_ff": 20, "commit": _head(root),
         "source": unmet.PVT45_SOURCE, "cells": {"uxel_cml2c_1": {"passing": passing, "runs": runs}}}
    d.update(over)
    (root / "docs" / "pvt45.json").write_text(json.dumps(d))


@pytest.mark.parametrize("text", ["not json", "[]", '{"corners": 45, "cells": {"uxel_cml2c_1": {"runs": []}}}',
                                  '{"corners": 45, "cells": {"uxel_cml2c_1": {"passing": 45, "runs": [{"corner": "x"}]}}}',
                                  '{"cells": {"uxel_cml2c_1": {"passing": 45, "runs": []}}}'])
def test_malformed_pvt45_report(root, text):
    """A garbled 45-corner report (not JSON, not an object, a cell without its count, a run without its outputs,
    no corner count) stops the list with the file's name, instead of a crash or a silent row."""
    (root / "docs" / "pvt45.json").write_text(text)
    with pytest.raises(FlowError) as e:
        unmet.rows(root)
    assert "pvt45.json" in str(e.value) and "not a 45-corner report" in str(e.value), str(e.value)


def _status(root, cell, **steps):
    p = root / "build" / cell / "status.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(steps))


LIMITS = tomllib.loads((ROOT / "block" / "constraints.toml").read_text())["limits"]


def _limits(**past):
    """The limits of one corner's STA as block.run_sta keeps them: the worst pin of each kind, and the pins past
    the limit of the kinds in past ({kind: [(pin, limit, value)]})."""
    d = {}
    for kind in ("max_slew", "max_capacitance", "max_fanout"):
        rows = [[p, lim, val, lim - val] for p, lim, val in past.get(kind, [])]
        d[kind] = {"pin": rows[0][0] if rows else "p", "limit": 1.0, "value": 0.5,
                   "slack": min(r[3] for r in rows) if rows else 0.5, "violators": rows}
    return d


def _block(root, clock=1.0, limits=None, stated=LIMITS, **slack):
    p = root / "build" / "block" / "result.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    res = {"clock_ns": clock, "constraints": dict(stated)}
    for corner in ("tt", "ss"):
        res[f"sta_{corner}"] = {"setup_ns": slack.get(f"setup_{corner}", 0.1),
                                "hold_ns": slack.get(f"hold_{corner}", 0.1),
                                "limits": (limits or {}).get(corner, _limits())}
    p.write_text(json.dumps(res))


@pytest.mark.parametrize("of,inside,past", [("pvt45", 45, 44), ("tt_delay", 160.0, 160.1)])
def test_pvt45_rows_both_sides(root, of, inside, past):
    rid = f"{of}.uxel_cml2c_1"
    key = "passing" if of == "pvt45" else "delay"
    _pvt45(root, **{key: inside})
    assert _row(root, rid).met
    _pvt45(root, **{key: past})
    r = _row(root, rid)
    assert not r.met and r.line().startswith(f"UNMET {rid}: ") and f"measured {past}" in r.line(), r.line()


def test_pvt45_delay_is_the_worst_output(root):
    """cmp_1 has Z and ZN: the row takes the worse of the two, not the better."""
    runs = [{"corner": "tt 1.20 V 25 C", "ok": True, "why": "",
             "outputs": {"Z": {"worst_delay_ps": 150.0}, "ZN": {"worst_delay_ps": 160.1}}}]
    _pvt45(root)
    d = json.loads((root / "docs" / "pvt45.json").read_text())
    d["cells"]["uxel_cml2c_1"]["runs"] = runs
    (root / "docs" / "pvt45.json").write_text(json.dumps(d))
    r = _row(root, "tt_delay.uxel_cml2c_1")
    assert not r.met and "measured 160.1 ps" in r.line()


@pytest.mark.parametrize("field,value", [("input_mv", 150), ("rate_gbps", 2.5), ("load_ff", 10)])
def test_pvt45_report_at_other_conditions_is_not_measured(root, field, value):
    _pvt45(root, **{field: value})
    r = _row(root, "pvt45.uxel_cml2c_1")
    assert not r.met and r.measured == unmet.NOT_MEASURED and "not the target's" in r.where


@pytest.mark.parametrize("source", ["bench/cml2c_frontend/uxel_cml2c_1.spice", None])
@pytest.mark.parametrize("rid", ["pvt45.uxel_cml2c_1", "tt_delay.uxel_cml2c_1"])
def test_pvt45_report_of_another_netlist_is_not_measured(root, rid, source):
    """A report that bench/pvt45_cml2c.py --netlist wrote (a schematic netlist, all 45 corners passing and fast), or
    one that does not say what it simulated, measures no target; the same report on the extraction meets both."""
    _pvt45(root)
    assert _row(root, rid).met
    _pvt45(root, source=source)
    r = _row(root, rid)
    assert not r.met and r.measured == unmet.NOT_MEASURED and f"simulated {source!r}, not the cells' extraction" \
        in r.where, r.line()


def test_pvt45_missing_report_or_cell_is_not_measured(root):
    r = _row(root, "pvt45.uxel_cml2c_1")
    assert not r.met and r.measured == unmet.NOT_MEASURED and "no docs/pvt45.json" in r.where
    _pvt45(root)
    d = json.loads((root / "docs" / "pvt45.json").read_text())
    d["cells"] = {"uxel_cml2c_2": d["cells"]["uxel_cml2c_1"]}
    (root / "docs" / "pvt45.json").write_text(json.dumps(d))
    r = _row(root, "pvt45.uxel_cml2c_1")
    assert not r.met and "uxel_cml2c_1 not in docs/pvt45.json" in r.where


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_block_slack_both_sides(root, kind, corner):
    rid = f"block.{kind}_{corner}"
    _block(root, **{f"{kind}_{corner}": 0.0})
    assert _row(root, rid).met
    _block(root, **{f"{kind}_{corner}": -0.001})
    r = _row(root, rid)
    assert not r.met and "target >= 0.000 ns, measured -0.001 ns" in r.line(), r.line()


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("kind,pin,lim,val", [("max_fanout", "rst_n", 8, 9),
                                              ("max_capacitance", "u_b/X", 0.3, 0.3001),
                                              ("max_slew", "u_f/RESET_B", 0.5, 0.5001)])
def test_block_limits_row_open_at_the_corner_with_a_pin_past(root, corner, kind, pin, lim, val):
    """One pin past one limit at one corner: that corner's row is open and names it, the other corner's is met."""
    _block(root)
    assert _row(root, "block.limits_tt").met and _row(root, "block.limits_ss").met
    _block(root, limits={corner: _limits(**{kind: [(pin, lim, val)]})})
    r = _row(root, f"block.limits_{corner}")
    assert not r.met and r.measured.startswith("1 violations at 1 pins: ") and f"{pin} {val:g} > {lim:g}" in r.measured, r.line()
    other = "ss" if corner == "tt" else "tt"
    assert _row(root, f"block.limits_{other}").met


@pytest.mark.parametrize("key", sorted(LIMITS))
def test_block_judged_against_other_limits_is_not_measured(root, key):
    _block(root, stated=dict(LIMITS, **{key: LIMITS[key] * 2}))
    r = _row(root, "block.limits_tt")
    assert not r.met and r.measured == unmet.NOT_MEASURED and "judged other limits" in r.where, r.line()


def test_block_without_limits_is_not_measured(root):
    _block(root)
    p = root / "build" / "block" / "result.json"
    res = json.loads(p.read_text())
    del res["sta_ss"]["limits"]
    p.write_text(json.dumps(res))
    r = _row(root, "block.limits_ss")
    assert not r.met and r.measured == unmet.NOT_MEASURED and "no ss limits" in r.where, r.line()


def test_block_timed_at_another_clock_is_not_measured(root):
    _block(root, clock=1.01)
    r = _row(root, "block.setup_ss")
    assert not r.met and r.measured == unmet.NOT_MEASURED and "not the stated 1.0 ns" in r.where


def test_block_missing_slack_is_not_measured(root):
    _block(root)
    p = root / "build" / "block" / "result.json"
    res = json.loads(p.read_text())
    res["sta_ss"]["hold_ns"] = None
    p.write_text(json.dumps(res))
    r = _row(root, "block.hold_ss")
    assert not r.met and r.measured == unmet.NOT_MEASURED and "unread" in r.where


def _sim(delay, swing, ok=True):
    return {"ok": ok, "detail": {"max_delay_ps": delay, "min_swing_mv": swing}}


def test_cell_delay_and_swing_both_sides(root):
    """uxel_cmlbuf_1 promises delay <= 60 ps and swing >= 250 mV at tt and ss."""
    good = _sim(60.0, 250.0)
    _status(root, "uxel_cmlbuf_1", sim_tt=good, sim_ss=good)
    for rid in ("delay_tt", "delay_ss", "swing_tt", "swing_ss"):
        assert _row(root, f"uxel_cmlbuf_1.{rid}").met, rid
    _status(root, "uxel_cmlbuf_1", sim_tt=_sim(60.1, 250.0, False), sim_ss=_sim(60.0, 249.9, False))
    r = _row(root, "uxel_cmlbuf_1.delay_tt")
    assert not r.met and "target <= 60.0 ps, measured 60.1 ps" in r.line()
    r = _row(root, "uxel_cmlbuf_1.swing_ss")
    assert not r.met and "target >= 250.0 mV, measured 249.9 mV" in r.line()
    assert _row(root, "uxel_cmlbuf_1.swing_tt").met and _row(root, "uxel_cmlbuf_1.delay_ss").met


def test_cell_step_that_failed_without_figures_is_not_measured(root):
    _status(root, "uxel_cmlbuf_1", sim_tt={"ok": False, "error": "uxel_cmlbuf_1: ngspice failed"})
    r = _row(root, "uxel_cmlbuf_1.delay_tt")
    assert not r.met and r.measured == unmet.NOT_MEASURED and "ngspice failed" in r.where
    r = _row(root, "uxel_cmlbuf_1.delay_ss")
    assert not r.met and "no step sim_ss" in r.where


def test_family_check_rows(root):
    steps = {f"x_{n}": {"ok": True} for n in ("amplitude_sweep", "load_table", "dcd_power", "kit_compare")}
    _status(root, "uxel_cml2c_cmp_1", sim_tt=_sim(400.0, None), sim_ss=_sim(400.0, None), **steps)
    ids = [r.id for r in unmet.unmet(root)]
    assert not [i for i in ids if i.startswith("uxel_cml2c_cmp_1.")], ids
    steps["x_dcd_power"] = {"ok": False, "error": "uxel_cml2c_cmp_1: duty 41.9 % at ss (50 +/- 8 %)"}
    _status(root, "uxel_cml2c_cmp_1", sim_tt=_sim(400.0, None), sim_ss=_sim(400.1, None), **steps)
    miss = {r.id: r for r in unmet.unmet(root) if r.id.startswith("uxel_cml2c_cmp_1.")}
    assert set(miss) == {"uxel_cml2c_cmp_1.dcd_power", "uxel_cml2c_cmp_1.delay_ss"}, miss
    assert "measured FAIL: uxel_cml2c_cmp_1: duty 41.9 %" in miss["uxel_cml2c_cmp_1.dcd_power"].line()


def test_offset_stage(root):
    page = "# Input offset\n\nGenerated (commit {}).\n\nStage: {} (extracted with Magic)\n"
    (root / "docs" / "offset.md").write_text(page.format(_head(root), "uxel_cml2c_1"))
    assert _row(root, "offset").met
    (root / "docs" / "offset.md").write_text(page.format(_head(root), "uxel_cmlbuf_1"))
    r = _row(root, "offset")
    assert not r.met and r.measured == "the input pair of uxel_cmlbuf_1"
    (root / "docs" / "offset.md").write_text("# Input offset\n")
    assert _row(root, "offset").measured == unmet.NOT_MEASURED
    (root / "docs" / "offset.md").write_text(page.format("b162c7b", "uxel_cml2c_1"))
    r = _row(root, "offset")
    assert not r.met and "which git cannot find" in r.where and "it holds the input pair of uxel_cml2c_1" in r.where


def test_check_open_until_its_test_exists(root):
    r = _row(root, "check")
    assert not r.met and r.measured == "not run" and r.where == "no tests/test_owed.py", r
    (root / "tests").mkdir(exist_ok=True)
    (root / "tests" / "test_owed.py").write_text("def test_owed():\n    pass\n")
    r = _row(root, "check")
    assert r.met and r.measured == "run by tests/test_owed.py", r


def test_part_not_built_then_not_measured_then_met(root):
    r = _row(root, "part")
    assert not r.met and r.measured == unmet.NOT_BUILT
    (root / "cells" / "uxel_part").mkdir()
    (root / "cells" / "uxel_part" / "spec.toml").write_text('kind = "analog"\n')
    r = _row(root, "part")
    assert not r.met and r.measured == unmet.NOT_MEASURED and "no docs/part.md" in r.where
    (root / "docs" / "part.md").write_text("# table\n")
    assert _row(root, "part").met


def _cost(root, cpu=90.0, wall=1800.0, cores=2, label="after"):
    run = {"label": label, "commit": _head(root), "cores": cores, "cpu_per_cell_s": cpu, "wall_s": wall}
    (root / "docs" / "cost.json").write_text(json.dumps({"runs": {label: run}, "latest": label}))


@pytest.mark.parametrize("rid,key,inside,past", [("cpu", "cpu", 90.0, 91.0), ("wall", "wall", 1800.0, 1801.0)])
def test_cost_rows_both_sides(root, rid, key, inside, past):
    _cost(root, **{key: inside})
    assert _row(root, rid).met
    _cost(root, **{key: past})
    r = _row(root, rid)
    assert not r.met and r.measured.startswith(str(int(past))), r


def test_cost_on_other_cores_or_missing_is_not_measured(root):
    _cost(root, cores=8)
    r = _row(root, "wall")
    assert not r.met and r.measured == unmet.NOT_MEASURED and "not the target's 2" in r.where, r
    assert _row(root, "cpu").met          # CPU seconds do not depend on the cores
    (root / "docs" / "cost.json").unlink()
    r = _row(root, "cpu")
    assert not r.met and r.measured == unmet.NOT_MEASURED and "no docs/cost.json" in r.where, r


def test_malformed_cost_report(root):
    (root / "docs" / "cost.json").write_text('{"runs": {}}')
    with pytest.raises(FlowError) as e:
        unmet.rows(root)
    assert "cost.json" in str(e.value) and "not a cost report" in str(e.value), str(e.value)


def _study(root, passing=45, delay=130.0, current=400.0, area=200.0, other=None):
    """A study report whose winner (b's 'best') has the given figures; a losing candidate a beside it has the
    opposite extremes, so a row that read the wrong candidate would flip."""
    def fig(p, d, i, a):
        return {"date": "2026-12-17", "area_um2": a, "passing": {"x1.5_150": p, "x1_150": 0},
                "tt": {"x1.5_300": {"delay_ps": d, "current_ua": i}, "x1_300": {"delay_ps": 1.0, "current_ua": 1.0}}}
    data = {"winner": {"candidate": "b", "label": "best"},
            "candidates": {"a": {"best": other or fig(0, 999.0, 999.0, 999.0)},
                           "b": {"best": dict(fig(passing, delay, current, area), commit=_head(root))}}}
    (root / "docs" / "cml2c_study.json").write_text(json.dumps(data))


@pytest.mark.parametrize("rid,key,inside,past", [("fe_corners", "passing", 45, 44), ("fe_delay", "delay", 130.0, 130.1),
                                                 ("fe_current", "current", 400.0, 400.1),
                                                 ("fe_area", "area", 200.0, 200.1)])
def test_study_rows_both_sides(root, rid, key, inside, past):
    _study(root, **{key: inside})
    assert _row(root, rid).met, _row(root, rid).line()
    _study(root, **{key: past})
    r = _row(root, rid)
    assert not r.met and f"measured {past}" in r.line() and "b best" in r.where, r.line()


def test_study_reads_the_winner_not_the_best_figure(root):
    """The losing candidate meets everything; the winner misses everything: every row is unmet."""
    good = {"date": "d", "area_um2": 1.0, "passing": {"x1.5_150": 45}, "tt": {"x1.5_300": {"delay_ps": 1.0,
                                                                                           "current_ua": 1.0}}}
    _study(root, passing=44, delay=130.1, current=400.1, area=200.1, other=good)
    assert not any(_row(root, rid).met for rid in ("fe_corners", "fe_delay", "fe_current", "fe_area"))


def test_study_missing_report_or_condition_is_not_measured(root):
    r = _row(root, "fe_corners")
    assert not r.met and r.measured == unmet.NOT_MEASURED and "no docs/cml2c_study.json" in r.where, r
    _study(root)
    d = json.loads((root / "docs" / "cml2c_study.json").read_text())
    del d["candidates"]["b"]["best"]["passing"]["x1.5_150"]
    del d["candidates"]["b"]["best"]["tt"]["x1.5_300"]
    (root / "docs" / "cml2c_study.json").write_text(json.dumps(d))
    for rid in ("fe_corners", "fe_delay", "fe_current"):
        r = _row(root, rid)
        assert not r.met and r.measured == unmet.NOT_MEASURED and "not run there" in r.where, r


@pytest.mark.parametrize("text", ['{"candidates": {}}', "not json", '{"winner": {"candidate": "z", "label": "q"}, '
                                                                     '"candidates": {}}'])
def test_malformed_study_report(root, text):
    (root / "docs" / "cml2c_study.json").write_text(text)
    with pytest.raises(FlowError) as e:
        unmet.rows(root)
    assert "cml2c_study.json" in str(e.value) and "not a study report" in str(e.value), str(e.value)


def _all_met(root):
    """Every target of the case met, each report naming the commit it measured."""
    _block(root)
    (root / "cells" / "uxel_part").mkdir()
    (root / "cells" / "uxel_part" / "spec.toml").write_text('kind = "analog"\n')
    (root / "docs" / "part.md").write_text("# table\n")
    (root / "tests").mkdir(exist_ok=True)
    (root / "tests" / "test_owed.py").write_text("def test_owed():\n    pass\n")
    head = _commit(root)          # the reports below measure this commit
    _study(root)
    _pvt45(root)
    (root / "docs" / "offset.md").write_text(f"(commit {head})\nStage: uxel_cml2c_2\n")
    _commit(root)                 # the cost of a suite run measures the whole tree, the reports above too
    _cost(root)
    _status(root, "uxel_cmlbuf_1", sim_tt=_sim(50.0, 300.0), sim_ss=_sim(55.0, 280.0),
            drc={"ok": True, "detail": {"violations": {}}})
    steps = {f"x_{n}": {"ok": True} for n in ("amplitude_sweep", "load_table", "dcd_power", "kit_compare")}
    _status(root, "uxel_cml2c_cmp_1", sim_tt=_sim(300.0, None), sim_ss=_sim(350.0, None), **steps)


def test_everything_met_leaves_an_empty_list(root):
    _all_met(root)
    assert unmet.report(root) == ["unmet: 0"]
    r = subprocess.run([sys.executable, "-m", "uxel.unmet", "--release", "--root", str(root)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout.strip() == "unmet: 0", r.stdout


def _rename_commit(path, new):
    """The report at path naming `new` instead of the commit it names (JSON: every 'commit' key; a page: its
    '(commit ...)')."""
    import re

    def walk(d):
        if isinstance(d, dict):
            return {k: new if k == "commit" else walk(v) for k, v in d.items()}
        return [walk(v) for v in d] if isinstance(d, list) else d
    if path.suffix == ".json":
        path.write_text(json.dumps(walk(json.loads(path.read_text()))))
    else:
        path.write_text(re.sub(r"\(commit \S+?\)", f"(commit {new})", path.read_text()))


@pytest.mark.parametrize("report, ids", [("pvt45.json", {"pvt45", "tt_delay"}), ("cost.json", {"cpu", "wall"}),
                                         ("cml2c_study.json", {"fe_corners", "fe_delay", "fe_current", "fe_area"}),
                                         ("offset.md", {"offset"})])
@pytest.mark.parametrize("how", ["unknown", "dirty"])
def test_one_report_of_another_tree_while_the_rest_are_this_ones(root, report, ids, how):
    """All met, then one report names a commit git cannot find, or one with uncommitted changes: exactly its
    rows are listed, not measured, with the figure it holds; the others stay met."""
    _all_met(root)
    _rename_commit(root / "docs" / report, "b162c7b" if how == "unknown" else _head(root) + "-dirty")
    if report != "cost.json":     # the suite reads every file: its cost is measured again on the changed tree
        _commit(root)
        _cost(root)
    miss = unmet.unmet(root)
    assert {r.id.split(".")[0] for r in miss} == ids, [r.line() for r in miss]
    words = "which git cannot find" if how == "unknown" else "a tree with uncommitted changes"
    assert all(r.measured == unmet.NOT_MEASURED and words in r.where and "it holds " in r.where for r in miss), miss


# ---- bad input: one line naming the file and the cause ----------------------------------------------------

@pytest.mark.parametrize("text,cause", [
    ("[[target]\nid = 1\n", "malformed TOML"),
    ('[[target]]\nid = "a"\nkind = "study"\nwhat = "w"\nreport = "r"\nof = "best"\nmax = 1\n',
     "'of' must be one of passing"),
    ('[[target]]\nid = "a"\nkind = "study"\nwhat = "w"\nreport = "r"\nof = "passing"\nmin = 1\ncaps = 1.5\n',
     "needs the numbers 'caps' and 'input_mv'"),
    ("x = 1\n", "no [[target]] rows"),
    ('[[target]]\nid = "a"\nkind = "nokit"\nwhat = "w"\n', "'kind' must be one of"),
    ('[[target]]\nid = "a"\nkind = "part"\nwhat = "w"\n', "needs cell, report"),
    ('[[target]]\nid = "a"\nkind = "check"\nwhat = "w"\n', "a 'check' target needs by"),
    ('[[target]]\nid = "a"\nkind = "pvt45"\nwhat = "w"\nreport = "r"\ncells = []\nof = "passing"\n',
     "needs 'min' or 'max'"),
    ('[[target]]\nid = "a"\nkind = "pvt45"\nwhat = "w"\nreport = "r"\ncells = ["c"]\nof = "best"\nmax = 1\n',
     "'of' must be 'passing' or 'worst_delay_ps'"),
    ('[[target]]\nid = "a"\nkind = "pvt45"\nwhat = "w"\nreport = "r"\ncells = ["c"]\nof = "worst_delay_ps"\n'
     'max = 1\n', "needs the 'corner'"),
    ('[[target]]\nid = "a"\nkind = "pvt45"\nwhat = "w"\nreport = "r"\ncells = []\nof = "passing"\nmin = 1\n',
     "'cells' must list cells"),
    ('[[target]]\nid = "a"\nkind = "cost"\nwhat = "w"\nreport = "r"\nof = "seconds"\nmax = 1\n',
     "'of' must be one of cpu_per_cell_s, wall_s"),
    ('[[target]]\nid = "a"\nkind = "cost"\nwhat = "w"\nreport = "r"\nof = "wall_s"\n', "needs 'min' or 'max'"),
])
def test_malformed_targets(root, text, cause):
    (root / "targets.toml").write_text(text)
    with pytest.raises(FlowError) as e:
        unmet.rows(root)
    assert "targets.toml" in str(e.value) and cause in str(e.value), str(e.value)
    r = subprocess.run([sys.executable, "-m", "uxel.unmet", "--root", str(root)], cwd=ROOT,
                       capture_output=True, text=True)
    out = r.stdout.strip().splitlines()
    assert r.returncode == 2 and len(out) == 1 and out[0].startswith("unmet: FAIL ") and cause in out[0], r.stdout


REAL = (ROOT / "block" / "constraints.toml").read_text()


def _edit(old, new):
    assert REAL.count(old) == 1, old
    return REAL.replace(old, new)


@pytest.mark.parametrize("text,cause", [
    ("[clock\n", "malformed TOML"),
    ("[clock]\nperiod_ns = 1.0\n", "missing [io] delay_ns"),
    (_edit("period_ns = 1.0", 'period_ns = "1"'), "period_ns must be a number"),
    (_edit("period_ns = 1.0", "period_ns = 0"), "[clock] period_ns must be positive"),
    (_edit('corners = ["tt", "ss"]', 'corners = ["nokit"]'), "[slack] corners must list"),
    (_edit("max_fanout = 8", "max_fanout = 8.5"), "[limits] max_fanout must be a whole number"),
    (_edit("max_transition_ns = 0.5", "max_transition_ns = -0.5"), "[limits] max_transition_ns must be positive"),
    (_edit("max_capacitance_pf = 0.3", ""), "missing [limits] max_capacitance_pf"),
    (_edit("late = 1.0", "late = true"), "[derate] late must be a number"),
    (_edit('driving_cell = "sg13g2_buf_4"', 'driving_cell = "nokit_buf_4"'), "[io] driving_cell must name a kit cell"),
    (_edit('ss = "ihp-sg13g2.max.magic.rules"', ""), "[rc] ss must name an OpenRCX ruleset"),
    (_edit('ss = "ihp-sg13g2.max.magic.rules"', 'ss = "x.rules"\nff = "y.rules"'), "[rc] names corners that are not timed"),
    (REAL[:REAL.index("[rc]")], "missing [rc]"),
])
def test_malformed_constraints(root, text, cause):
    (root / "block" / "constraints.toml").write_text(text)
    with pytest.raises(FlowError) as e:
        unmet.rows(root)
    assert "constraints.toml" in str(e.value) and cause in str(e.value), str(e.value)


def test_drc_alone_row_open_while_the_lone_copy_reports_markers(root):
    """kind drc: not measured without the cell's status, open while its drc step (the lone copy) reports
    markers, met once that step is clean."""
    r = _row(root, "alone")
    assert not r.met and r.measured == unmet.NOT_MEASURED, r
    _status(root, "uxel_cmlbuf_1", drc={"ok": False, "error": "uxel_cmlbuf_1: DRC (cell alone): 2 violations",
                                        "detail": {"violations": {"pSD.k": 2}}})
    r = _row(root, "alone")
    assert not r.met and r.measured == "pSD.k x2" and "DRC (cell alone): 2 violations" in r.where, r
    _status(root, "uxel_cmlbuf_1", drc={"ok": True, "detail": {"violations": {}}})
    assert _row(root, "alone").met
    assert unmet.drc_alone_known(root) == {"uxel_cmlbuf_1": ("alone", {"pSD.k"})}


@pytest.mark.parametrize("rules", ['"pSD.k"', "[]", "[1]"])
def test_drc_alone_row_needs_a_list_of_rules(root, rules):
    p = root / "targets.toml"
    p.write_text(p.read_text().replace('rules = ["pSD.k"]', f"rules = {rules}"))
    with pytest.raises(FlowError, match="'rules' must be a list of rule names"):
        unmet.rows(root)
