import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
# every kit tool needs PDK=ihp-sg13g2; this machine's default PDK names another kit
os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("OMP_NUM_THREADS", "1")

from uxel import flow, tech  # noqa: E402


import time  # noqa: E402
from collections import defaultdict  # noqa: E402

STAGES = defaultdict(float)


@pytest.fixture(scope="session")
def results():
    """Rebuild every cell from source and run every check, cells in parallel on all cores."""
    t0 = time.time()
    res = flow.check_all(tech.cell_names())   # prints one line per cell as it finishes
    STAGES["cells: build + DRC + abutment + LVS + extraction + tt/ss + family checks"] += time.time() - t0
    return res


def pytest_runtest_logreport(report):
    if report.when == "call":
        STAGES[report.nodeid.split("::")[0]] += report.duration


def pytest_terminal_summary(terminalreporter):
    w = terminalreporter
    if STAGES:
        w.section("time per stage (s)")
        for k, v in STAGES.items():
            w.line(f"{v:8.1f}  {k}")
    mod = sys.modules.get("test_damaged") or sys.modules.get("tests.test_damaged")
    rows = getattr(mod, "ROWS", [])
    if rows:
        w.section("damaged copies")
        w.line(f"{'damage':42s} {'check':20s} caught")
        for dmg, chk, caught in rows:
            w.line(f"{dmg:42s} {chk:20s} {'yes' if caught else 'no'}")
