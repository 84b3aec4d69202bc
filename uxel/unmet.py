"""The one list of promises not yet kept: every target of the spec files against its latest measured figure.

  python3 -m uxel.unmet              (make unmet)    one line per miss, then `unmet: N`; exit 0
  python3 -m uxel.unmet --release    (make release)  the same, exit 1 while the list holds a row

Targets come from three kinds of spec file, and nowhere else:
  * targets.toml: the library's targets and the cells and reports it promises but has not built yet (the HBT
    ECL blocks, the receiver's offset, the converters' 45-corner sweep, the converters' front-end study), and
    the checks it owes and does not run yet;
  * cells/<cell>/spec.toml: each cell's promises (delay and swing at tt and ss, and the limits its family
    checks judge);
  * block/constraints.toml: the block's clock and its setup and hold slack at every corner it times.
Figures come from build/ (build/<cell>/status.json, build/block/result.json, build/cost/tests.json) and from the
committed reports that scripts write (docs/pvt45.json, docs/offset.md, docs/cost.json, docs/cml2c_study.json) and
from the characterisation's lib/between.json (regenerated equal in CI). A target with no measurement is unmet,
never met: in a clone with no build/ every figure that needs build/ is listed as not measured.

A committed report measures the tree it is read in only when it names a commit that git finds in this repository,
and none of the files it measured (its [[report]] entry in targets.toml: git pathspecs, the report itself and the
pages written with it left out) differs between that commit and the working tree, untracked files included. A
report naming no commit, a commit with uncommitted changes (-dirty), one git cannot find, or one whose files have
changed since is not a measurement: its rows are listed as not measured, with the figure it holds beside.
"""
import argparse
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from uxel import constraints
from uxel import spec as specmod
from uxel import tech
from uxel.tech import FlowError

NOT_BUILT, NOT_MEASURED = "not built", "not measured"


@dataclass
class Row:
    id: str
    what: str
    target: str
    measured: str
    where: str
    met: bool

    def line(self):
        return f"UNMET {self.id}: {self.what} - target {self.target}, measured {self.measured} ({self.where})"


def _num(v, digits):
    return f"{v:.{digits}f}"


def _bound(path, t, who):
    """(lo, hi, digits, unit) of a row with `min` and/or `max`; FlowError if it has neither or a non-number."""
    lo, hi = t.get("min"), t.get("max")
    for k, v in (("min", lo), ("max", hi)):
        if v is not None and (isinstance(v, bool) or not isinstance(v, (int, float))):
            raise FlowError(who, path, f"'{k}' must be a number, got {v!r}")
    if lo is None and hi is None:
        raise FlowError(who, path, "a figure needs 'min' or 'max'")
    return lo, hi, int(t.get("digits", 0)), t.get("unit", "")


def compare(value, lo, hi, digits=0, unit=""):
    """(met, target text, measured text) for one number against its bounds: met when lo <= value <= hi."""
    u = f" {unit}" if unit else ""
    target = " and ".join(([f">= {_num(lo, digits)}{u}"] if lo is not None else [])
                          + ([f"<= {_num(hi, digits)}{u}"] if hi is not None else []))
    if value is None:
        return False, target, NOT_MEASURED
    met = (lo is None or value >= lo) and (hi is None or value <= hi)
    nd = digits
    while not met and nd < 6 and any(b is not None and _num(value, nd) == _num(b, nd) for b in (lo, hi)):
        nd += 1                     # a miss that shows as its bound is shown with the digits that tell them apart
    return met, target, f"{_num(value, nd)}{u}"


def _rel(root, p):
    try:
        return str(Path(p).relative_to(root))
    except ValueError:
        return str(p)


# ---- targets.toml -------------------------------------------------------------------------------------

# ---- committed reports and the tree they measured -----------------------------------------------------------

HASH = re.compile(r"[0-9a-f]{7,40}")


def _git(root, *args):
    """(exit status, stdout, first line of stderr) of git in root; (None, '', cause) when git cannot be started."""
    try:
        r = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
    except OSError as e:
        return None, "", f"git cannot be started ({e.strerror or e})"
    return r.returncode, r.stdout, (r.stderr.strip().splitlines() or [""])[0]


