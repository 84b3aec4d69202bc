"""The extracted-netlist check's two gates (cells/<cell>/spec.toml [swing] min_diff_mv and [delay] max_ps, judged
in uxel/sim.py `check`) at their limits.

- The case c-gate-limits (tests/fixtures/c-gate-limits/limits.toml): each entry's figures made into a buffer's
  waves (tests/logic_bench.py: output edges crossing zero at the stated delays and settling at the stated
  differential levels) and run through sim.check, the simulation and the Verilog model replaced; the verdict must
  be the entry's. Entries with several edges also run reversed. The entry over both corners runs the check at tt
  and at ss, in both assignments, and its two records go through the unmet list's cell rows: only the corner
  past its limit is listed.
- Beyond the case: a figure past its limit by less than it is shown (a swing 0.04 mV under 200 mV shows as 200.0;
  a delay 0.004 ps over 50 ps shows as 50.0) fails, the promise itself passes; the message and the unmet row show
  the digits that tell the figure from the limit.
- tests/faults/sim_gates_loosened.patch (swing judged past 0.9 x its promise, delay past 1.1 x) applied to a copy
  of uxel/: the copy passes entries that the case says fail.
Plain numbers only: nothing is simulated and no cell is built.
"""
import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import faultscan
from logic_bench import buf_wave, check, spec_of
from uxel import tech, unmet

HERE = Path(__file__).resolve().parent
CASE = tomllib.loads((HERE / "fixtures" / "c-gate-limits" / "limits.toml").read_text())["gate"]
ITEMS = [g for g in CASE if g["kind"] in ("swing", "delay")]
CORNERS = [g for g in CASE if g["kind"] == "both corners"]
FAULT = HERE / "faults" / "sim_gates_loosened.patch"


def inputs(kind, items, limit):
    """(waves, spec, vectors) of a buffer whose output edges carry items: swings (mV) with every edge 20 ps, or
    delays (ps) with every level 300 mV; the level before the first edge 400 mV. The other gate well clear."""
    seq = [(i % 2,) for i in range(len(items) + 1)]
    if kind == "swing":
        return buf_wave(seq, [20.0] * len(items), items, start_mv=400.0), spec_of(100, limit), seq
    return buf_wave(seq, items, [300.0] * len(items), start_mv=400.0), spec_of(limit, 200), seq


def _id(g):
    return f"{g['kind']}-{'-'.join(f'{x:g}' for x in g.get('swings_mv', g.get('delays_ps', [])))}"


def test_the_case_has_each_kind_on_each_side():
    got = {(g["kind"], g["expected"], len(g.get("swings_mv", g.get("delays_ps", [])))) for g in ITEMS}
    assert got == {(k, e, n) for k in ("swing", "delay") for e, n in (("fail", 1), ("pass", 1), ("fail", 3))}, got
    assert len(CORNERS) == 1 and len(ITEMS) + len(CORNERS) == len(CASE), [g["kind"] for g in CASE]


@pytest.mark.parametrize("g", ITEMS, ids=_id)
def test_case_entry_verdict(g, tmp_path, monkeypatch):
    kind = g["kind"]
    items = g["swings_mv"] if kind == "swing" else g["delays_ps"]
    limit = g["limit_mv"] if kind == "swing" else g["limit_ps"]
    orders = [items, items[::-1]] if len(set(items)) > 1 else [items]
    for n, xs in enumerate(orders):
        w, spec, seq = inputs(kind, xs, limit)
        r = check(tmp_path / str(n), monkeypatch, w, spec, seq=seq)
        assert r["ok"] is (g["expected"] == "pass"), (xs, r["fails"])
        fig = r["min_swing_mv"] if kind == "swing" else r["max_delay_ps"]
        assert fig == pytest.approx(min(xs) if kind == "swing" else max(xs), abs=0.01), (xs, fig)
        if not r["ok"]:
            want = f"differential swing {fig} mV < {limit} mV" if kind == "swing" else f"delay {fig} ps > {limit} ps"
            assert r["fails"] == [want], r["fails"]


def _spec_file(root, swing, delay):
    """cells/uxel_cmlbuf_1/spec.toml in root, its promises set to swing (mV) and delay (ps)."""
    d = root / "cells" / "uxel_cmlbuf_1"
    d.mkdir(parents=True)
    text = (tech.CELLS / "uxel_cmlbuf_1" / "spec.toml").read_text()
    assert "min_diff_mv = 250 " in text and "max_ps = 60 " in text
    (d / "spec.toml").write_text(text.replace("min_diff_mv = 250 ", f"min_diff_mv = {swing} ").replace(
        "max_ps = 60 ", f"max_ps = {delay} "))
    (root / "block").mkdir()
    (root / "block" / "constraints.toml").write_text((tech.ROOT / "block" / "constraints.toml").read_text())


