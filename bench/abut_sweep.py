#!/usr/bin/env python3
"""Every Uxel cell beside every cell of the kit's sg13g2_stdcell, in the kit's DRC: docs/abut_sweep.md.

  PDK=ihp-sg13g2 python3 bench/abut_sweep.py [--jobs N]

Each built cell (build/<cell>/<cell>.gds, from `make`) gets a row of its own (uxel.drc.kit_rows_layout) in which
it alternates with all 84 kit cells, each R0 and mirrored, spanning the cell's two rows: every kit cell's two
edges meet each of the cell's two edges. One kit DRC run (run_drc.py, full rule set, --no_density) per cell,
N cells at a time (default: every core). The flow's own check (make check) does the same with the kit cells
that come nearest the edges on each layer (uxel/kitedge.py), which costs a tenth of this; one run of this
sweep took 4,743 s summed over its 21 runs (docs/abut_sweep.md). The page names the commit, the command and the
date of the run.
"""
import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from uxel import drc, kitedge, tech  # noqa: E402

PAGE = ROOT / "docs" / "abut_sweep.md"
RUN = tech.BUILD / "abut_sweep"


def one(name, kits):
    gds = tech.BUILD / name / f"{name}.gds"
    t0 = time.time()
    try:
        res, lyrdb = drc.run_kit_rows({name: gds}, RUN / name, kits=kits)
        out = {"violations": res.get(name, {}), "stray": res.get(None, {}), "report": str(lyrdb)}
    except tech.FlowError as e:
        out = {"error": str(e)}
    out["seconds"] = round(time.time() - t0)
    print(f"{'ok  ' if not out.get('violations') and not out.get('stray') and 'error' not in out else 'FAIL'} "
          f"{name} ({out['seconds']} s)", flush=True)
    return name, out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    a = ap.parse_args(argv)
    kits = list(kitedge.kit_cells(kitedge.kit_layout()))
    cells = [n for n in tech.cell_names() if (tech.BUILD / n / f"{n}.gds").exists()]
    missing = [n for n in tech.cell_names() if n not in cells]
    if missing:
        print(f"FAIL not built (make first): {' '.join(missing)}")
        return 1
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    t0 = time.time()
    with ThreadPoolExecutor(max(1, a.jobs)) as ex:
        res = dict(ex.map(lambda n: one(n, kits), cells))
    wall = round(time.time() - t0)
    bad = [n for n, r in res.items() if r.get("violations") or r.get("stray") or "error" in r]
    lines = ["# Every Uxel cell beside every kit cell (kit DRC)", "",
             f"Run of {commit}, `PDK=ihp-sg13g2 python3 bench/abut_sweep.py --jobs {a.jobs}`, {date.today()}, "
             f"{wall} s wall.", "",
             f"Each of the {len(cells)} cells in a row with all {len(kits)} cells of sg13g2_stdcell, each R0 and "
             "mirrored (MY), spanning the cell's two rows (R0 below, MX above); the kit's run_drc.py, full rule "
             "set, --no_density, one run per cell (uxel/drc.py kit_rows_layout). The cell flipped (MX) beside "
             "the same pair is the same picture mirrored about its VDD rail. The cell alone is not judged here "
             "(make check does; see uxel_fill_1_alone in make unmet).", "",
             "| cell | violations beside a kit cell | s |", "|---|---|---|"]
    for n in cells:
        r = res[n]
        v = r.get("error") or ", ".join(f"{k}: {c}" for k, c in sorted({**r["violations"], **r["stray"]}.items()))
        lines.append(f"| {n} | {v or 'none'} | {r['seconds']} |")
    lines += ["", f"{len(cells) - len(bad)} of {len(cells)} cells clean beside every kit cell."
              + (f" Not clean: {' '.join(bad)}." if bad else ""), ""]
    PAGE.write_text("\n".join(lines))
    print(f"{PAGE}: {len(cells) - len(bad)} of {len(cells)} clean, {wall} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