def commit_of(root=tech.ROOT):
    """The commit a run in root measures: HEAD's full hash, with -dirty when any file that is not ignored differs
    from HEAD or is untracked; None when root is not a git work tree or git cannot tell."""
    rc, head, _ = _git(root, "rev-parse", "--verify", "-q", "HEAD^{commit}")
    if rc != 0:
        return None
    rc, st, _ = _git(root, "status", "--porcelain", "--untracked-files=all")
    if rc != 0:
        return None
    return head.strip() + ("-dirty" if st.strip() else "")


def tree_changes(root, commit, measured, leave_out=()):
    """None when `commit` (as a report names it) is a commit git finds in root's repository and no file of the
    pathspecs `measured`, but those in leave_out, differs between it and root's working tree (tracked or untracked,
    ignored files aside); else why the report is not a measurement of this tree."""
    if not isinstance(commit, str) or not commit:
        return "names no commit"
    if commit.endswith("-dirty"):
        return f"was measured on {commit[:-len('-dirty')][:7]}-dirty, a tree with uncommitted changes"
    if not HASH.fullmatch(commit):
        return f"names {commit!r}, not a commit hash"
    rc, top, err = _git(root, "rev-parse", "--show-toplevel")
    if rc is None:
        return f"cannot be tied to a tree: {err}"
    if rc != 0 or Path(top.strip()).resolve() != Path(root).resolve():
        return f"cannot be tied to a tree: {root} is not the top of a git work tree"
    rc, full, err = _git(root, "rev-parse", "--verify", "-q", f"{commit}^{{commit}}")
    if rc != 0:
        return f"names commit {commit}, which git cannot find in this repository"
    specs = ["--"] + list(measured) + [f":(exclude){x}" for x in leave_out]
    rc, diff, err = _git(root, "diff", "--name-only", "--no-renames", full.strip(), *specs)
    rc2, new, err2 = _git(root, "ls-files", "--others", "--exclude-standard", *specs)
    if rc != 0 or rc2 != 0:
        return f"cannot be tied to a tree: git diff against {commit} failed ({err or err2})"
    changed = sorted(set(diff.split()) | set(new.split()))
    if changed:
        return (f"measured commit {commit[:7]}; {len(changed)} of the files it measured changed since ("
                + ", ".join(changed[:3]) + (", ..." if len(changed) > 3 else "") + ")")
    return None


def report_entries(root, path):
    """{file: (measured pathspecs, files written with it)} of targets.toml's [[report]] rows; FlowError when one is
    malformed."""
    out = {}
    for e in specmod.read_toml(path, "targets").get("report") or []:
        f = e.get("file") if isinstance(e, dict) else None
        if not isinstance(f, str) or not f:
            raise FlowError("targets", path, f"every [[report]] needs its 'file', got {e!r}")
        lists = []
        for k in ("measured", "written"):
            v = e.get(k, [] if k == "written" else None)
            if not isinstance(v, list) or not all(isinstance(x, str) and x and not x.startswith(("/", ":"))
                                                  and ".." not in Path(x).parts for x in v):
                raise FlowError(f, path, f"'{k}' must list paths inside the tree, got {v!r}")
            lists.append(tuple(v))
        if not lists[0]:
            raise FlowError(f, path, "'measured' lists no path: a report measures some files")
        out[f] = (lists[0], (f,) + lists[1])
    return out


def stale(root, path, t, rel, commit):
    """None when the report rel, naming commit, measures this tree; else the words saying why it does not. A report a
    target reads with no [[report]] entry in targets.toml is a FlowError: nothing says what it measured."""
    ent = report_entries(root, path).get(rel)
    if ent is None:
        raise FlowError(t["id"], path, f"{rel} has no [[report]] entry saying which files it measured")
    why = tree_changes(root, commit, *ent)
    return None if why is None else f"{rel} {why}"


def _with_stale(why, figure):
    """The row's where when a report is not this tree's: why, and the figure it holds."""
    return why + (f"; it holds {figure}, not counted" if figure and figure != NOT_MEASURED else "")