@pytest.mark.parametrize("swap", [False, True])
def test_case_one_corner_past_the_other_inside(swap, tmp_path, monkeypatch):
    """The check at tt and at ss with the entry's figures (and with tt's and ss's swapped): the corner past its
    limit fails, the other passes, and of the unmet list's rows for the cell only that corner's is listed."""
    g = CORNERS[0]
    figs = {"tt": g["tt"], "ss": g["ss"]}
    if swap:
        figs = {"tt": g["ss"], "ss": g["tt"]}
    bad = "ss" if not swap else "tt"
    assert g["expected"] == "fail (ss)"
    root = tmp_path / "root"
    _spec_file(root, 200.0, 50.0)
    status = {}
    for corner, f in figs.items():
        seq = [(0,), (1,)]
        w = buf_wave(seq, [f["delay_ps"]], [f["swing_mv"]], start_mv=400.0)
        r = check(tmp_path / corner, monkeypatch, w, spec_of(50.0, 200.0), seq=seq, corner=corner)
        assert r["ok"] is (corner != bad), (corner, r["fails"])
        status[f"sim_{corner}"] = {"ok": r["ok"], "detail": json.loads(json.dumps(r)), "error": "; ".join(r["fails"])}
    (root / "build" / "uxel_cmlbuf_1").mkdir(parents=True)
    (root / "build" / "uxel_cmlbuf_1" / "status.json").write_text(json.dumps(status))
    rows = {r.id: r for r in unmet.cell_rows(root, root / "build")}
    miss = sorted(i for i, r in rows.items() if not r.met)
    assert miss == [f"uxel_cmlbuf_1.swing_{bad}"], miss


# ---- past by less than it is shown ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, items, limit, ok, shown", [
    ("swing", [199.96], 200.0, False, "199.96"), ("swing", [200.0], 200.0, True, None),
    ("swing", [320.0, 199.96, 300.0], 200.0, False, "199.96"), ("swing", [200.04], 200.0, True, None),
    ("delay", [50.004], 50.0, False, "50.004"), ("delay", [50.0], 50.0, True, None),
    ("delay", [20.0, 50.004, 30.0], 50.0, False, "50.004"), ("delay", [49.996], 50.0, True, None)])
def test_a_figure_past_by_less_than_it_is_shown(kind, items, limit, ok, shown, tmp_path, monkeypatch):
    for n, xs in enumerate([items, items[::-1]]):
        w, spec, seq = inputs(kind, xs, limit)
        r = check(tmp_path / str(n), monkeypatch, w, spec, seq=seq)
        assert r["ok"] is ok, (xs, r["fails"])
        if not ok:
            want = (f"differential swing {shown} mV < {limit} mV" if kind == "swing" else
                    f"delay {shown} ps > {limit} ps")
            assert r["fails"] == [want], r["fails"]
            assert (r["min_swing_mv"] if kind == "swing" else r["max_delay_ps"]) == limit     # shown as the limit


def test_the_unmet_row_of_a_figure_past_by_less_than_it_is_shown(tmp_path, monkeypatch):
    root = tmp_path / "root"
    _spec_file(root, 200.0, 50.0)
    status = {}
    for corner, (sw, dl) in {"tt": (199.96, 40.0), "ss": (300.0, 50.004)}.items():
        seq = [(0,), (1,)]
        r = check(tmp_path / corner, monkeypatch, buf_wave(seq, [dl], [sw], start_mv=400.0), spec_of(50.0, 200.0),
                  seq=seq, corner=corner)
        status[f"sim_{corner}"] = {"ok": r["ok"], "detail": json.loads(json.dumps(r))}
    (root / "build" / "uxel_cmlbuf_1").mkdir(parents=True)
    (root / "build" / "uxel_cmlbuf_1" / "status.json").write_text(json.dumps(status))
    rows = {r.id: r for r in unmet.cell_rows(root, root / "build")}
    assert [i for i, r in rows.items() if not r.met] == ["uxel_cmlbuf_1.swing_tt", "uxel_cmlbuf_1.delay_ss"], rows
    assert rows["uxel_cmlbuf_1.swing_tt"].measured == "199.96 mV", rows["uxel_cmlbuf_1.swing_tt"]
    assert rows["uxel_cmlbuf_1.delay_ss"].measured == "50.004 ps", rows["uxel_cmlbuf_1.delay_ss"]
    assert rows["uxel_cmlbuf_1.delay_tt"].measured == "40.0 ps" and rows["uxel_cmlbuf_1.swing_ss"].met


