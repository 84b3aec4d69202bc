"""A committed report that the unmet list reads is a measurement of the tree it is read in, or its rows are listed
as not measured (uxel/unmet.py `tree_changes`, targets.toml [[report]]); the cost rows read the suite's own last run
(build/cost/tests.json, written by tests/conftest.py) before the cost bench's committed report.

- The case c-stale-report (tests/fixtures/c-stale-report/case.toml): docs/cost.json as it stood at the case's commit
  names a run 132 commits older, and docs/pvt45.json names a commit git cannot find; neither is counted, at that
  commit nor at this one, and the suite run the case measured (205 CPU-s a cell, 2495 s on 2 cores) is listed as
  UNMET on the real targets. Read in a clone of this repository (git clone --shared), so that the tree is this
  commit's, whatever the working tree holds.
- The gate on a small repository: the same tree is a measurement; a measured file changed (committed, staged, in
  the working tree, deleted, or new and untracked) is not; a change outside the measured paths, in the report itself
  or in a page written with it, or to an ignored file is still one; a report naming no commit, a -dirty one, a
  branch name, a hash git cannot find, in a folder that is no work tree, or with no git to ask, is not.
- The suite's own run: a narrowed run, a failed one, one on other cores (wall only), one of another tree, a garbled
  record; both sides of both cost targets; the run before the committed report.
- targets.toml: a report read with no [[report]] row, or a malformed one, stops the list naming the file.
- tests/faults/unmet_any_tree.patch (every report counted as this tree's) applied to a copy of uxel/: the copy
  counts the case's cost report as met.
"""
import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import faultscan
from uxel import unmet
from uxel.tech import FlowError

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASE = tomllib.loads((HERE / "fixtures" / "c-stale-report" / "case.toml").read_text())
GIT = ["git", "-c", "user.name=uxel", "-c", "user.email=uxel@localhost", "-c", "commit.gpgsign=false"]