def _part(root, t):
    """A promised cell or report: built when cells/<cell>/spec.toml exists, measured when its report exists."""
    if not (root / "cells" / t["cell"] / "spec.toml").exists():
        return [Row(t["id"], t["what"], "built and measured", NOT_BUILT, f"no cells/{t['cell']}/spec.toml", False)]
    rep = root / t["report"]
    ok = rep.exists()
    return [Row(t["id"], t["what"], "built and measured", "built, report present" if ok else NOT_MEASURED,
                t["report"] if ok else f"no {t['report']}", ok)]


def _check(root, t):
    """A check the library owes and does not run yet (a gap found while building another): open until `by`, the
    test file or folder that runs it, exists."""
    ok = (root / t["by"]).exists()
    return [Row(t["id"], t["what"], "run by a test", f"run by {t['by']}" if ok else "not run",
                t["by"] if ok else f"no {t['by']}", ok)]


def _rules(t, path):
    rules = t["rules"]
    if not isinstance(rules, list) or not rules or not all(isinstance(r, str) and r for r in rules):
        raise FlowError(t["id"], path, f"'rules' must be a list of rule names, got {rules!r}")
    return set(rules)


def _drc(root, t, path, build):
    """Kit DRC rules that a cell breaks alone (the lone copy of the flow's DRC, build/<cell>/status.json step
    drc): open while that step reports markers, met once it is clean. The flow stands the step unmet instead of
    failed only while every rule it reports is one of `rules` (drc_alone_known); any other rule fails it."""
    _rules(t, path)
    cell = t["cell"]
    st_path = build / cell / "status.json"
    where = _rel(root, st_path)
    rec = json.loads(st_path.read_text()).get("drc") if st_path.exists() else None
    if rec is None:
        return [Row(t["id"], t["what"], "no marker alone", NOT_MEASURED,
                    f"no {where}" if not st_path.exists() else f"no step drc in {where}", False)]
    v = (rec.get("detail") or {}).get("violations") or {}
    ok = bool(rec.get("ok"))
    measured = "none" if ok else (", ".join(f"{k} x{n}" for k, n in sorted(v.items())) or "not judged")
    return [Row(t["id"], t["what"], "no marker alone", measured, where if ok else f"drc: {rec.get('error')}", ok)]


def drc_alone_known(root=tech.ROOT):
    """{cell: (target id, {rule})}: the rules that targets.toml lists as broken by a cell alone (kind drc)."""
    path = Path(root) / "targets.toml"
    out = {}
    for t in specmod.read_toml(path, "targets").get("target") or []:
        if t.get("kind") == "drc" and isinstance(t.get("cell"), str) and "rules" in t:
            out[t["cell"]] = (t.get("id"), _rules(t, path))
    return out


def _offset(root, t, path):
    """The receiver's offset: the stage the committed offset report analyses must be one of `stage`'s cells, in a
    report of this tree (its first '(commit <hash>)')."""
    rep = root / t["report"]
    want = f"the input pair of {t['stage']}*"
    if not rep.exists():
        return [Row(t["id"], t["what"], want, NOT_MEASURED, f"no {t['report']}", False)]
    text = rep.read_text()
    m = re.search(r"^Stage: (\S+)", text, re.M)
    if not m:
        return [Row(t["id"], t["what"], want, NOT_MEASURED, f"{t['report']} names no 'Stage:'", False)]
    stage = m.group(1)
    c = re.search(r"\(commit (\S+?)\)", text)
    why = stale(root, path, t, t["report"], c.group(1) if c else None)
    if why:
        return [Row(t["id"], t["what"], want, NOT_MEASURED, _with_stale(why, f"the input pair of {stage}"), False)]
    return [Row(t["id"], t["what"], want, f"the input pair of {stage}", t["report"], stage.startswith(t["stage"]))]


# what a 45-corner report states it simulated when it ran on the cells' extraction (bench/pvt45_cml2c.py writes it;
# a run on another netlist, --netlist, names that netlist and measures no target)
PVT45_SOURCE = "build/<cell>/pex/<cell>.pex.spice (Magic extraction)"


