"""What CI costs (issue 16): the meters that count each tool's CPU, and the cost bench's committed report
(bench/cost.py writes docs/cost.json and renders docs/cost.md from it; no test times itself)."""
import importlib.util
import json
import sys
from pathlib import Path

import pytest
from pages import page_diff

from uxel import proc

ROOT = Path(__file__).resolve().parent.parent
# a child that burns a fixed number of loop turns, then prints the CPU seconds it used (user + system)
BURN = "import os\nfor i in range(3_000_000): pass\nt = os.times()\nprint(t.user + t.system)\n"


def _bench():
    spec = importlib.util.spec_from_file_location("cost_bench", ROOT / "bench" / "cost.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _burn(tmp_path, name):
    log = tmp_path / f"{name}.log"
    proc.run("test", [sys.executable, "-c", BURN], tmp_path, log)
    return float(log.read_text().split()[-1])


def test_meter_counts_a_tools_cpu(tmp_path):
    """The meter holds what the child says it used (the kernel's rusage of that child), not wall time."""
    with proc.metered() as m:
        own = _burn(tmp_path, "one")
    assert own > 0 and own <= m.m.tools <= own + 0.5, (own, m.m.tools)


def test_meter_counts_pool_workers_and_nests(tmp_path):
    """Tools run by proc.threads workers count in the meter of the thread that made the pool; a nested meter
    counts in its parent too."""
    with proc.metered() as outer:
        with proc.metered() as inner:
            with proc.threads(2) as ex:
                own = sum(ex.map(lambda k: _burn(tmp_path, f"w{k}"), range(2)))
    assert own <= inner.m.tools <= own + 1.0, (own, inner.m.tools)
    assert outer.m.tools == pytest.approx(inner.m.tools)


def test_a_meter_misses_a_plain_pool(tmp_path):
    """Damaged copy: a plain thread pool (not proc.threads) does not carry the meter, and the count drops."""
    from concurrent.futures import ThreadPoolExecutor
    with proc.metered() as m:
        with ThreadPoolExecutor(2) as ex:
            list(ex.map(lambda k: _burn(tmp_path, f"p{k}"), range(2)))
    assert m.m.tools == 0


def _page_diff(page, fresh):
    return page_diff("docs/cost.md", page, fresh, "docs/cost.json")


def test_cost_page_is_its_json_rendered():
    """docs/cost.md is what bench/cost.py renders from docs/cost.json, with a run before and after the cuts,
    and it ends with the CI average."""
    b = _bench()
    data = json.loads((ROOT / "docs" / "cost.json").read_text())
    assert {"before", data["latest"]} <= set(data["runs"])
    page = (ROOT / "docs" / "cost.md").read_text()
    assert _page_diff(page, b.render()) is None
    last = data["runs"][data["latest"]]
    assert page.rstrip("\n").splitlines()[-1] == f"CI average: {last['cpu_per_cell_s']:.0f} CPU-s a cell"
    for run in data["runs"].values():
        assert run["cpu_per_cell_s"] == pytest.approx(run["cpu_s"] / run["cells_n"], abs=0.05)


def test_damaged_cost_page_is_caught():
    b = _bench()
    page = (ROOT / "docs" / "cost.md").read_text()
    last = page.rstrip("\n").splitlines()[-1]
    n = int(last.split()[2])
    bad = page.replace(last, f"CI average: {n // 2} CPU-s a cell")
    msg = _page_diff(bad, b.render())
    assert msg and "is not the bench's rendering" in msg and f"{n // 2} CPU-s" in msg
    for bad in (page + "| extra | row |\n", page.rstrip("\n").rsplit("\n", 1)[0] + "\n"):
        assert _page_diff(bad, b.render()), bad[-200:]


def test_collect_without_a_suite_run_names_the_file(tmp_path):
    b = _bench()
    with pytest.raises(SystemExit) as e:
        b.collect(tmp_path, 1.0, "0,1", "x", "abc")
    assert str(e.value).startswith("FAIL ") and "tests.json" in str(e.value) and "no record" in str(e.value)