def git(root, *args):
    r = subprocess.run(GIT + ["-C", str(root), *args], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return r.stdout.strip()


def commit_all(root, msg="m"):
    git(root, "add", "-A")
    git(root, "commit", "-q", "--allow-empty", "-m", msg)
    return git(root, "rev-parse", "HEAD")


# ---- the case ----------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def here(tmp_path_factory):
    """This tree as a commit of its own on this repository's history: a shared clone whose files are made the
    working tree's (tracked and untracked, ignored ones aside) and committed, so that a run can name it. In a clean
    clone (CI) the new commit holds HEAD's tree."""
    d = tmp_path_factory.mktemp("here") / "repo"
    r = subprocess.run(["git", "clone", "-q", "--shared", str(ROOT), str(d)], capture_output=True, text=True)
    assert r.returncode == 0, f"a clone of this repository is needed to read its history: {r.stderr}"
    ours = {f for f in git(ROOT, "ls-files", "-co", "--exclude-standard", "-z").split("\0") if f}
    for f in {f for f in git(d, "ls-files", "-z").split("\0") if f} - ours:
        (d / f).unlink()
    for f in ours:
        if (ROOT / f).is_file():
            (d / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / f, d / f)
        elif (d / f).exists():
            (d / f).unlink()
    commit_all(d, "the working tree")
    return d


def _case(file):
    return next(r for r in CASE["report"] if r["file"] == file)


def _rows(root, build):
    return {r.id: r for r in unmet.rows(root, build)}


def test_case_cost_report_is_not_this_trees(here, tmp_path):
    """docs/cost.json as it stood at the case's commit names the run of an older commit; the files it measured
    changed in between, so neither that tree nor this one counts it (this one names the same run, or a later one of
    another tree)."""
    c = _case("docs/cost.json")
    ent = unmet.report_entries(ROOT, ROOT / "targets.toml")[c["file"]]
    r = subprocess.run(["git", "-C", str(here), "rev-parse", "--verify", "-q", c["read_at_commit"] + "^{commit}"],
                       capture_output=True, text=True)
    assert r.returncode == 0, f"{c['read_at_commit']} is not in this clone's history (a shallow clone?)"
    then = tmp_path / "then"
    assert subprocess.run(["git", "clone", "-q", "--shared", "--no-checkout", str(here), str(then)]).returncode == 0
    git(then, "checkout", "-q", c["read_at_commit"])
    old = json.loads((then / c["file"]).read_text())
    assert old["runs"][old["latest"]]["commit"] == c["names_commit"], old["runs"][old["latest"]]["commit"]
    why = unmet.tree_changes(then, c["names_commit"], *ent)
    assert why and f"measured commit {c['names_commit']};" in why and "changed since" in why, why
    rows = _rows(here, tmp_path / "build")
    for rid in ("ci_cpu_per_cell", "ci_wall_2core"):
        assert not rows[rid].met and rows[rid].measured == unmet.NOT_MEASURED, rows[rid]
        assert rows[rid].where.startswith(f"no {tmp_path / 'build' / 'cost' / 'tests.json'}; "), rows[rid]


def _suite(build, commit, cpu, wall, cores=2, cells=21, whole=True, status=0):
    (build / "cost").mkdir(parents=True, exist_ok=True)
    (build / "cost" / "tests.json").write_text(json.dumps({
        "stages": {}, "tests": {}, "cpu_total": cpu, "exitstatus": status, "commit": commit, "whole": whole,
        "wall_s": wall, "cores": cores, "cells_n": cells}))


def test_case_suite_run_is_listed_against_the_targets(here, tmp_path):
    """The run the case measured on this tree (4305 CPU-s over 21 cells, 2495 s on 2 cores) is UNMET on both rows of
    the real targets.toml; the same run just inside both targets (90 CPU-s a cell, 1800 s) is met."""
    m, t = CASE["report"][0]["measured_here"], CASE["report"][0]["targets"]
    head = git(here, "rev-parse", "HEAD")
    b = tmp_path / "build"
    _suite(b, head, m["suite_cpu_s"], m["wall_s_2_cores"], cells=m["cells"])
    rows = _rows(here, b)
    assert not rows["ci_cpu_per_cell"].met and rows["ci_cpu_per_cell"].measured == f"{m['cpu_per_cell_s']} CPU-s"
    assert not rows["ci_wall_2core"].met and rows["ci_wall_2core"].measured == f"{m['wall_s_2_cores']} s"
    assert "build/cost/tests.json, this tree's suite run" in rows["ci_wall_2core"].where, rows["ci_wall_2core"]
    _suite(b, head, t["ci_cpu_per_cell"] * m["cells"], t["ci_wall_2core_s"], cells=m["cells"])
    rows = _rows(here, b)
    assert rows["ci_cpu_per_cell"].met and rows["ci_wall_2core"].met, (rows["ci_cpu_per_cell"], rows["ci_wall_2core"])


def test_case_pvt45_report_names_a_commit_git_cannot_find(here, tmp_path):
    c = _case("docs/pvt45.json")
    assert json.loads((here / c["file"]).read_text())["commit"] == c["names_commit"]
    rows = [r for r in unmet.rows(here, tmp_path / "build") if r.id.startswith(("pvt45.", "tt_delay."))]
    assert len(rows) == 8, [r.id for r in rows]
    for r in rows:
        assert not r.met and r.measured == unmet.NOT_MEASURED, r
        assert f"names commit {c['names_commit']}, which git cannot find" in r.where, r


def test_every_report_a_target_reads_has_its_entry():
    """Each committed report the real targets read (offset, pvt45, cost, study) has a [[report]] row, and every row
    names a report that a target reads."""
    d = tomllib.loads((ROOT / "targets.toml").read_text())
    read = {t["report"] for t in d["target"] if t["kind"] in ("offset", "pvt45", "cost", "study")}
    assert read == set(unmet.report_entries(ROOT, ROOT / "targets.toml")), read


# ---- the gate on a small repository --------------------------------------------------------------------------

@pytest.fixture
def repo(tmp_path):
    r = tmp_path / "repo"
    for f, text in {"cells/a/a.sch": "a\n", "uxel/m.py": "x = 1\n", "docs/r.json": "{}\n", "docs/r.md": "r\n",
                    "README.md": "readme\n", ".gitignore": "build/\n"}.items():
        (r / f).parent.mkdir(parents=True, exist_ok=True)
        (r / f).write_text(text)
    git(r.parent, "init", "-q", str(r))
    return r, commit_all(r)


MEASURED, LEAVE = ("cells", "uxel"), ("docs/r.json", "docs/r.md")


def test_same_tree_is_a_measurement(repo):
    r, head = repo
    assert unmet.tree_changes(r, head, MEASURED, LEAVE) is None
    assert unmet.tree_changes(r, head[:7], MEASURED, LEAVE) is None


@pytest.mark.parametrize("how", ["working", "staged", "committed", "deleted", "untracked"])
def test_a_measured_file_changed_is_not(repo, how):
    r, head = repo
    f = r / "uxel" / ("new.py" if how == "untracked" else "m.py")
    if how == "deleted":
        f.unlink()
    else:
        f.write_text("x = 2\n")
    if how == "staged":
        git(r, "add", "-A")
    if how == "committed":
        commit_all(r)
    why = unmet.tree_changes(r, head, MEASURED, LEAVE)
    assert why and "1 of the files it measured changed since (uxel/" in why, why


@pytest.mark.parametrize("f", ["README.md", "docs/r.json", "docs/r.md", "build/x.json"])
def test_a_change_outside_what_it_measured_is_still_one(repo, f):
    """Just inside: the same tree but for a file it did not measure, the report itself, its page, an ignored file."""
    r, head = repo
    (r / f).parent.mkdir(parents=True, exist_ok=True)
    (r / f).write_text("changed\n")
    commit_all(r)
    assert unmet.tree_changes(r, head, MEASURED, LEAVE) is None


@pytest.mark.parametrize("commit, words", [
    (None, "names no commit"), ("", "names no commit"), ("{head}-dirty", "a tree with uncommitted changes"),
    ("HEAD", "not a commit hash"), ("master", "not a commit hash"), ("b162c7b", "which git cannot find"),
    ("{head}0", "not a commit hash"), ("zz62c7b", "not a commit hash")])
def test_a_commit_it_cannot_be_tied_to(repo, commit, words):
    r, head = repo
    c = commit.format(head=head) if commit else commit
    why = unmet.tree_changes(r, c, MEASURED, LEAVE)
    assert why and words in why, why


def test_no_work_tree_or_no_git_is_not_a_measurement(repo, tmp_path, monkeypatch):
    r, head = repo
    plain = tmp_path / "plain"
    shutil.copytree(r, plain, ignore=shutil.ignore_patterns(".git"))
    why = unmet.tree_changes(plain, head, MEASURED, LEAVE)
    assert why and "is not the top of a git work tree" in why, why
    why = unmet.tree_changes(r / "uxel", head, MEASURED, LEAVE)        # inside a work tree, not its top
    assert why and "is not the top of a git work tree" in why, why
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    why = unmet.tree_changes(r, head, MEASURED, LEAVE)
    assert why and "cannot be tied to a tree: git cannot be started" in why, why
    assert unmet.commit_of(r) is None


def test_commit_of_a_run(repo):
    r, head = repo
    assert unmet.commit_of(r) == head
    (r / "build").mkdir()
    (r / "build" / "x").write_text("ignored\n")
    assert unmet.commit_of(r) == head
    (r / "docs" / "new.md").write_text("new\n")
    assert unmet.commit_of(r) == head + "-dirty"
    assert unmet.commit_of(r.parent) is None


# ---- the cost rows on a small project ------------------------------------------------------------------------

TARGETS = '''
[[report]]
file = "docs/cost.json"
measured = ["."]
written = ["docs/cost.md"]

[[target]]
id = "cpu"
kind = "cost"
what = "CI CPU per cell"
report = "docs/cost.json"
of = "cpu_per_cell_s"
max = 90
unit = "CPU-s"

[[target]]
id = "wall"
kind = "cost"
what = "CI wall time on 2 cores"
report = "docs/cost.json"
of = "wall_s"
cores = 2
max = 1800
unit = "s"
'''


@pytest.fixture
def proj(tmp_path):
    r = tmp_path / "proj"
    (r / "docs").mkdir(parents=True)
    (r / "targets.toml").write_text(TARGETS)
    (r / ".gitignore").write_text("build/\n")
    git(tmp_path, "init", "-q", str(r))
    return r, commit_all(r)


def _lib_rows(root):
    return {x.id: x for x in unmet.library_rows(root, root / "build")}


def _committed(root, commit, cpu=70.0, wall=800.0, cores=2):
    run = {"label": "after", "commit": commit, "cores": cores, "cpu_per_cell_s": cpu, "wall_s": wall}
    (root / "docs" / "cost.json").write_text(json.dumps({"runs": {"after": run}, "latest": "after"}))


@pytest.mark.parametrize("rid, inside, past, shown", [("cpu", (1890.0, 1800.0), (1891.0, 1800.0), "90.05 CPU-s"),
                                                      ("wall", (100.0, 1800.0), (100.0, 1800.1), "1800.1 s")])
def test_suite_run_both_sides(proj, rid, inside, past, shown):
    """21 cells: 1890 CPU-s is 90 a cell, met; 1891 is 90.05, past (shown with the digits that tell it from the
    target); 1800 s met, 1800.1 s past."""
    r, head = proj
    _suite(r / "build", head, *inside)
    assert _lib_rows(r)[rid].met, _lib_rows(r)[rid]
    _suite(r / "build", head, *past)
    x = _lib_rows(r)[rid]
    assert not x.met and x.measured == shown, x


@pytest.mark.parametrize("over, words, rows", [
    ({"whole": "UXEL_CELLS='uxel_fill_1'"}, "is not a run of the whole suite (UXEL_CELLS='uxel_fill_1')", "cpu wall"),
    ({"status": 1}, "the suite failed (exit 1)", "cpu wall"),
    ({"cores": 8}, "ran on 8 cores, not the target's 2", "wall"),
    ({"commit": "{head}-dirty"}, "a tree with uncommitted changes", "cpu wall"),
    ({"commit": None}, "names no commit", "cpu wall")])
def test_suite_run_that_does_not_measure_the_target(proj, over, words, rows):
    """A narrowed, failed, other-cores, dirty or unnamed run is not measured (and the committed report of another
    tree does not stand in); CPU per cell does not depend on the cores."""
    r, head = proj
    kw = {k: v.format(head=head) if isinstance(v, str) else v for k, v in over.items()}
    _suite(r / "build", kw.pop("commit", head), 100.0, 100.0, **kw)
    _committed(r, "b162c7b")
    got = _lib_rows(r)
    for rid in ("cpu", "wall"):
        if rid in rows.split():
            assert not got[rid].met and got[rid].measured == unmet.NOT_MEASURED, got[rid]
            assert words in got[rid].where and "which git cannot find" in got[rid].where, got[rid]
        else:
            assert got[rid].met, got[rid]


def test_suite_run_of_another_tree(proj):
    r, head = proj
    _suite(r / "build", head, 100.0, 100.0)
    (r / "tests").mkdir()
    (r / "tests" / "test_new.py").write_text("def test_new():\n    pass\n")
    x = _lib_rows(r)["cpu"]
    assert not x.met and "1 of the files it measured changed since (tests/test_new.py)" in x.where, x


@pytest.mark.parametrize("text", ["not json", "{}", "[]", '{"commit": "abc1234", "whole": true, "exitstatus": 0}',
                                  '{"cpu_total": 1.0, "exitstatus": 0, "commit": "abc1234", "whole": true}',
                                  '{"cpu_total": "x", "exitstatus": 0}'])
def test_garbled_suite_record_stops_the_list(proj, text):
    r, _ = proj
    (r / "build" / "cost").mkdir(parents=True)
    (r / "build" / "cost" / "tests.json").write_text(text)
    with pytest.raises(FlowError) as e:
        _lib_rows(r)
    assert "tests.json" in str(e.value) and "not a record of a suite run" in str(e.value), str(e.value)


def test_suite_record_from_before_runs_named_their_tree(proj):
    """A record with its figures and no commit (tests/conftest.py before it wrote one) is not measured."""
    r, _ = proj
    (r / "build" / "cost").mkdir(parents=True)
    (r / "build" / "cost" / "tests.json").write_text('{"stages": {}, "tests": {}, "cpu_total": 100.0, "exitstatus": 0}')
    x = _lib_rows(r)["cpu"]
    assert not x.met and x.measured == unmet.NOT_MEASURED and "tests.json names no commit" in x.where, x


def test_suite_run_first_then_the_committed_report_of_this_tree(proj):
    r, head = proj
    _committed(r, head, cpu=70.0)
    x = _lib_rows(r)["cpu"]
    assert x.met and x.measured == "70 CPU-s" and "no build/cost/tests.json" not in x.where, x
    _suite(r / "build", head, 21 * 95.0, 100.0)
    x = _lib_rows(r)["cpu"]
    assert not x.met and x.measured == "95 CPU-s", x
    _committed(r, head + "-dirty", cpu=70.0)            # the run is read first, whatever the report says
    assert _lib_rows(r)["cpu"].measured == "95 CPU-s"
    (r / "build" / "cost" / "tests.json").unlink()
    x = _lib_rows(r)["cpu"]
    assert not x.met and "a tree with uncommitted changes" in x.where and "it holds 70 CPU-s" in x.where, x


# ---- targets.toml ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("entry, cause", [
    (None, "docs/cost.json has no [[report]] entry saying which files it measured"),
    ('file = "docs/cost.json"\n', "'measured' must list paths inside the tree, got None"),
    ('file = "docs/cost.json"\nmeasured = []\n', "'measured' lists no path"),
    ('file = "docs/cost.json"\nmeasured = "."\n', "'measured' must list paths inside the tree"),
    ('file = "docs/cost.json"\nmeasured = ["/etc"]\n', "'measured' must list paths inside the tree"),
    ('file = "docs/cost.json"\nmeasured = ["../x"]\n', "'measured' must list paths inside the tree"),
    ('file = "docs/cost.json"\nmeasured = [":(exclude)uxel"]\n', "'measured' must list paths inside the tree"),
    ('file = "docs/cost.json"\nmeasured = ["."]\nwritten = [1]\n', "'written' must list paths inside the tree"),
    ('measured = ["."]\n', "every [[report]] needs its 'file'")])