def _pvt45(root, t, path):
    """The 45-corner bench's committed report: per cell, a figure `of` it (passing corners, or the worst delay
    of any output at one corner), under the conditions the target states."""
    rep = root / t["report"]
    lo, hi, digits, unit = _bound(path, t, t["id"])
    rows = []
    data = None
    if rep.exists():
        data, _ = _report(t["id"], rep, "a 45-corner report", lambda d: [
            (d["corners"], v["passing"], [(r["corner"], list(r["outputs"].values())) for r in v["runs"]])
            for v in d["cells"].values()])
    cond = {k: t[k] for k in ("input_mv", "rate_gbps", "load_ff") if k in t}
    if t["of"] not in ("passing", "worst_delay_ps"):
        raise FlowError(t["id"], path, f"'of' must be 'passing' or 'worst_delay_ps', got {t['of']!r}")
    if t["of"] == "worst_delay_ps" and "corner" not in t:
        raise FlowError(t["id"], path, "'of = worst_delay_ps' needs the 'corner' it is read at")
    if not isinstance(t["cells"], list) or not t["cells"]:
        raise FlowError(t["id"], path, f"'cells' must list cells, got {t['cells']!r}")
    old = stale(root, path, t, t["report"], data.get("commit")) if data is not None else None
    for cell in t["cells"]:
        rid, what = f"{t['id']}.{cell}", t["what"].format(cell=cell)
        where = f"{t['report']}" + (f", {data.get('date')}" if data else "")
        value, why = None, None
        if data is None:
            why = f"no {t['report']}"
        elif any(data.get(k) != v for k, v in cond.items()):
            why = f"{t['report']} ran at " + ", ".join(f"{k} {data.get(k)}" for k in cond) + ", not the target's"
        elif data.get("source") != PVT45_SOURCE:
            why = f"{t['report']} simulated {data.get('source')!r}, not the cells' extraction ({PVT45_SOURCE})"
        elif cell not in data.get("cells", {}):
            why = f"{cell} not in {t['report']}"
        elif t["of"] == "passing":
            value = data["cells"][cell]["passing"]
            where += f", of {data['corners']} corners"
        else:
            run = [r for r in data["cells"][cell]["runs"] if r["corner"] == t["corner"]]
            d = [o.get("worst_delay_ps") for o in run[0]["outputs"].values()] if run else [None]
            if None in d or not d:
                why = f"{cell} at {t['corner']}: no delay in {t['report']} ({run[0]['why'] if run else 'no run'})"
            else:
                value = max(d)
                where += f", {t['corner']}"
        met, target, measured = compare(value, lo, hi, digits, unit)
        if old and not why:
            met, why, measured = False, _with_stale(old, measured), NOT_MEASURED
        rows.append(Row(rid, what, target, measured, why or where, met))
    return rows


def _report(tid, rep, what, pick):
    """(the JSON report at rep, pick(it)); one FlowError naming the file when it is not JSON or lacks what pick reads."""
    try:
        data = json.loads(rep.read_text())
        return data, pick(data)
    except (ValueError, KeyError, TypeError, AttributeError) as e:
        raise FlowError(tid, rep, f"not {what} ({type(e).__name__}: {e})") from None


STUDY_OF = ("passing", "delay_ps", "current_ua", "area_um2")


