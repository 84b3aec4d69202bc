#!/usr/bin/env python3
"""What CI costs: CPU and wall seconds per cell per step, per block-flow step and per test stage.

  python3 bench/cost.py [--label after] [--cpus 0,1]
        run the whole test suite (what .ci/run runs: python3 -m pytest -q tests) on the given CPUs
        (taskset -c), then record the run in docs/cost.json under the label and render docs/cost.md
  python3 bench/cost.py --collect BUILD --wall S --cpus 0,1 --label before --commit REV
        record a suite run that has already finished (its build/ folder and its wall seconds)
  python3 bench/cost.py --render
        docs/cost.md again from docs/cost.json (the tests check the committed page equal to this)

Run it in a clean clone: the run records the commit it measured (HEAD's full hash, -dirty when any file that is
not ignored has changes), and the unmet list counts it only while no file differs from that commit. The figures
come from the meters of the flow (uxel.proc: each tool's CPU read from the kernel's rusage of that child) in
build/<cell>/status.json, from the Liberty run's build/char/cost.json, the block's build/block/result.json and the
suite's build/cost/tests.json (every stage: a test file with its tests' set-up and tear-down, or a fixture's
set-up). CPU seconds are user + system. The unmet list (make unmet) reads the suite's own last run in build/ and
else the latest run here, each only when it measured this tree (targets.toml, [[report]]), against targets.toml's
CPU per cell and 2-core wall time.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

REPORT = ROOT / "docs" / "cost.json"
PAGE = ROOT / "docs" / "cost.md"
FLOW_STEPS = ["netlist", "layout", "drc", "lvs", "pex", "sim_tt", "sim_ss"]
CORNERS = ["tt", "ss", "ff"]


def _load(p):
    p = Path(p)
    return json.loads(p.read_text()) if p.exists() else None


def count_cpus(cpus):
    """The cores of a taskset -c list ("0,1", "0-3", "0-1,4"); SystemExit naming it when it is not one."""
    n = set()
    for part in cpus.split(","):
        m = re.fullmatch(r"(\d+)(?:-(\d+))?", part)
        if not m or (m.group(2) and int(m.group(2)) < int(m.group(1))):
            raise SystemExit(f"FAIL --cpus {cpus!r}: not a taskset -c list (0,1 or 0-3)")
        n.update(range(int(m.group(1)), int(m.group(2) or m.group(1)) + 1))
    return len(n)


def collect(build, wall, cpus, label, commit):
    """One run's figures from a finished suite run's build/ folder."""
    build = Path(build)
    tests = _load(build / "cost" / "tests.json")
    if tests is None:
        raise SystemExit(f"FAIL {build / 'cost' / 'tests.json'}: no record of a suite run (run the tests first)")
    cells = {}
    for st_path in sorted(build.glob("*/status.json")):
        cell = st_path.parent.name
        st = json.loads(st_path.read_text())
        # a step without its meter would read as 0 CPU-s in every sum: the record is refused instead
        blind = [k for k, v in st.items() if not isinstance(v.get("cpu"), (int, float))
                 or not isinstance(v.get("seconds"), (int, float))]
        if blind:
            raise SystemExit(f"FAIL {st_path}: steps {blind} have no cpu or seconds (not a metered run)")
        cells[cell] = {"steps": {k: [v["seconds"], v["cpu"]] for k, v in st.items()}}
    char = _load(build / "char" / "cost.json") or {}
    for cell, per in (char.get("cpu") or {}).items():
        cells.setdefault(cell, {"steps": {}})["char"] = {c: round(v, 2) for c, v in per.items()}
    by_cell = {}
    for nodeid, (w, c) in tests["tests"].items():
        param = nodeid.split("[", 1)[1].rstrip("]") if "[" in nodeid else ""
        hit = [n for n in cells if n == param or param.startswith(n + "-")]
        if hit:
            kind = nodeid.split("::")[1].split("[")[0]
            d = by_cell.setdefault(hit[0], {}).setdefault(kind, [0.0, 0.0])
            d[0] += w
            d[1] += c
    for cell, d in by_cell.items():
        cells[cell]["tests"] = {k: [round(v[0], 2), round(v[1], 2)] for k, v in d.items()}
    damage = {k: v for k, v in tests["tests"].items()
              if any(w in k.split("::")[-1] for w in ("catch", "damaged", "rejected"))}
    block = (_load(build / "block" / "result.json") or {}).get("cost", {})
    n = len([c for c in cells if (ROOT / "cells" / c).is_dir()])
    cpu = tests["cpu_total"]
    return {"label": label, "commit": commit, "date": date.today().isoformat(), "cpus": cpus,
            "cores": count_cpus(cpus) if cpus else os.cpu_count(), "wall_s": round(wall, 1),
            "cpu_s": round(cpu, 1), "cells_n": n, "cpu_per_cell_s": round(cpu / n, 1) if n else None,
            "cells": cells, "block": block, "stages": tests["stages"], "damage": damage}


# what changed between the runs, each with the accuracy it keeps (no check, corner, vector or tolerance dropped)
CUTS = [
    "- The kit DRC runs once on all cells (uxel/drc.py `run_batch`): every cell's abutment array with its lone "
    "copy, 40 um apart in one layout, the markers split back by array. The deck's start-up and its rule set cost "
    "as much for one small cell as for twenty. The same rules run on the same shapes; the damaged copy "
    "(Metal1 spacing) is caught in a batch beside a clean cell.",
    "- Identical parallel fingers are simulated as one device with m (uxel/pex.py `merge_parallel`; the kit's "
    "subckt hands m to PSP's mult): the converters' 100 devices become 34. Liberty: every entry within 0.0084 % "
    "of the finger-by-finger tables; no generated page changed. The re-simulation of the Liberty, the enable "
    "check, the bias checks and the offset Monte Carlo simulate the fingers one by one.",
    "- The family checks' amplitude sweep and DCD/power runs and the selector cap their transient step at 5 ps "
    "instead of 2 ps, and the flow's tt/ss bench at 2 ps instead of 1 ps; mean supply currents are time "
    "averages. Every changed figure in docs/ stayed within 1 % (largest: a DCD printed 13.2 -> 13.3 ps). The "
    "load table keeps 2 ps: its 20-80 % transitions of a few tens of ps need it.",
    "- Left alone: the Liberty runs' 2 ps cap. At 5 ps the fastest transitions (11 ps at ff) moved 7 % and "
    "delays 1.7 %, and 2.8 % still with a quadratic crossing; a window per slew row moved delays 1.2 % (the "
    "outputs have not quite settled); 1 ns of settling for the converters' CMOS outputs is too short at ss.",
]


# the re-simulation's test in tests/test_liberty.py, by its name now and in the runs recorded before it was renamed
RESIM = ("test_resimulated_arc_agrees_with_the_between_report", "test_resimulated_arc_within_10_percent")


def _f(v, nd=0):
    return "-" if v is None else f"{v:.{nd}f}"


def _cell_table(run):
    fam = sorted({k for c in run["cells"].values() for k in c["steps"] if k.startswith("x_")})
    head = (["cell"] + FLOW_STEPS + ["family checks"] + [f"char {c}" for c in CORNERS]
            + ["re-simulation", "other tests", "sum"])
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    tot_col = [0.0] * (len(head) - 1)
    for cell in sorted(run["cells"]):
        d = run["cells"][cell]
        st = d["steps"]
        row = [st.get(s, [0, None])[1] for s in FLOW_STEPS]
        fam_cpu = [(k[2:], st[k][1]) for k in fam if k in st]
        row.append(sum(v or 0 for _, v in fam_cpu) if fam_cpu else None)
        row += [d.get("char", {}).get(c) for c in CORNERS]
        t = d.get("tests", {})
        resim = next((t[k][1] for k in RESIM if k in t), None)
        other = sum(v[1] for k, v in t.items() if k not in RESIM) if t else None
        row += [resim, other]
        s = sum(v or 0 for v in row)
        row.append(s)
        for i, v in enumerate(row):
            tot_col[i] += v or 0
        fam_txt = ("" if not fam_cpu else " (" + ", ".join(f"{k} {_f(v)}" for k, v in fam_cpu) + ")")
        cells = [_f(v, 1) for v in row[:len(FLOW_STEPS)]] + [_f(row[len(FLOW_STEPS)], 1) + fam_txt] + \
            [_f(v, 1) for v in row[len(FLOW_STEPS) + 1:]]
        out.append(f"| {cell} | " + " | ".join(cells) + " |")
    out.append("| all cells | " + " | ".join(_f(v, 0) for v in tot_col) + " |")
    return out


def render():
    data = _load(REPORT)
    runs = data["runs"]
    order = sorted(runs, key=lambda k: (k != "before", k))
    lines = ["# What CI costs",
             "",
             "Written by `python3 bench/cost.py` (`make bench`) from a whole run of the test suite, as `.ci/run` runs "
             "it; "
             "do not edit. CPU seconds are user + system of every process the run started, each tool's read from "
             "the kernel's accounting of that process (uxel/proc.py), so they do not depend on what else the "
             "machine did; wall seconds do. `drc` is one kit DRC run that checks the cell alone and abutted.",
             "",
             "| run | commit | date | cores | wall (min) | CPU (CPU-min) | CPU per cell (CPU-s) |",
             "|---|---|---|---|---|---|---|"]
    for k in order:
        r = runs[k]
        lines.append(f"| {k} | {r['commit']} | {r['date']} | {r['cores']} (taskset -c {r['cpus']}) | "
                     f"{r['wall_s'] / 60:.1f} | {r['cpu_s'] / 60:.1f} | {_f(r['cpu_per_cell_s'])} |")
    for k in order:
        r = runs[k]
        lines += ["", f"## CPU-s per cell per step ({k}, {r['commit']})", "",
                  "Flow steps and family checks from the cells' sign-off (the suite's `results` fixture); char: "
                  "the Liberty regeneration per corner; re-simulation: one Liberty arc per cell re-run between index "
                  "points with the characterisation's own deck and measurement (an interpolation check; the entries "
                  "are compared with a separate bench in tests/test_lib_entries.py); "
                  "other tests: the tests named after the cell.", ""]
        lines += _cell_table(r)
        if r.get("block"):
            lines += ["", f"### The block flow ({k})", "", "| step | wall s | CPU-s |", "|---|---|---|"]
            for s, v in r["block"].items():
                lines.append(f"| {s} | {v['seconds']:.1f} | {v['cpu']:.1f} |")
        if r.get("damage"):
            lines += ["", f"### Damaged copies ({k})", "",
                      "Each test that builds a damaged copy and sees its check catch it. A damaged copy built in the "
                      "background (gdsedit.start) counts in the first test that waits for it.", "",
                      "| test | wall s | CPU-s |", "|---|---|---|"]
            for t, (w, c) in sorted(r["damage"].items()):
                lines.append(f"| {t} | {w:.1f} | {c:.1f} |")
        lines += ["", f"### Every stage of the suite ({k}), largest first", "",
                  "A stage is a test file (its tests' set-up, call and tear-down) or a fixture's set-up (the cells' "
                  "sign-off, the block flow, the Liberty regeneration, the damaged copies ...).", "",
                  "| stage | wall s | CPU-s |", "|---|---|---|"]
        for s, (w, c) in sorted(r["stages"].items(), key=lambda kv: -kv[1][1]):
            lines.append(f"| {s} | {w:.1f} | {c:.1f} |")
    lines += ["", "## What was cut, and the accuracy kept", ""] + CUTS
    last = runs[data["latest"]]
    lines += ["", f"CI average: {_f(last['cpu_per_cell_s'])} CPU-s a cell"]
    return "\n".join(lines) + "\n"


def write_page():
    PAGE.write_text(render())


def describe():
    """The commit the run measures (uxel.unmet.commit_of); 'unknown' outside a git work tree."""
    from uxel import unmet
    return unmet.commit_of(ROOT) or "unknown"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="bench/cost.py")
    ap.add_argument("--label", default="after")
    ap.add_argument("--cpus", default="0,1", help="taskset -c list for the suite run ('' for all)")
    ap.add_argument("--collect", default=None, help="a finished run's build/ folder")
    ap.add_argument("--wall", type=float, default=None, help="with --collect: the run's wall seconds")
    ap.add_argument("--commit", default=None, help="with --collect: the commit the run tested")
    ap.add_argument("--render", action="store_true")
    a = ap.parse_args(argv)
    if a.render:
        write_page()
        return 0
    if os.environ.get("UXEL_CELLS", "").strip():
        print(f"FAIL UXEL_CELLS={os.environ['UXEL_CELLS']!r} narrows the suite; the cost of a narrowed run is "
              "not the library's: unset it")
        return 1
    if a.collect:
        if a.wall is None:
            raise SystemExit("FAIL --collect needs --wall (the run's wall seconds)")
        suite = _load(Path(a.collect) / "cost" / "tests.json") or {}
        if suite.get("exitstatus") != 0:
            print(f"FAIL {Path(a.collect) / 'cost' / 'tests.json'}: the suite's exit status is "
                  f"{suite.get('exitstatus', 'not recorded')}, not 0; its cost is not recorded")
            return 1
        run = collect(a.collect, a.wall, a.cpus, a.label, a.commit or "unknown")
        build = Path(a.collect)
    else:
        cmd = [sys.executable, "-m", "pytest", "-q", "tests"]
        if a.cpus:
            cmd = ["taskset", "-c", a.cpus] + cmd
        env = dict(os.environ, PDK="ihp-sg13g2")
        print(f"cost: {' '.join(cmd)} (about 30 min on 2 cores)", flush=True)
        head = describe()                  # read as the run starts
        t0 = time.time()
        rc = subprocess.run(cmd, cwd=ROOT, env=env).returncode
        wall = time.time() - t0
        if rc != 0:
            print(f"FAIL the suite failed (exit {rc}); its cost is not recorded")
            return 1
        run = collect(ROOT / "build", wall, a.cpus, a.label, head)
        build = ROOT / "build"
    from uxel import tech
    if run["cells_n"] != len(tech.cell_names()):
        print(f"FAIL {build}: status of {run['cells_n']} of {len(tech.cell_names())} cells; its cost "
              "is not recorded")
        return 1
    data = _load(REPORT) or {"runs": {}}
    data["runs"][run["label"]] = run
    data["latest"] = run["label"]
    REPORT.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    write_page()
    print(f"cost: {run['label']}: wall {run['wall_s'] / 60:.1f} min on {run['cores']} cores, "
          f"{run['cpu_s'] / 60:.1f} CPU-min, {run['cpu_per_cell_s']} CPU-s a cell; wrote {REPORT} and {PAGE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
