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


import json  # noqa: E402
import subprocess  # noqa: E402
import time  # noqa: E402
from collections import defaultdict  # noqa: E402

# wall and CPU seconds (this process and every child it waited for) per stage: a test file, with the set-up
# and tear-down of its tests, or a fixture's set-up (the cells' sign-off, the block flow, the Liberty
# regeneration ...), which is taken out of the test that first asked for it
STAGES = defaultdict(lambda: [0.0, 0.0])
TESTS = {}                 # nodeid -> [wall, cpu] of set-up + call + tear-down, less fixture set-ups
_IN_FIXTURES = [0.0, 0.0]  # fixture set-up inside the test being run
# what the run is: when it started, the commit it measures (uxel.unmet.commit_of, read as it starts), how many
# tests were collected and deselected
RUN = {"t0": time.time(), "commit": None, "collected": None, "deselected": 0}


def _cpu():
    return flow.process_cpu()


def pytest_configure(config):
    """CI runs every cell: a narrowed run (UXEL_CELLS) is refused there, before any test starts."""
    if os.environ.get("UXEL_CELLS", "").strip() and os.environ.get("CI", "").strip():
        raise pytest.UsageError(f"UXEL_CELLS={os.environ['UXEL_CELLS']!r} narrows the suite to some cells; "
                                "CI runs every cell: unset UXEL_CELLS")
    from uxel import unmet
    RUN["t0"], RUN["commit"] = time.time(), unmet.commit_of(ROOT)


def pytest_deselected(items):
    RUN["deselected"] += len(items)


def pytest_collection_finish(session):
    RUN["collected"] = len(session.items)


def _whole(config):
    """True when this run is the whole suite as .ci/run runs it, else the words saying how it is narrowed."""
    why = []
    if os.environ.get("UXEL_CELLS", "").strip():
        why.append(f"UXEL_CELLS={os.environ['UXEL_CELLS']!r}")
    if [(config.invocation_params.dir / str(a).split("::")[0]).resolve() for a in config.args] != [ROOT / "tests"]:
        why.append(f"run on {' '.join(map(str, config.args))}, not tests")
    if RUN["deselected"]:
        why.append(f"{RUN['deselected']} tests deselected")
    if RUN["collected"] is None or len(TESTS) != RUN["collected"]:
        why.append(f"{len(TESTS)} of {RUN['collected']} collected tests ran")
    return "; ".join(why) or True


@pytest.fixture(scope="session")
def results(request):
    """Rebuild every cell from source and run every check, cells in parallel on all cores. (A session
    fixture's set-up does not pass through this file's pytest_fixture_setup: it times itself.) When the run
    holds a test of the regenerated Liberty, its characterisation starts as soon as the cells are built (see
    char_run)."""
    t0, c0 = time.time(), _cpu()
    res = flow.check_all(tech.cell_names())   # prints one line per cell as it finishes
    dt, dc = time.time() - t0, _cpu() - c0
    st = STAGES["fixture results (session): every cell built and checked"]
    st[0] += dt
    st[1] += dc
    _IN_FIXTURES[0] += dt
    _IN_FIXTURES[1] += dc
    if any("char_run" in getattr(it, "fixturenames", ()) for it in request.session.items):
        _start_char()
    return res


# the Liberty characterisation of every cell at the three corners into build/char/test_libs, as
# `python3 -m uxel.char --out build/char/test_libs` runs it: one child process, started once the cells are built,
# so that it runs beside the tests in between on the cores they leave idle (the single-threaded ones). Its
# figures and folders are its own: char.verify, which tests call meanwhile, simulates finger by finger in
# folders the characterisation does not use.
CHAR = {"proc": None, "t0": None}
CHAR_OUT = tech.BUILD / "char" / "test_libs"


def _start_char():
    if CHAR["proc"] is None:
        CHAR_OUT.mkdir(parents=True, exist_ok=True)
        log = open(tech.BUILD / "char" / "test_libs.out", "w")
        CHAR["t0"] = time.time()
        CHAR["proc"] = subprocess.Popen([sys.executable, "-m", "uxel.char", "--out", str(CHAR_OUT)], cwd=ROOT,
                                        stdout=log, stderr=subprocess.STDOUT)
        log.close()
    return CHAR["proc"]