def _study(root, t, path):
    """The front-end study's committed report (bench/cml2c_study.py, docs/cml2c_study.json): a figure of the
    sizing it names as its winner, before layout. `passing`, `delay_ps` (worst edge, tt 1.20 V 25 C) and
    `current_ua` (tt, 5 Gb/s) are read at the target's `caps` (lumped-capacitor scale) and `input_mv` (S);
    `area_um2` is the estimate."""
    lo, hi, digits, unit = _bound(path, t, t["id"])
    if t["of"] not in STUDY_OF:
        raise FlowError(t["id"], path, f"'of' must be one of {', '.join(STUDY_OF)}, got {t['of']!r}")
    cond = None
    if t["of"] != "area_um2":
        if not all(isinstance(t.get(k), (int, float)) and not isinstance(t.get(k), bool) for k in ("caps", "input_mv")):
            raise FlowError(t["id"], path, f"'of = {t['of']}' needs the numbers 'caps' and 'input_mv' it is read at")
        cond = f"x{t['caps']:g}_{t['input_mv']:g}"
    rep = root / t["report"]
    value, where = None, t["report"]
    if not rep.exists():
        where = f"no {t['report']}"
    else:
        _, (win, f) = _report(t["id"], rep, "a study report with a winner", lambda d: (
            d["winner"], d["candidates"][d["winner"]["candidate"]][d["winner"]["label"]]))
        where = f"{t['report']}, {win['candidate']} {win['label']}, {f.get('date')}"
        if cond is None:
            value = f.get("area_um2")
        elif t["of"] == "passing":
            value = f.get("passing", {}).get(cond)
        else:
            value = f.get("tt", {}).get(cond, {}).get(t["of"])
        if cond is not None:
            where += f", caps {cond.split('_')[0]}, S = {t['input_mv']:g} mV"
            if value is None:
                where += " (not run there)"
        old = stale(root, path, t, t["report"], f.get("commit"))
        if old:
            return [Row(t["id"], t["what"], compare(None, lo, hi, digits, unit)[1], NOT_MEASURED,
                        _with_stale(old, compare(value, lo, hi, digits, unit)[2]), False)]
    met, target, measured = compare(value, lo, hi, digits, unit)
    return [Row(t["id"], t["what"], target, measured, where, met)]


COST_OF = ("cpu_per_cell_s", "wall_s")


SUITE_RUN = "build/cost/tests.json"


def _suite_run(root, build, t, path):
    """(figure, where, None) of the test suite's own last run in build/ (tests/conftest.py writes
    build/cost/tests.json), or (None, None, why it does not measure this target)."""
    p = build / "cost" / "tests.json"
    name = _rel(root, p)
    if not p.exists():
        return None, None, f"no {name}"
    data, _ = _report(t["id"], p, "a record of a suite run", lambda d: (float(d["cpu_total"]), d["exitstatus"]))
    if "commit" not in data:        # written before a run recorded the tree it measured
        return None, None, f"{name} names no commit (a suite run recorded before runs named their tree)"
    _, run = _report(t["id"], p, "a record of a suite run", lambda d: (
        d["commit"], d["whole"], d["exitstatus"], float(d["cpu_total"]), float(d["wall_s"]), int(d["cores"]),
        int(d["cells_n"])))
    commit, whole, status, cpu, wall, cores, cells = run
    ent = report_entries(root, path).get(t["report"])
    if ent is None:
        raise FlowError(t["id"], path, f"{t['report']} has no [[report]] entry saying which files it measured")
    if whole is not True:
        return None, None, f"{name} is not a run of the whole suite ({whole})"
    if status != 0:
        return None, None, f"{name}: the suite failed (exit {status})"
    why = tree_changes(root, commit, *ent)
    if why:
        return None, None, f"{name} {why}"
    if "cores" in t and cores != t["cores"]:
        return None, None, f"{name} ran on {cores} cores, not the target's {t['cores']}"
    if cells <= 0:
        return None, None, f"{name} counted {cells} cells"
    value = {"cpu_per_cell_s": cpu / cells, "wall_s": wall}[t["of"]]
    return value, (f"{name}, this tree's suite run at {commit[:7]} on {cores} cores, {cpu:.0f} CPU-s over "
                   f"{cells} cells"), None


def _cost(root, t, path, build):
    """What CI costs: the test suite's own last run in build/ when it is a whole run of this tree (on the target's
    `cores`, if it states them); else the cost bench's committed report (bench/cost.py, docs/cost.json), its
    latest run, when that run measured this tree."""
    lo, hi, digits, unit = _bound(path, t, t["id"])
    if t["of"] not in COST_OF:
        raise FlowError(t["id"], path, f"'of' must be one of {', '.join(COST_OF)}, got {t['of']!r}")
    value, where, why_suite = _suite_run(root, build, t, path)
    if value is not None:
        met, target, measured = compare(value, lo, hi, digits, unit)
        return [Row(t["id"], t["what"], target, measured, where, met)]
    rep = root / t["report"]
    if not rep.exists():
        where = f"{why_suite}; no {t['report']}"
    else:
        data, run = _report(t["id"], rep, "a cost report", lambda d: d["runs"][d["latest"]])
        where = f"{t['report']}, run '{data['latest']}' of {run.get('commit')} on {run.get('cores')} cores"
        old = stale(root, path, t, t["report"], run.get("commit"))
        if old:
            where = f"{why_suite}; " + _with_stale(old, compare(run.get(t["of"]), lo, hi, digits, unit)[2])
        elif "cores" in t and run.get("cores") != t["cores"]:
            where = f"{why_suite}; {where}, not the target's {t['cores']}"
        else:
            value = run.get(t["of"])
    met, target, measured = compare(value, lo, hi, digits, unit)
    return [Row(t["id"], t["what"], target, measured, where, met)]