# ---- the planted fault -------------------------------------------------------------------------------------

def test_a_copy_with_the_gates_loosened_passes_entries_that_fail(tmp_path):
    """tests/faults/sim_gates_loosened.patch applied to a copy of uxel/: the case's entries run through the copy's
    sim.check (in a child Python whose uxel is the copy): every entry just past its limit passes there."""
    copy = tmp_path / "copy"
    err = faultscan.apply_to_copy(FAULT, tech.ROOT, "uxel", copy)
    assert not err, f"the patch does not apply: {err}"
    script = (
        "import json, sys, tomllib\nfrom pathlib import Path\nimport test_gate_limits as g\nimport logic_bench as lb\n"
        "from uxel import sim\nassert str(sys.argv[1]) in sim.__file__, sim.__file__\n"
        "class MP:\n    def setattr(self, obj, name, value):\n        setattr(obj, name, value)\n"
        "out = []\n"
        "for n, e in enumerate(g.ITEMS):\n"
        "    items = e['swings_mv'] if e['kind'] == 'swing' else e['delays_ps']\n"
        "    limit = e['limit_mv'] if e['kind'] == 'swing' else e['limit_ps']\n"
        "    w, spec, seq = g.inputs(e['kind'], items, limit)\n"
        "    r = lb.check(Path(sys.argv[2]) / str(n), MP(), w, spec, seq=seq)\n"
        "    out.append([e['expected'], r['ok']])\n"
        "print(json.dumps(out))\n")
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(copy), str(HERE)]))
    r = subprocess.run([sys.executable, "-c", script, str(copy), str(tmp_path / "runs")], cwd=tmp_path,
                       capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stderr[-2000:]
    got = json.loads(r.stdout.strip().splitlines()[-1])
    assert len(got) == len(ITEMS)
    assert all(ok for want, ok in got if want == "fail"), got           # the loosened gates pass them all
    assert all(ok for want, ok in got if want == "pass"), got


def test_the_patch_says_it_is_a_test_bug():
    head = FAULT.read_text().splitlines()[:3]
    assert any("deliberate test bug" in ln.lower() for ln in head), head


# ---- the gates' own inputs garbled ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, cause", [
    ("max_ps = 60 ", "max_ps = 0 ", "[delay] max_ps must be a positive number, got 0"),
    ("max_ps = 60 ", "max_ps = -60 ", "[delay] max_ps must be a positive number, got -60"),
    ("max_ps = 60 ", 'max_ps = "60" ', "[delay] max_ps must be a positive number, got '60'"),
    ("max_ps = 60 ", "max_pss = 60 ", "[delay] max_ps must be a positive number, got None"),
    ("min_diff_mv = 250 ", "min_diff_mv = 0 ", "[swing] min_diff_mv must be a positive number, got 0"),
    ("min_diff_mv = 250 ", "min_diff = 250 ", "[swing] min_diff_mv must be a positive number, got None")])
def test_a_promise_missing_or_garbled_stops_the_cell(old, new, cause, tmp_path):
    """A CML cell's spec without a positive swing or delay promise is refused when it is read, naming the key: the
    check never runs with a gate left out."""
    from uxel import spec
    text = (tech.CELLS / "uxel_cmlbuf_1" / "spec.toml").read_text()
    assert old in text
    p = tmp_path / "spec.toml"
    p.write_text(text.replace(old, new))
    with pytest.raises(tech.FlowError) as e:
        spec.load("uxel_cmlbuf_1", p)
    assert cause in str(e.value), str(e.value)


def test_a_delay_not_measured_fails_its_gate(tmp_path, monkeypatch):
    """An output edge with no crossing in its bit: no delay figure, and the check fails (it does not pass the delay
    gate for want of a figure); the same waves with the edge in place pass."""
    seq = [(0,), (1,)]
    w = buf_wave(seq, [20.0], [300.0], start_mv=400.0)
    assert check(tmp_path / "ok", monkeypatch, w, spec_of(50.0, 200.0), seq=seq)["ok"]
    w = dict(w, **{"v(zp)": w["v(zp)"].copy(), "v(zn)": w["v(zn)"].copy()})
    late = w["time"] > 1.0e-9
    w["v(zp)"][late], w["v(zn)"][late] = 0.7, 1.1        # Z stays low: its edge never comes
    r = check(tmp_path / "late", monkeypatch, w, spec_of(50.0, 200.0), seq=seq)
    assert not r["ok"] and r["max_delay_ps"] is None and r["judged"]["max_delay_ps"] is None, r["fails"]
