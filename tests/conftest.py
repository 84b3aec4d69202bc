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
    mod = sys.modules.get("test_damage_suite") or sys.modules.get("tests.test_damage_suite")
    if mod is not None and any("test_damage_suite" in k for k in STAGES):
        # every damage of the suite, caught only when its test saw the check's specific failure
        w.section("damaged copies")
        w.line(f"{'damage':58s} {'check':26s} caught")
        for key, dmg, chk in mod.DAMAGES:
            w.line(f"{dmg:58s} {chk:26s} {'yes' if mod.CAUGHT.get(key) else 'no' if key in mod.CAUGHT else 'no (not reached)'}")

    # the promises not yet kept, from the results this run left in build/ and the committed reports: every run
    # prints the list, the last line `unmet: N` (make unmet prints the same)
    from uxel import unmet
    w.section("unmet")
    try:
        lines = unmet.report()
    except tech.FlowError as e:
        lines = [f"unmet: FAIL {e}"]
    for ln in lines:
        w.line(ln)