def _between(root, t, path):
    """The Liberty tables between their index points (lib/between.json, written by the characterisation and
    regenerated equal in CI): one row per CML cell, met when at no corner a delay or transition table read at
    the centre of a square of index points is further from the simulation there than max_pct % and max_ps ps,
    and no output wave passes a threshold more than once. A cell missing from the report, or a report judged at
    another limit, is not measured."""
    from uxel.char import CORNERS as LIB_CORNERS
    lim = []
    for k in ("max_pct", "max_ps"):
        v = t.get(k)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
            raise FlowError(t["id"], path, f"'{k}' must be a positive number, got {v!r}")
        lim.append(float(v))
    target = f"every table within {lim[0]:g} % or {lim[1]:g} ps, each wave through each threshold once"
    rep = root / t["report"]
    data = None
    if rep.exists():
        data, _ = _report(t["id"], rep, "a report of the tables between index points",
                          lambda d: [(c["cell"], c["corner"], c["compared"], c["off"], c["multi"]) for c in d["cells"]]
                          + [float(d["limit"]["pct"]), float(d["limit"]["ps"])])
    rows = []
    for sp in sorted((root / "cells").glob("*/spec.toml")):
        cell = sp.parent.name
        if specmod.load(cell, sp)["kind"] != "cml":
            continue
        what = t["what"].replace("{cell}", cell)
        rid = f"{t['id']}.{cell}"
        if data is None:
            rows.append(Row(rid, what, target, NOT_MEASURED, f"no {t['report']}", False))
            continue
        if [float(data["limit"]["pct"]), float(data["limit"]["ps"])] != lim:
            rows.append(Row(rid, what, target, NOT_MEASURED, f"{t['report']} is judged at {data['limit']['pct']} % "
                            f"or {data['limit']['ps']} ps, not the target's", False))
            continue
        ents = [c for c in data["cells"] if c["cell"] == cell]
        missing = [k for k in LIB_CORNERS if k not in {c["corner"] for c in ents}]
        if missing:
            rows.append(Row(rid, what, target, NOT_MEASURED, f"{t['report']} has no {', '.join(missing)} entry",
                            False))
            continue
        off = [(c["corner"], r) for c in ents for r in c["off"]]
        multi = sum(len(c["multi"]) for c in ents)
        n = sum(c["compared"] for c in ents)
        words = [f"{len(off)} of {n} figures off"]
        if off:
            k, w = max(off, key=lambda x: abs(x[1]["err_pct"]))
            words[0] += (f" (worst {w['kind']} {w['arc']} {w['err_pct']:+.1f} % at {k}, {w['slew_ps']:g} ps, "
                         f"{w['load_ff']:g} fF: table {w['table_ps']:g} ps, simulation {w['sim_ps']:g} ps)")
        if multi:
            words.append(f"{multi} points where a wave passes a threshold more than once")
        rows.append(Row(rid, what, target, ", ".join(words), t["report"], not off and not multi))
    return rows


KINDS = {"part": (("cell", "report"), _part), "check": (("by",), _check), "offset": (("report", "stage"), _offset),
         "pvt45": (("report", "cells", "of"), _pvt45), "cost": (("report", "of"), _cost),
         "study": (("report", "of"), _study), "drc": (("cell", "rules"), _drc),
         "between": (("report", "max_pct", "max_ps"), _between)}


# the kinds whose figures come from a committed report: each such report needs its [[report]] row
REPORT_KINDS = ("offset", "pvt45", "cost", "study")


