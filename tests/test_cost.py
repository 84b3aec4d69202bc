"""What CI costs: the meters that count each tool's CPU, and the cost bench's committed report
(bench/cost.py writes docs/cost.json and renders docs/cost.md from it; no test times itself)."""
import importlib.util
import json
import sys
from pathlib import Path

import pytest
from pages import page_diff

from uxel import pex, proc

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


# ---- parallel fingers merged for simulation (uxel.pex.merge_parallel) ---------------------------------------
M = "sg13_lv_nmos"
FINGER = f"X1 a g b VSS {M} ad=0.19p pd=1.38u as=0.1p ps=0.9u w=1u l=0.13u"


def test_merge_identical_and_flipped_fingers():
    """Same nets and sizes: one line with m; drain and source exchanged with their areas and perimeters:
    the same device (the model is symmetric); anything else different stays apart."""
    flipped = f"X2 b g a VSS {M} ad=0.1p pd=0.9u as=0.19p ps=1.38u w=1u l=0.13u"
    same = FINGER.replace("X1", "X3")
    other_w = FINGER.replace("X1", "X4").replace("w=1u", "w=2u")
    flipped_bad = f"X5 b g a VSS {M} ad=0.19p pd=1.38u as=0.1p ps=0.9u w=1u l=0.13u"   # areas not exchanged
    res = "X6 a b VSS rppd w=0.5u l=2u"
    text = "\n".join([".subckt c a b g VSS", FINGER, flipped, same, other_w, flipped_bad, res, res.replace("X6", "X7"),
                      ".ends"]) + "\n"
    out = pex.merge_parallel(text).splitlines()
    assert out[1] == FINGER + " m=3", out
    assert out[2:6] == [other_w, flipped_bad, res, res.replace("X6", "X7")], out
    assert pex.merge_parallel("\n".join(out) + "\n") == "\n".join(out) + "\n", "merging twice changes nothing"


def _op(cell, netlist, run_dir, name):
    """DC operating point of the cell from netlist: ZP, ZN and the supply current."""
    from uxel import sim, tech
    from uxel.schematic import subckt_pins
    run_dir.mkdir(parents=True, exist_ok=True)
    sim.spiceinit(run_dir)
    k = tech.kit_tech() / "ngspice" / "models"
    pins = subckt_pins(netlist, cell)
    nodes = {"VSS": "0", "VDD": "vdd", "AP": "ap", "AN": "an", "ZP": "zp", "ZN": "zn", "VBN": "vbn"}
    deck = [f"* {cell} {name}", f".lib {k / 'cornerMOSlv.lib'} mos_tt", f".lib {k / 'cornerRES.lib'} res_typ",
            f".include {netlist}", ".option rshunt=1e12", "VDD vdd 0 1.2", "VAP ap 0 1.2", "VAN an 0 1.0",
            "IREF vdd vbn 50u",
            "XMREF vbn vbn 0 0 sg13_lv_nmos w=1.8u l=0.5u ng=1 m=1",
            f"X1 {' '.join(nodes[p] for p in pins)} {cell}",
            ".control", "op", "echo ROW $&v(zp) $&v(zn) $&i(vdd)", ".endc", ".end"]
    (run_dir / f"{name}.cir").write_text("\n".join(deck) + "\n")
    proc.run(cell, [tech.tool("ngspice"), "-b", f"{name}.cir"], run_dir, run_dir / f"{name}.log")
    row = [ln for ln in (run_dir / f"{name}.log").read_text().splitlines() if ln.startswith("ROW ")]
    return [float(x) for x in row[-1].split()[1:]]


def merge_differs(fingers, merged):
    """None when the merged netlist's operating point is the fingers' (within 1e-5, the printed digits), else why."""
    bad = [(n, a, b) for n, a, b in zip(("ZP", "ZN", "I(VDD)"), fingers, merged) if abs(a - b) > 1e-5 * abs(a)]
    return None if not bad else "merged fingers simulate another circuit: " + ", ".join(
        f"{n} {a:.6g} (fingers) vs {b:.6g} (merged)" for n, a, b in bad)


def test_merged_fingers_simulate_the_same_cell(results, tmp_path):
    """uxel_cmlbuf_4 (24 fingers, 6 devices merged): the same operating point; a damaged merge that loses the
    m of its tail is caught."""
    from uxel import tech
    cell = "uxel_cmlbuf_4"
    assert results[cell]["pex"]["ok"]
    src = tech.BUILD / cell / "pex" / f"{cell}.pex.spice"
    text = pex.merge_parallel(src.read_text())
    assert text.count(" m=") >= 3
    (tmp_path / "m.spice").write_text(text)
    fingers = _op(cell, src, tmp_path, "fingers")
    assert merge_differs(fingers, _op(cell, tmp_path / "m.spice", tmp_path, "merged")) is None
    tail = next(ln for ln in text.splitlines() if " VBN " in ln and " m=" in ln)
    (tmp_path / "bad.spice").write_text(text.replace(tail, tail.rsplit(" m=", 1)[0]))
    msg = merge_differs(fingers, _op(cell, tmp_path / "bad.spice", tmp_path, "bad"))
    assert msg and "merged fingers simulate another circuit" in msg and "I(VDD)" in msg, msg