def test_malformed_report_entry_stops_the_list(proj, entry, cause):
    r, head = proj
    text = TARGETS.split("[[target]]", 1)[1]
    (r / "targets.toml").write_text(("" if entry is None else "[[report]]\n" + entry) + "\n[[target]]" + text)
    _committed(r, head)
    with pytest.raises(FlowError) as e:
        _lib_rows(r)
    assert cause in str(e.value), str(e.value)


# ---- the planted fault ---------------------------------------------------------------------------------------

FAULT = HERE / "faults" / "unmet_any_tree.patch"


def test_a_copy_that_counts_any_report_counts_the_case(here, tmp_path):
    """tests/faults/unmet_any_tree.patch applied to a copy of uxel/: the copy lists the case's cost rows as met from
    docs/cost.json of another tree, and the pvt45 rows with the figures of a commit git cannot find."""
    copy = tmp_path / "copy"
    err = faultscan.apply_to_copy(FAULT, ROOT, "uxel", copy)
    assert not err, f"the patch does not apply: {err}"
    script = ("import sys, json\nfrom uxel import unmet\n"
              "rows = unmet.rows(sys.argv[1], sys.argv[2])\n"
              "print(json.dumps({r.id: [r.met, r.measured] for r in rows}))\n")
    r = subprocess.run([sys.executable, "-c", script, str(here), str(tmp_path / "build")], cwd=copy,
                       capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    assert r.returncode == 0, r.stderr[-2000:]
    got = json.loads(r.stdout)
    assert got["ci_cpu_per_cell"][0] and got["ci_wall_2core"][0], (got["ci_cpu_per_cell"], got["ci_wall_2core"])
    assert got["pvt45.uxel_cml2c_1"][1].endswith("corners"), got["pvt45.uxel_cml2c_1"]
    rows = _rows(here, tmp_path / "build")
    assert not rows["ci_cpu_per_cell"].met and rows["pvt45.uxel_cml2c_1"].measured == unmet.NOT_MEASURED


def test_the_patch_says_it_is_a_test_bug():
    head = FAULT.read_text().splitlines()[:3]
    assert any("deliberate test bug" in ln.lower() for ln in head), head