def library_rows(root, build=None):
    build = Path(build) if build is not None else root / "build"
    path = root / "targets.toml"
    d = specmod.read_toml(path, "targets")
    rows, seen = [], set()
    targets = d.get("target")
    if not isinstance(targets, list) or not targets:
        raise FlowError("targets", path, "no [[target]] rows")
    for t in targets:
        tid = t.get("id")
        if not isinstance(tid, str) or not tid or tid in seen:
            raise FlowError("targets", path, f"every [[target]] needs its own string 'id', got {tid!r}")
        seen.add(tid)
        kind = t.get("kind")
        if kind not in KINDS:
            raise FlowError(tid, path, f"'kind' must be one of {sorted(KINDS)}, got {kind!r}")
        need, fn = KINDS[kind]
        missing = [k for k in ("what",) + need if k not in t]
        if missing:
            raise FlowError(tid, path, f"a '{kind}' target needs {', '.join(missing)}")
        rows += (fn(root, t, path, build) if kind in ("drc", "cost") else
                 fn(root, t, path) if kind in ("pvt45", "study", "between", "offset") else fn(root, t))
        # also when the report is missing: what it would measure is stated before it is written
        if kind in REPORT_KINDS and t["report"] not in report_entries(root, path):
            raise FlowError(tid, path, f"{t['report']} has no [[report]] entry saying which files it measured")
    return rows


# ---- cells/<cell>/spec.toml ---------------------------------------------------------------------------

def cell_rows(root, build):
    """Each cell's promises: delay (and swing, for CML outputs) at tt and ss from the flow's simulations, and
    each family check of [checks] extra, from build/<cell>/status.json."""
    rows = []
    for sp in sorted((root / "cells").glob("*/spec.toml")):
        cell = sp.parent.name
        s = specmod.load(cell, sp)
        st_path = build / cell / "status.json"
        st = json.loads(st_path.read_text()) if st_path.exists() else None
        where = _rel(root, st_path)
        figs = []
        if s["kind"] == "cml":
            for corner in tech.CORNERS:
                figs.append((f"delay_{corner}", f"{cell} delay at {corner}", f"sim_{corner}", "max_delay_ps",
                             None, s["delay"]["max_ps"], "ps"))
                if s["pins"]["cml_out"]:
                    figs.append((f"swing_{corner}", f"{cell} differential swing at {corner}", f"sim_{corner}",
                                 "min_swing_mv", s["swing"]["min_diff_mv"], None, "mV"))
        for fid, what, step, key, lo, hi, unit in figs:
            rec = (st or {}).get(step)
            detail = (rec or {}).get("detail")
            value = detail.get(key) if isinstance(detail, dict) else None
            # the figure as the check judged it (unrounded), where the step holds it
            judged = detail.get("judged") if isinstance(detail, dict) else None
            if isinstance(judged, dict) and key in judged:
                value = judged[key]
            met, target, measured = compare(value, lo, hi, 1, unit)
            why = (f"no {where}" if st is None else f"no step {step} in {where}" if rec is None
                   else f"{step}: {rec.get('error')}" if value is None else where)
            rows.append(Row(f"{cell}.{fid}", what, target, measured, why, met))
        for entry in specmod.extra_checks(s):
            step = "x_" + entry.split(":")[1]
            rec = (st or {}).get(step)
            what = f"{cell} family check {entry} against the limits of cells/{cell}/spec.toml"
            if rec is None:
                rows.append(Row(f"{cell}.{step[2:]}", what, "pass", NOT_MEASURED,
                                f"no {where}" if st is None else f"no step {step} in {where}", False))
            else:
                rows.append(Row(f"{cell}.{step[2:]}", what, "pass", "pass" if rec.get("ok") else
                                f"FAIL: {rec.get('error')}", where, bool(rec.get("ok"))))
    return rows


# ---- block/constraints.toml ---------------------------------------------------------------------------