@pytest.fixture(scope="session")
def char_run(results):
    """(exit status, printed lines, folder) of the characterisation started beside the tests (started here when
    the run did not start it). Its CPU, reaped here, counts in this fixture's stage; the stage's wall seconds are
    the wait only, and its own wall seconds since it started are printed in the stage's name."""
    t0, c0 = time.time(), _cpu()
    p = _start_char()
    rc = p.wait()
    dt, dc = time.time() - t0, _cpu() - c0
    st = STAGES[f"fixture char_run (session): the Liberty regenerated, beside the tests "
                f"({time.time() - CHAR['t0']:.0f} s since it started)"]
    st[0] += dt
    st[1] += dc
    _IN_FIXTURES[0] += dt
    _IN_FIXTURES[1] += dc
    lines = (tech.BUILD / "char" / "test_libs.out").read_text(errors="replace").splitlines()
    return rc, lines, CHAR_OUT


def pytest_sessionfinish(session, exitstatus):
    """A characterisation still running when the run ends (interrupted, or no test waited for it) is stopped."""
    p = CHAR["proc"]
    if p is not None and p.poll() is None:
        p.terminate()
        p.wait()


@pytest.fixture(scope="session")
def block_run():
    """The demonstration block in build/block (uxel/block.py), where the unmet list reads its figures; its page
    docs/block.md is left to `make block`. One run for tests/test_block.py and tests/test_constraints.py."""
    from uxel import block
    t0, c0 = time.time(), _cpu()
    res = block.run_flow(out=block.OUT, report=False)
    dt, dc = time.time() - t0, _cpu() - c0
    st = STAGES["fixture block_run (session): the demonstration block"]
    st[0] += dt
    st[1] += dc
    _IN_FIXTURES[0] += dt
    _IN_FIXTURES[1] += dc
    return res


@pytest.hookimpl(hookwrapper=True)
def pytest_fixture_setup(fixturedef, request):
    if fixturedef.scope == "session":      # the session's fixtures time themselves (see results)
        yield
        return
    t0, c0 = time.time(), _cpu()
    yield
    dt, dc = time.time() - t0, _cpu() - c0
    if dt > 0.05:
        st = STAGES[f"fixture {fixturedef.argname} ({fixturedef.scope}, {request.node.nodeid.split('::')[0]})"]
        st[0] += dt
        st[1] += dc
    _IN_FIXTURES[0] += dt
    _IN_FIXTURES[1] += dc


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    _IN_FIXTURES[:] = [0.0, 0.0]
    t0, c0 = time.time(), _cpu()
    yield
    dt, dc = time.time() - t0 - _IN_FIXTURES[0], _cpu() - c0 - _IN_FIXTURES[1]
    st = STAGES[item.nodeid.split("::")[0]]
    st[0] += dt
    st[1] += dc
    TESTS[item.nodeid] = [round(dt, 2), round(dc, 2)]


def _write_costs(stages, exitstatus, config):
    """build/cost/tests.json: the stage table, every test's cost, the suite's exit status, and what the run was (the
    commit it measured, whether it was the whole suite, its wall seconds, the cores it had, the cells), read by
    bench/cost.py and by the unmet list's cost rows."""
    out = tech.BUILD / "cost"
    out.mkdir(parents=True, exist_ok=True)
    (out / "tests.json").write_text(json.dumps({
        "stages": {k: [round(v[0], 2), round(v[1], 2)] for k, v in stages.items()},
        "tests": TESTS, "cpu_total": round(_cpu(), 2), "exitstatus": int(exitstatus),
        "commit": RUN["commit"], "whole": _whole(config), "wall_s": round(time.time() - RUN["t0"], 1),
        "cores": len(os.sched_getaffinity(0)), "cells_n": len(tech.cell_names())}, indent=1))


def pytest_terminal_summary(terminalreporter, exitstatus):
    w = terminalreporter
    if os.environ.get("UXEL_CELLS", "").strip():
        w.section("NARROWED RUN")
        w.line(f"UXEL_CELLS={os.environ['UXEL_CELLS']!r}: only these cells were built and checked; this run "
               "does not stand for the library", red=True, bold=True)
    if STAGES:
        w.section("time per stage: wall and CPU seconds (set-up of fixtures included)")
        w.line(f"{'wall':>8s} {'CPU':>8s}  stage")
        for k, (dt, dc) in sorted(STAGES.items(), key=lambda kv: -kv[1][1]):
            w.line(f"{dt:8.1f} {dc:8.1f}  {k}")
        w.line(f"{sum(v[0] for v in STAGES.values()):8.1f} {sum(v[1] for v in STAGES.values()):8.1f}  all stages; "
               f"this run's CPU in all {_cpu():.0f} s")
        _write_costs(STAGES, exitstatus, w.config)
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