def block_rows(root, build):
    c = constraints.load(root)
    res_path = build / "block" / "result.json"
    res = json.loads(res_path.read_text()) if res_path.exists() else None
    where = _rel(root, res_path)
    rows = []
    for corner in c["corners"]:
        for kind in ("setup", "hold"):
            what = f"uxel_demo {kind} slack at {corner}, clock {c['period_ns']} ns"
            value, why = None, None
            if res is None:
                why = f"no {where}"
            elif res.get("clock_ns") != c["period_ns"]:
                why = f"{where} timed at clock {res.get('clock_ns')} ns, not the stated {c['period_ns']} ns"
            elif not isinstance(res.get(f"sta_{corner}"), dict):
                why = f"no {corner} timing in {where}"
            else:
                value = res[f"sta_{corner}"].get(f"{kind}_ns")
                why = where if value is not None else f"{corner} {kind} slack unread in {where}"
            met, target, measured = compare(value, c[f"{kind}_min_ns"], None, 3, "ns")
            rows.append(Row(f"block.{kind}_{corner}", what, target, measured, why, met))
        rows.append(_limits_row(c, res, where, corner))
    return rows


LIMIT_KEYS = ("max_fanout", "max_transition_ns", "max_capacitance_pf")


def _limits_row(c, res, where, corner):
    """block.limits_<corner>: met when no pin is past a limit of [limits] (or its Liberty's tighter one) in the
    block's STA at that corner, timed with the stated limits."""
    what = (f"uxel_demo pins past a limit at {corner}: fanout {c['max_fanout']}, transition "
            f"{c['max_transition_ns']} ns, capacitance {c['max_capacitance_pf']} pF, or the pin's Liberty limit")
    s = res.get(f"sta_{corner}") if res is not None else None
    used = (res or {}).get("constraints") or {}
    if res is None:
        return Row(f"block.limits_{corner}", what, "0 violations", NOT_MEASURED, f"no {where}", False)
    if any(used.get(k) != c[k] for k in LIMIT_KEYS):
        return Row(f"block.limits_{corner}", what, "0 violations", NOT_MEASURED,
                   f"{where} judged other limits: {', '.join(f'{k} {used.get(k)}' for k in LIMIT_KEYS)}", False)
    if not isinstance(s, dict) or not isinstance(s.get("limits"), dict):
        return Row(f"block.limits_{corner}", what, "0 violations", NOT_MEASURED, f"no {corner} limits in {where}", False)
    if set(s["limits"]) != set(constraints.LIMIT_KINDS):
        return Row(f"block.limits_{corner}", what, "0 violations", NOT_MEASURED,
                   f"{corner} limits in {where} lack {sorted(set(constraints.LIMIT_KINDS) - set(s['limits']))}", False)
    bad = [(k, v) for k, v in s["limits"].items() if v["violators"]]
    n = sum(len(v["violators"]) for _k, v in bad)
    pins = {p for _k, v in bad for p, *_r in v["violators"]}
    measured = f"{n} violations" + ("" if not bad else f" at {len(pins)} pins: " + "; ".join(
        f"{constraints.LIMIT_KINDS[k]} " + ", ".join(f"{p} {val:g} > {lim:g}" for p, lim, val, _s in v["violators"][:3])
        for k, v in bad))
    return Row(f"block.limits_{corner}", what, "0 violations", measured, where, n == 0)


def rows(root=tech.ROOT, build=None):
    """Every target with its measurement (met or not), library first, then cells, then the block."""
    root = Path(root)
    build = Path(build) if build is not None else root / "build"
    return library_rows(root, build) + cell_rows(root, build) + block_rows(root, build)


def unmet(root=tech.ROOT, build=None):
    return [r for r in rows(root, build) if not r.met]


def report(root=tech.ROOT, build=None):
    """The printed list: one line per miss, the last line `unmet: N`."""
    miss = unmet(root, build)
    return [r.line() for r in miss] + [f"unmet: {len(miss)}"]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m uxel.unmet")
    ap.add_argument("--release", action="store_true", help="exit 1 while the list holds a row")
    ap.add_argument("--root", default=str(tech.ROOT), help="the tree whose targets and reports are read (this one)")
    ap.add_argument("--build", default=None, help="the build folder read (ROOT/build)")
    a = ap.parse_args(argv)
    try:
        lines = report(Path(a.root), a.build)
    except FlowError as e:
        print(f"unmet: FAIL {e}")
        return 2
    print("\n".join(lines))
    if a.release and len(lines) > 1:
        print(f"release: refused, {len(lines) - 1} targets unmet")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
