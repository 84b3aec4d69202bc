"""The Liberty tables between their index points (lib/between.json, the characterisation's report; README, Liberty),
against the case c-lib-between (tests/fixtures/c-lib-between/points.toml, a copy of the shared case: four points
measured by a separate bench) and against tests/libbench.py, a bench that shares no code with the characterisation.

- The report covers every cell with arcs at every corner, every delay and transition table at the centre of every
  square of index points, and is judged at the limit of targets.toml liberty_between (max_pct, max_ps).
- At each (library, cell)'s worst point of the report the bench re-simulates the arc: its figure agrees with the
  report's simulation, its own bilinear reading of the committed table with the report's, and its verdict with the
  report's. At its first point between index points where the report lists a wave that turns back, the bench
  counts more than one crossing too and its widest reading agrees with the report's figures.
- The case's four points are re-simulated by the bench and the committed tables judged there at the limit: a point
  that fails is a row of `make unmet` (liberty_between.<cell>), and the report lists an off figure of the same
  table in the same square of index points; a wave that passes a threshold more than once is listed too.
- The limit just past and just inside, on each side, in its percentage and its picosecond terms, for a delay and a
  transition; one figure of one table at one corner past it while the rest pass; the worst over states and the
  worst error in both orders; the widest reading of a wave that turns back; a missing or garbled report or limit.
- tests/faults/char_last_crossing.patch (each threshold read at its last crossing, no crossing counted) applied to
  a copy of uxel/: the copy's figures of uxel_c2cml_2 at tt, where a wave turns back, must disagree with the
  bench, and it must list no such wave."""
import json
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import faultscan
import libbench as lb
from uxel import char, datasheet, tech, unmet

HERE = Path(__file__).resolve().parent
CASE = HERE / "fixtures" / "c-lib-between" / "points.toml"
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
AGREE = 0.02        # the bench against the report's and the case's simulations (the two share nothing but the kit)


def _case():
    return tomllib.loads(CASE.read_text())["point"]


def _lib(name):
    return tech.ROOT / "lib" / f"uxel_{name}.lib"


def _report():
    return char.read_between()


def _arc_of(w):
    """(related pin as the .lib names it, output pin) of a report row's arc ('AP/AN -> ZP' is AP -> ZP)."""
    rel, out = [x.strip() for x in w["arc"].split("->")]
    return rel.split("/")[0], out


def _centre(lib, cell, w):
    """The exact (slew s, load F) of a report row's point, from its table's index points (the report rounds)."""
    rel, out = _arc_of(w)
    i1, i2, _ = lib["cells"][cell]["pins"][out]["timing"][rel]["tables"]["cell_rise" if "kind" not in w else w["kind"]]
    xs = [math.sqrt(i1[a] * i1[a + 1]) for a in range(len(i1) - 1)] + list(i1)
    ys = [math.sqrt(i2[b] * i2[b + 1]) for b in range(len(i2) - 1)] + list(i2)
    x = min(xs, key=lambda v: abs(v * 1e3 - w["slew_ps"]))
    y = min(ys, key=lambda v: abs(v * 1e3 - w["load_ff"]))
    assert round(x * 1e3, 2) == w["slew_ps"] and round(y * 1e3, 3) == w["load_ff"], (w, x, y)
    return x * lib["head"]["time_unit"], y * lib["head"]["cap_unit"]


def _first_multi(e):
    """The report's first wave through a threshold more than once between index points, or None."""
    return next((m for m in e["multi"] if m["where"] == "between"), None)


@pytest.fixture(scope="module")
def libs():
    return {c: lb.read_lib(_lib(char.LIBS[c][5:])) for c in char.CORNERS}


@pytest.fixture(scope="module")
def figures(results, libs):
    """The bench at each (library, cell)'s worst point of the report and at the case's points (all cores, one
    ngspice per worker, build/libbench_between/)."""
    rep = _report()
    extra, pairs = {}, []
    for (cell, corner), e in rep["cells"].items():
        lib = libs[corner]
        pairs.append((lib["path"], cell))
        extra.setdefault((lib["path"].stem, cell), []).append(_centre(lib, cell, e["worst"]))
        m = _first_multi(e)
        if m and _centre(lib, cell, m) not in extra[(lib["path"].stem, cell)]:
            extra[(lib["path"].stem, cell)].append(_centre(lib, cell, m))
    for p in _case():
        key = (f"uxel_{p['lib']}", p["cell"])
        if (_lib(p["lib"]), p["cell"]) not in pairs:
            pairs.append((_lib(p["lib"]), p["cell"]))
        extra.setdefault(key, []).append((p["slew_ns"] * 1e-9, p["load_pf"] * 1e-12))
    out = tech.BUILD / "libbench_between"
    shutil.rmtree(out, ignore_errors=True)
    return lb.measure(pairs, where=(), root=out, extra=extra, static=False, energy=False)


def _rows(libs, figures, limit):
    """compare_between over every (library, cell) measured: {(lib stem, cell): rows}."""
    by = {lib["path"].stem: lib for lib in libs.values()}
    return {key: lb.compare_between(by[key[0]], key[1], fig, limit) for key, fig in figures.items()}


# ---- the report ---------------------------------------------------------------------------------------------

def test_report_covers_every_timed_cell_and_table(libs):
    """Every cell with arcs at every corner, every delay and transition table of each (input, output) at each
    centre of its squares of index points (a CML input pair, whose arcs the .lib gives from XP and from XN with
    the same tables, once), at the spec's limit."""
    rep = _report()
    assert rep["limit"] == lb.between_limit(tech.ROOT) == char.between_limit(), "judged at another limit"
    assert {k for k, _ in rep["cells"]} and len(rep["cells"]) == sum(len(lb.timed(lib)) for lib in libs.values())
    for corner, lib in libs.items():
        for cell in lb.timed(lib):
            e = rep["cells"].get((cell, corner))
            assert e is not None, f"lib/between.json: no {cell} at {corner}"
            n = 0
            for pin in lib["cells"][cell]["pins"].values():
                for rel, arc in pin["timing"].items():
                    if rel.endswith("N") and rel[:-1] + "P" in pin["timing"]:
                        continue
                    for k in KINDS:
                        if k in arc["tables"]:
                            i1, i2, _ = arc["tables"][k]
                            n += (len(i1) - 1) * (len(i2) - 1)
            assert e["compared"] == n, (cell, corner, e["compared"], n)


def test_bench_agrees_with_the_report_where_a_wave_turns_back(libs, figures):
    """Each (library, cell)'s first point between index points where the report lists a wave through a threshold
    more than once: the bench sees more than one crossing there too, and its widest reading agrees with the
    report's figures (2 %)."""
    rep = _report()
    n = 0
    for (cell, corner), e in rep["cells"].items():
        m = _first_multi(e)
        if m is None:
            continue
        lib = libs[corner]
        pt = _centre(lib, cell, m)
        rel, out = _arc_of(m)
        fig = figures[(lib["path"].stem, cell)]
        inp = next(i for i, pins in lb.pin_roles(lib["cells"][cell])[0].items() if rel in [q for q, _ in pins])
        at = [ed["outs"][out] for ed in fig["edges"][inp] if ed["point"] == pt and out in ed["outs"]
              and ed["outs"][out]["dir"] == m["edge"]]
        assert at, (cell, corner, m)
        assert max(x["crossings"] for x in at) > 1, f"{cell} {corner} {m}: the bench sees one crossing of each"
        for q, key in (("delay", "delay_ps"), ("trans", "trans_ps")):
            got = lb.worst([x[q] for x in at]) * 1e12
            assert abs(got - m[key]) <= AGREE * m[key], f"{cell} {corner} {m}: bench {q} {got:.2f} ps"
        n += 1
    assert n >= 5, f"only {n} (library, cell) with a wave through a threshold more than once"


def test_bench_agrees_with_the_report_at_its_worst_points(libs, figures):
    """Each (library, cell)'s worst figure of the report: the bench's simulation within 2 % of the report's, the
    bench's reading of the committed table within 0.02 ps of the report's, and the same verdict at the limit."""
    rep = _report()
    rows = _rows(libs, figures, rep["limit"])
    checked = 0
    for (cell, corner), e in rep["cells"].items():
        w = e["worst"]
        lib = libs[corner]
        pt = _centre(lib, cell, w)
        rel = w["arc"].split(" -> ")[0].split("/")[0]
        out = w["arc"].split(" -> ")[1]
        got = [r for r in rows[(lib["path"].stem, cell)] if r["point"] == pt and r["what"] == w["kind"]
               and r["arc"] == f"{rel} -> {out}"]
        assert len(got) == 1, (cell, corner, w, len(got))
        g = got[0]
        assert abs(g["sim"] - w["sim_ps"]) <= AGREE * w["sim_ps"], \
            f"{cell} {corner} {w['kind']} {w['arc']} at {w['slew_ps']} ps, {w['load_ff']} fF: " \
            f"bench {g['sim']:.2f} ps, report {w['sim_ps']} ps"
        assert abs(g["lib"] - w["table_ps"]) <= 0.02, (cell, corner, g["lib"], w["table_ps"])
        listed = any(r == w for r in e["off"])
        assert g["ok"] != listed, f"{cell} {corner}: the bench says {'within' if g['ok'] else 'off'}, the report " \
                                  f"{'lists it off' if listed else 'within'} ({g['lib']:.2f} vs {g['sim']:.2f} ps)"
        checked += 1
    assert checked >= 3 * 12


# ---- the case -------------------------------------------------------------------------------------------------

def _case_rows(libs, figures, p):
    limit = char.between_limit()
    lib = lb.read_lib(_lib(p["lib"]))
    pt = (p["slew_ns"] * 1e-9, p["load_pf"] * 1e-12)
    rel, out = [x.strip() for x in p["arc"].split("->")]
    rows = [r for r in lb.compare_between(lib, p["cell"], figures[(f"uxel_{p['lib']}", p["cell"])], limit)
            if r["point"] == pt and r["arc"] == f"{rel} -> {out}"]
    return {r["what"]: r for r in rows}


def test_bench_reproduces_the_case(libs, figures):
    """The bench at the case's points against the case's figures (2 %); a wave whose threshold the case saw crossed
    more than once is read at its widest (the case's first-crossing figure) and counted as such; the committed
    table read there as the case read it (0.1 ps)."""
    for p in _case():
        rows = _case_rows(libs, figures, p)
        for k in KINDS:
            if f"{k}_table_ps" in p:
                assert abs(rows[k]["lib"] - p[f"{k}_table_ps"]) <= 0.1, (p, k, rows[k]["lib"])
            want = p.get(f"{k}_ps", p.get(f"{k}_first_crossing_ps"))
            if want is None:
                continue
            assert abs(rows[k]["sim"] - want) <= AGREE * want, \
                f"{p['lib']} {p['cell']} {k} at {p['slew_ns']} ns, {p['load_pf']} pF: bench {rows[k]['sim']:.2f} ps, " \
                f"case {want} ps"
        for k, r in rows.items():
            # the case counts the crossings of the falling wave (the fall of ZP: cell_fall and fall_transition)
            want = p.get("crossings_of_80_pct", 1) if k in ("cell_fall", "fall_transition") else 1
            assert r["crossings"] == want, (p, k, r["crossings"])


def test_case_points_judged_at_the_limit(libs, figures):
    """Each case point's committed tables against the bench at the limit: the verdict the case gives. A point that
    fails is a row of `make unmet` that does not fail CI: the report lists an off figure of the same table in the
    same square of index points at that corner, and the unmet list holds liberty_between.<cell>, unmet."""
    rep = _report()
    rows_unmet = {r.id: r for r in unmet.rows()}
    for p in _case():
        rows = _case_rows(libs, figures, p)
        bad = [k for k, r in rows.items() if not r["ok"]]
        assert bool(bad) == (p["verdict_today"] == "fail"), (p, {k: (r["lib"], r["sim"]) for k, r in rows.items()})
        corner = next(c for c, n in char.LIBS.items() if n == f"uxel_{p['lib']}")
        e = rep["cells"][(p["cell"], corner)]
        lib = lb.read_lib(_lib(p["lib"]))
        i1, i2, _ = lib["cells"][p["cell"]]["pins"]["ZP"]["timing"]["A"]["tables"]["cell_rise"]
        a = int(np.searchsorted(i1, p["slew_ns"])) - 1
        b = int(np.searchsorted(i2, p["load_pf"])) - 1
        lo_s, hi_s = i1[a] * 1e3, i1[a + 1] * 1e3
        lo_l, hi_l = i2[b] * 1e3, i2[b + 1] * 1e3
        for k in bad:
            same = [r for r in e["off"] if r["kind"] == k and r["arc"] == p["arc"] and lo_s < r["slew_ps"] < hi_s
                    and lo_l < r["load_ff"] < hi_l]
            assert same, f"lib/between.json does not list {p['cell']} {corner} {k} off in the square " \
                         f"{lo_s:g}-{hi_s:g} ps x {lo_l:g}-{hi_l:g} fF"
            row = rows_unmet.get(f"liberty_between.{p['cell']}")
            assert row is not None and not row.met, f"make unmet holds no unmet liberty_between.{p['cell']}"
        if p.get("crossings_of_80_pct", 1) > 1:
            assert any(r["arc"] == p["arc"] and lo_s < r["slew_ps"] < hi_s and lo_l < r["load_ff"] < hi_l
                       for r in e["multi"]), f"lib/between.json lists no wave through a threshold more than once " \
                                             f"for {p['cell']} {corner} in that square"


# ---- the limit, on synthetic figures ------------------------------------------------------------------------

LIMIT = (5.0, 2.0)


@pytest.mark.parametrize("sim_ps,err_ps,off", [
    (100.0, 5.01, True), (100.0, -5.01, True), (100.0, 4.99, False), (100.0, -4.99, False),     # 5 % applies
    (20.0, 2.01, True), (20.0, -2.01, True), (20.0, 1.99, False), (20.0, -1.99, False),         # 2 ps applies
])
def test_off_limit_both_terms_both_sides(sim_ps, err_ps, off):
    assert char.off_limit(sim_ps + err_ps, sim_ps, LIMIT) is off


def _fake_lib(kind_vals):
    """A read_lib-like dict: one cell X, input A, output Z (CMOS), 3 x 3 tables of the given values (ns)."""
    i1, i2 = np.array([0.01, 0.03, 0.08]), np.array([0.001, 0.004, 0.012])
    head = {"time_unit": 1e-9, "cap_unit": 1e-12}
    tables = {k: (i1, i2, np.array(v, dtype=float)) for k, v in kind_vals.items()}
    cell = {"pins": {"A": {"direction": "input", "timing": {}, "power": {}},
                     "Z": {"direction": "output", "timing": {"A": {"sense": "positive_unate", "tables": tables}},
                           "power": {}}}}
    return {"path": Path("fake.lib"), "head": head, "cells": {"X": cell}}


def _fake_fig(pt, sims):
    """Bench figures at one point: sims {kind: [per-state seconds]}."""
    edges = []
    for d in ("rise", "fall"):
        n = len(sims[f"cell_{d}"])
        for s in range(n):
            edges.append({"state": {"B": s}, "point": pt, "in": d,
                          "outs": {"Z": {"dir": d, "delay": sims[f"cell_{d}"][s], "trans": sims[f"{d}_transition"][s],
                                         "crossings": 1}}})
    return {"edges": {"A": edges}, "points": [pt]}


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("sim_ps,err_ps,ok", [(100.0, 5.01, False), (100.0, -5.01, False), (100.0, 4.99, True),
                                             (100.0, -4.99, True), (20.0, 2.01, False), (20.0, -2.01, False),
                                             (20.0, 1.99, True), (20.0, -1.99, True)])
def test_bench_between_each_kind_at_the_limit(kind, sim_ps, err_ps, ok):
    """compare_between: a flat table (every index point the same) read at a centre, one kind off by err_ps; the
    others exactly on; only that kind's verdict moves."""
    vals = {k: np.full((3, 3), sim_ps * 1e-3) for k in KINDS}
    vals[kind] = vals[kind] + err_ps * 1e-3
    pt = (math.sqrt(0.03 * 0.08) * 1e-9, math.sqrt(0.004 * 0.012) * 1e-12)
    sims = {k: [sim_ps * 1e-12] for k in KINDS}
    rows = lb.compare_between(_fake_lib(vals), "X", _fake_fig(pt, sims), LIMIT)
    got = {r["what"]: r["ok"] for r in rows}
    assert got == {k: (ok if k == kind else True) for k in KINDS}, got


def test_bench_between_reads_bilinearly_and_refuses_outside():
    i1, i2 = np.array([0.01, 0.03]), np.array([0.001, 0.003])
    t = (i1, i2, np.array([[10.0, 20.0], [30.0, 60.0]]))
    head = {"time_unit": 1e-9, "cap_unit": 1e-12}
    assert lb.bilinear(t, (0.02e-9, 0.002e-12), head) == pytest.approx(30.0)
    assert lb.bilinear(t, (0.03e-9, 0.002e-12), head) == pytest.approx(45.0)
    with pytest.raises(lb.BenchError, match="outside"):
        lb.bilinear(t, (0.031e-9, 0.002e-12), head)


def _plan():
    """A plan for between_rows: one CMOS input A, one CMOS output Z, no other input."""
    return {"cell": "uxel_fake", "logical": ["A"], "cml_in": [], "cmos_in": ["A"], "cml_out": [], "outs": ["Z"],
            "cmos_out": ["Z"]}


def _results(index, centre, states=1, crossings=None):
    """Task results for between_rows: index {q: 5x5 s} on the grid, centre {q: 4x4 s} (a list of one per state)
    between it; crossings {(where, a, b): n}."""
    n1, n2 = len(char.SLEW["cmos"]), len(char.LOAD["cmos"])
    res = []
    for st in range(states):
        for a in range(n1):
            tb = [{"out": "Z", "in_dir": d, "dir": d, "mode": "cmos", "rows": [a],
                   "delay": [index["delay"][a]], "trans": [index["trans"][a]], "energy": [[0.0] * n2],
                   "crossings": [[(crossings or {}).get(("index", a, b), 1) for b in range(n2)]]}
                  for d in ("rise", "fall")]
            res.append({"input": "A", "state": [st], "rows": [a], "tables": tb, "caps": {}})
        for a in range(n1 - 1):
            c = centre[st] if isinstance(centre, list) else centre
            tb = [{"out": "Z", "in_dir": d, "dir": d, "mode": "cmos", "rows": [a],
                   "delay": [c["delay"][a]], "trans": [c["trans"][a]], "energy": [[0.0] * (n2 - 1)],
                   "crossings": [[(crossings or {}).get(("between", a, b), 1) for b in range(n2 - 1)]]}
                  for d in ("rise", "fall")]
            res.append({"input": "A", "state": [st], "rows": [a], "between": True, "tables": tb, "caps": {}})
    return res


def _linear_grid():
    """Tables linear in slew and load (bilinear reading exact): 50 ps + 200 x slew + 2 ps/fF."""
    sl, ld = char.SLEW["cmos"], char.LOAD["cmos"]
    f = lambda x, y: 50e-12 + 0.2 * x * 1e-9 + 2e-12 * y * 1e3    # noqa: E731
    idx = np.array([[f(x, y) for y in ld] for x in sl])
    cen = np.array([[f(char.centre(sl, a), char.centre(ld, b)) for b in range(len(ld) - 1)]
                    for a in range(len(sl) - 1)])
    return idx, cen


@pytest.mark.parametrize("q,kinds", [("delay", ("cell_rise", "cell_fall")), ("trans", ("rise_transition",
                                                                                      "fall_transition"))])
@pytest.mark.parametrize("factor,off", [(1.051, True), (0.949, True), (1.049, False), (0.951, False)])
def test_between_rows_one_figure_past_the_limit(q, kinds, factor, off):
    """Every figure of a linear table exact but one centre of one quantity, set factor x the table's reading
    there (over 2 ps away): only that figure is listed off, for each edge it carries."""
    idx, cen = _linear_grid()
    sims = {"delay": cen.copy(), "trans": cen.copy()}
    sims[q] = sims[q].copy()
    tab = np.array([[float(char.fmt(v * 1e9)) for v in r] for r in idx]) * 1e-9
    sl, ld = char.SLEW["cmos"], char.LOAD["cmos"]
    at = char.interp2(np.array(sl), np.array(ld), tab * 1e9, char.centre(sl, 2), char.centre(ld, 1)) * 1e-9
    sims[q][2, 1] = at / factor
    rep = char.between_rows(_plan(), "tt", _results({"delay": idx, "trans": idx}, sims), LIMIT)
    assert rep["compared"] == 4 * 16
    got = sorted(r["kind"] for r in rep["off"])
    assert got == (sorted(kinds) if off else []), rep["off"]
    for r in rep["off"]:
        assert (r["slew_ps"], r["load_ff"]) == (round(char.centre(sl, 2) * 1e3, 2), round(char.centre(ld, 1) * 1e3, 3))
    assert not rep["multi"]


def test_between_rows_takes_the_worst_over_states_in_both_orders():
    """Two states whose centre figures differ by 20 %: the report's simulation is the larger, whichever state comes
    first."""
    idx, cen = _linear_grid()
    big = {"delay": cen * 1.2, "trans": cen * 1.2}
    small = {"delay": cen, "trans": cen}
    for order in ([small, big], [big, small]):
        rep = char.between_rows(_plan(), "tt", _results({"delay": idx, "trans": idx}, order, states=2), LIMIT)
        assert len(rep["off"]) == 4 * 16, "the larger state's figures, 20 % above the table, are off everywhere"
        assert all(r["err_pct"] < -15 for r in rep["off"]), rep["off"][:2]


def test_between_rows_worst_is_the_largest_error_in_both_orders():
    idx, cen = _linear_grid()
    for a, b in (((0, 0), (3, 3)), ((3, 3), (0, 0))):
        sims = {"delay": cen.copy(), "trans": cen.copy()}
        sims["delay"][a] *= 1.10
        sims["delay"][b] *= 1.30
        rep = char.between_rows(_plan(), "tt", _results({"delay": idx, "trans": idx}, sims), LIMIT)
        sl, ld = char.SLEW["cmos"], char.LOAD["cmos"]
        w = rep["worst"]
        assert (w["slew_ps"], w["load_ff"]) == (round(char.centre(sl, b[0]) * 1e3, 2),
                                                round(char.centre(ld, b[1]) * 1e3, 3)), w
        assert w["err_pct"] < -20


def test_between_rows_lists_a_wave_through_a_threshold_more_than_once():
    """One index point and one centre where the wave passes a threshold three times: both listed with their
    place; with every figure within the limit the report still does not hold (unmet row, below)."""
    idx, cen = _linear_grid()
    rep = char.between_rows(_plan(), "tt", _results({"delay": idx, "trans": idx}, {"delay": cen, "trans": cen},
                                                    crossings={("index", 2, 3): 3, ("between", 1, 0): 3}), LIMIT)
    assert not rep["off"]
    got = sorted((r["where"], r["edge"], r["crossings"]) for r in rep["multi"])
    assert got == [("between", "fall", 3), ("between", "rise", 3), ("index", "fall", 3), ("index", "rise", 3)]


def test_widest_reading_of_a_wave_that_turns_back():
    """measure_edge's crossings: a falling wave that dips past its near slew threshold, comes back and falls
    through. The transition runs from the first crossing of the near threshold to the last of the far one."""
    t = np.linspace(0, 100e-12, 10001)
    y = np.interp(t, [0, 10e-12, 20e-12, 30e-12, 60e-12, 100e-12], [1.0, 1.0, 0.75, 0.85, 0.0, 0.0])
    near, far = char._crossings(t, y, 0.8, 0, 100e-12), char._crossings(t, y, 0.2, 0, 100e-12)
    assert len(near) == 3 and len(far) == 1
    assert near[0] == pytest.approx(18e-12, abs=1e-14) and far[-1] == pytest.approx(30e-12 + 30e-12 * 0.65 / 0.85,
                                                                                      abs=1e-14)
    mid = char._crossings(t, y, 0.5, 0, 100e-12)
    assert len(mid) == 1


def _edge(shape):
    """measure_edge on a drawn wave: a cell with CMOS input A and CML output pair ZP/ZN (ZP follows A); A falls at
    t = 0 (slew 30 ps); V(ZP) - V(ZN) follows shape (times in ps, levels as fractions of the swing from +0.4 V)."""
    plan = {"cell": "uxel_fake", "logical": ["A"], "cml_in": [], "cmos_in": ["A"], "cml_out": ["Z"],
            "outs": ["ZP", "ZN"], "truth": [[[0], {"ZP": 0, "ZN": 1}], [[1], {"ZP": 1, "ZN": 0}]]}
    t = np.linspace(-100e-12, 900e-12, 100001)
    frac = np.interp(t, [x * 1e-12 for x, _ in shape], [f for _, f in shape])
    diff = 0.4 - 0.8 * frac
    w = {"time": t, "v(zp0)": 1.0 + diff / 2, "v(zn0)": 1.0 - diff / 2, "i(vdd0)": np.full_like(t, -1e-4)}
    T = 0.03e-9 / 0.6
    return char.measure_edge(plan, "tt", w, 0, "A", [], 0.0, T, False, 0.005, 800e-12)["ZP"], T


def test_verify_takes_the_worst_over_states_in_both_orders():
    for figs in ([20e-12, 35e-12, 50e-12], [50e-12, 35e-12, 20e-12]):
        assert char.worst_of(figs) == 50e-12
    with pytest.raises(tech.FlowError):
        char.worst_of([])


def test_measure_edge_rings_through_its_far_threshold():
    """The falling wave passes its far slew threshold (80 % of the way), comes back above it and falls through
    again: the transition ends at the last crossing, three crossings counted."""
    shape = [(0, 0.0), (10, 0.0), (40, 0.9), (50, 0.7), (70, 1.0), (900, 1.0)]
    r, T = _edge(shape)
    t20 = 10 + 30 * 0.2 / 0.9
    t80_last = 50 + 20 * 0.1 / 0.3
    assert r["crossings"] == 3
    assert r["trans"] * 1e12 == pytest.approx(t80_last - t20, abs=0.02)


def test_measure_edge_delay_is_the_last_middle_crossing():
    """The falling wave passes the middle level (50 %), comes back above it and falls through again: the delay ends
    at the last middle crossing (the first would be 14 ps earlier), three crossings counted."""
    shape = [(0, 0.0), (10, 0.0), (30, 0.6), (40, 0.4), (70, 1.0), (900, 1.0)]
    r, T = _edge(shape)
    t50_first, t50_last = 10 + 20 * 0.5 / 0.6, 40 + 30 * 0.1 / 0.6
    assert r["crossings"] == 3
    assert r["delay"] * 1e12 == pytest.approx(t50_last - T / 2 * 1e12, abs=0.02)
    assert abs(r["delay"] * 1e12 - (t50_first - T / 2 * 1e12)) > 10


@pytest.mark.parametrize("order", ["dip first", "plain"])
def test_measure_edge_reads_a_wave_that_turns_back_at_its_widest(order):
    """The falling differential output dips past its near slew threshold (20 % of the way), comes back to 15 % and
    then falls through: delay to the last zero crossing, transition from the first 20 % crossing to the last 80 %
    one, and three crossings counted. The same wave without the dip: one crossing, the plain reading."""
    dip = [(0, 0.0), (10, 0.0), (20, 0.25), (30, 0.15), (60, 1.0), (900, 1.0)]
    plain = [(0, 0.0), (10, 0.0), (30, 0.15), (60, 1.0), (900, 1.0)]
    r, T = _edge(dip if order == "dip first" else plain)
    if order == "dip first":
        t20 = 10 + 10 * 0.2 / 0.25
    else:
        t20 = 30 + 30 * 0.05 / 0.85
    t80 = 30 + 30 * 0.65 / 0.85
    t50 = 30 + 30 * 0.35 / 0.85
    assert r["crossings"] == (3 if order == "dip first" else 1)
    assert r["trans"] * 1e12 == pytest.approx(t80 - t20, abs=0.02)
    assert r["delay"] * 1e12 == pytest.approx(t50 - T / 2 * 1e12, abs=0.02)
    assert r["dir"] == "fall" and r["mode"] == "differential"


# ---- the unmet row's terms --------------------------------------------------------------------------------------

def _tree(tmp_path, report):
    """A tree with targets.toml, two CML cells and one fill cell, and lib/between.json as given (None: absent)."""
    root = tmp_path / "tree"
    (root / "lib").mkdir(parents=True)
    (root / "targets.toml").write_text((tech.ROOT / "targets.toml").read_text())
    for c in ("uxel_cmlbuf_1", "uxel_c2cml_2", "uxel_fill_1"):
        (root / "cells" / c).mkdir(parents=True)
        (root / "cells" / c / "spec.toml").write_text((tech.CELLS / c / "spec.toml").read_text())
    if report is not None:
        (root / "lib" / "between.json").write_text(report if isinstance(report, str) else json.dumps(report))
    return root


def _entry(cell, corner, off=(), multi=()):
    w = {"arc": "A -> ZP", "kind": "cell_rise", "slew_ps": 48.99, "load_ff": 4.899, "sim_ps": 50.0, "table_ps": 50.0,
         "err_pct": 0.0}
    return {"cell": cell, "corner": corner, "compared": 128, "worst": w, "off": list(off), "multi": list(multi)}


def _between_rows(root):
    t = next(t for t in tomllib.loads((root / "targets.toml").read_text())["target"] if t["id"] == "liberty_between")
    return {r.id: r for r in unmet._between(root, t, root / "targets.toml")}


@pytest.mark.parametrize("term", ["none", "off", "multi", "both"])
def test_unmet_row_terms(tmp_path, term):
    """One cell at one corner with an off figure, or a wave through a threshold more than once, or both: that
    cell's row is unmet and the other cell's met."""
    off = [{"arc": "A -> ZP", "kind": "fall_transition", "slew_ps": 48.99, "load_ff": 4.899, "sim_ps": 98.3,
            "table_ps": 82.7, "err_pct": -15.9}] if term in ("off", "both") else []
    multi = [{"arc": "A -> ZP", "edge": "fall", "where": "between", "slew_ps": 48.99, "load_ff": 4.899,
              "crossings": 3}] if term in ("multi", "both") else []
    cells = [_entry(c, k, off, multi) if (c, k) == ("uxel_c2cml_2", "ss") else _entry(c, k)
             for c in ("uxel_cmlbuf_1", "uxel_c2cml_2") for k in char.CORNERS]
    rows = _between_rows(_tree(tmp_path, {"limit": {"pct": 5, "ps": 2}, "cells": cells}))
    assert set(rows) == {"liberty_between.uxel_cmlbuf_1", "liberty_between.uxel_c2cml_2"}, "fill cells have no row"
    assert rows["liberty_between.uxel_cmlbuf_1"].met
    assert rows["liberty_between.uxel_c2cml_2"].met is (term == "none"), rows["liberty_between.uxel_c2cml_2"].line()
    if term in ("off", "both"):
        assert "-15.9 %" in rows["liberty_between.uxel_c2cml_2"].measured


def test_unmet_row_names_the_worst_in_both_orders(tmp_path):
    a = {"arc": "A -> ZP", "kind": "fall_transition", "slew_ps": 48.99, "load_ff": 4.899, "sim_ps": 98.3,
         "table_ps": 82.7, "err_pct": -15.9}
    b = dict(a, kind="rise_transition", err_pct=61.3)
    for off in ([a, b], [b, a]):
        cells = [_entry(c, k, off if k == "tt" else []) for c in ("uxel_cmlbuf_1", "uxel_c2cml_2")
                 for k in char.CORNERS]
        rows = _between_rows(_tree(tmp_path / off[0]["kind"], {"limit": {"pct": 5, "ps": 2}, "cells": cells}))
        assert "worst rise_transition A -> ZP +61.3 %" in rows["liberty_between.uxel_c2cml_2"].measured


@pytest.mark.parametrize("how", ["missing", "not json", "no cells", "other limit", "a corner missing"])
def test_unmet_refuses_a_report_it_cannot_read(tmp_path, how):
    cells = [_entry(c, k) for c in ("uxel_cmlbuf_1", "uxel_c2cml_2") for k in char.CORNERS]
    rep = {"missing": None, "not json": "{ not json", "no cells": {"limit": {"pct": 5, "ps": 2}},
           "other limit": {"limit": {"pct": 10, "ps": 2}, "cells": cells},
           "a corner missing": {"limit": {"pct": 5, "ps": 2}, "cells": cells[1:]}}[how]
    root = _tree(tmp_path, rep)
    if how in ("not json", "no cells"):
        with pytest.raises(tech.FlowError, match="between.json"):
            _between_rows(root)
        return
    rows = _between_rows(root)
    bad = [r for r in rows.values() if not r.met]
    assert bad and all(r.measured == unmet.NOT_MEASURED for r in bad), [r.line() for r in rows.values()]


# ---- the report and the limit as inputs -------------------------------------------------------------------------

def test_read_between_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(tech.FlowError, match="no report"):
        char.read_between(tmp_path / "none.json")
    for text in ("[", '{"cells": []}', '{"limit": {"pct": 5, "ps": 2}, "cells": [{"cell": "x"}]}'):
        (tmp_path / "b.json").write_text(text)
        with pytest.raises(tech.FlowError, match="garbled"):
            char.read_between(tmp_path / "b.json")


@pytest.mark.parametrize("edit", ["row removed", "max_pct removed", "max_ps a word", "max_pct zero"])
def test_limit_missing_or_garbled_fails(tmp_path, edit):
    text = (tech.ROOT / "targets.toml").read_text()
    a = text.index('id = "liberty_between"')
    head, body = text[:a], text[a:]
    body = {"row removed": body.replace('id = "liberty_between"', 'id = "liberty_elsewhere"'),
            "max_pct removed": body.replace("max_pct = 5\n", ""),
            "max_ps a word": body.replace("max_ps = 2", 'max_ps = "two"'),
            "max_pct zero": body.replace("max_pct = 5", "max_pct = 0")}[edit]
    (tmp_path / "targets.toml").write_text(head + body)
    with pytest.raises(tech.FlowError, match="targets.toml"):
        char.between_limit(tmp_path)


def test_limit_is_the_spec_value():
    t = next(t for t in tomllib.loads((tech.ROOT / "targets.toml").read_text())["target"]
             if t["id"] == "liberty_between")
    assert char.between_limit() == (float(t["max_pct"]), float(t["max_ps"])) == (5.0, 2.0)


def test_datasheet_names_the_worst_in_both_orders(tmp_path):
    a = {"arc": "A -> ZP", "kind": "fall_transition", "slew_ps": 48.99, "load_ff": 4.899, "sim_ps": 98.3,
         "table_ps": 82.7, "err_pct": -15.9}
    b = dict(a, load_ff=1.732, table_ps=160.0, err_pct=62.8)
    for off in ([a, b], [b, a]):
        cells = [_entry("uxel_c2cml_2", k, off if k == "ss" else []) for k in char.CORNERS]
        (tmp_path / "b.json").write_text(json.dumps({"limit": {"pct": 5, "ps": 2}, "cells": cells}))
        sec = datasheet.between_section("uxel_c2cml_2", tmp_path / "b.json")
        note = next(n for n in sec["notes"] if n.startswith("Off at ss: fall_transition"))
        assert "at 2 points" in note and "the worst +62.8 % at 48.99 ps, 1.732 fF" in note, note


@pytest.mark.parametrize("how", ["other limit", "no entry", "missing"])
def test_verify_refuses_a_report_it_cannot_use(monkeypatch, tmp_path, how):
    """verify needs lib/between.json judged at targets.toml's limit, with the cell's entry at the corner."""
    d = tmp_path / "lib"
    d.mkdir()
    for f in char.LIB_DIR.glob("*.lib"):
        (d / f.name).write_text(f.read_text())
    rep = json.loads((char.LIB_DIR / char.BETWEEN).read_text())
    if how == "other limit":
        rep["limit"]["pct"] = 10
    elif how == "no entry":
        rep["cells"] = [c for c in rep["cells"] if c["cell"] != "uxel_cmlbuf_1"]
    if how != "missing":
        (d / char.BETWEEN).write_text(json.dumps(rep))
    monkeypatch.setattr(char, "LIB_DIR", d)
    with pytest.raises(tech.FlowError, match={"other limit": "judged at", "no entry": "no entry for uxel_cmlbuf_1",
                                              "missing": "no report"}[how]):
        char.verify("uxel_cmlbuf_1")


def test_datasheet_lists_where_the_tables_do_not_hold():
    """Each CML cell's datasheet section names every (corner, arc, table) the report lists off and every wave
    through a threshold more than once; a cell with none says nothing is off."""
    rep = _report()
    for (cell, corner), e in rep["cells"].items():
        sec = datasheet.between_section(cell)
        text = " ".join(sec["notes"])
        for r in e["off"]:
            assert f"Off at {corner}: {r['kind']} of {r['arc']}" in text, (cell, corner, r)
        for r in e["multi"]:
            assert f"At {corner} the {r['edge']} of {r['arc']}" in text, (cell, corner, r)
        row = next(x for x in sec["rows"] if x[0] == corner)
        assert row[2] == len(e["off"]) and row[3] == len(e["multi"])


# ---- the fault planted in the characterisation --------------------------------------------------------------

def test_last_crossing_reading_in_the_characterisation_fails(libs, figures, tmp_path):
    """tests/faults/char_last_crossing.patch applied to a copy of uxel/ (each threshold read at its last crossing,
    no crossing counted: the reading this report replaced in the separate bench): the copy characterises uxel_c2cml_2
    at tt (its index and between runs) from the session's extraction. Where the report lists a wave through a
    threshold more than once, the copy lists none, and its transition there is off the bench's by more than 2 %."""
    rep = _report()
    m = next(x for x in rep["cells"][("uxel_c2cml_2", "tt")]["multi"] if x["where"] == "between"
             and x["arc"] == "A -> ZP")
    assert m == _first_multi(rep["cells"][("uxel_c2cml_2", "tt")]), "the bench measured another point"
    root = tmp_path / "copy"
    err = faultscan.apply_to_copy(HERE / "faults" / "char_last_crossing.patch", tech.ROOT, "uxel", root)
    assert not err, f"the patch does not apply: {err}"
    os.symlink(tech.ROOT / "cells", root / "cells")
    (root / "targets.toml").write_text((tech.ROOT / "targets.toml").read_text())
    (root / "build").mkdir()
    os.symlink(tech.BUILD / "uxel_c2cml_2", root / "build" / "uxel_c2cml_2")
    script = ("import sys, json\nfrom uxel import char\nc='uxel_c2cml_2'\np=char.make_plan(c)\nres=[]\n"
              "for inp, sts in char.sensitising(p).items():\n"
              "  for st in sts:\n    for a in range(len(char.SLEW[char.in_kind(p, inp)])):\n"
              "      res.append(char.task_arc(p, 'tt', inp, tuple(st), [a]))\n"
              "      if a: res.append(char.task_arc(p, 'tt', inp, tuple(st), [a - 1], between=True))\n"
              "res = char._ordered(res)\n"
              "rep = char.between_rows(p, 'tt', res, char.between_limit())\n"
              "mids = char.merge_rows([r for r in res if r.get('between')])\n"
              "sel = [tb for r in mids for tb in r['tables'] if tb['out'] == 'ZP' and tb['dir'] == sys.argv[2]]\n"
              "rep['trans'] = char._worst(sel, 'trans').tolist()\n"
              "open(sys.argv[1], 'w').write(json.dumps(rep))\n")
    out = tmp_path / "rep.json"
    r = subprocess.run([sys.executable, "-c", script, str(out), m["edge"]], cwd=root, capture_output=True, text=True,
                       env=dict({k: v for k, v in os.environ.items() if k != "UXEL_CELLS"}, PYTHONPATH=str(root),
                                PDK="ihp-sg13g2"))
    assert r.returncode == 0, r.stderr[-2000:]
    assert str(root) not in char.__file__
    bad = json.loads(out.read_text())
    assert not bad["multi"], "the copy still counts the crossings"
    sl, ld = char.SLEW["cmos"], char.LOAD["cml"]
    a = next(i for i in range(len(sl) - 1) if round(char.centre(sl, i) * 1e3, 2) == m["slew_ps"])
    b = next(j for j in range(len(ld) - 1) if round(char.centre(ld, j) * 1e3, 3) == m["load_ff"])
    copy_ps = bad["trans"][a][b] * 1e12
    pt = _centre(libs["tt"], "uxel_c2cml_2", m)
    es = figures[(libs["tt"]["path"].stem, "uxel_c2cml_2")]["edges"]["A"]
    bench = lb.worst([ed["outs"]["ZP"]["trans"] for ed in es
                      if ed["point"] == pt and "ZP" in ed["outs"] and ed["outs"]["ZP"]["dir"] == m["edge"]]) * 1e12
    assert abs(copy_ps - bench) > AGREE * bench, (copy_ps, bench)
    assert abs(m["trans_ps"] - bench) <= AGREE * bench, (m, bench)


def test_the_patch_says_it_is_a_test_bug():
    head = (HERE / "faults" / "char_last_crossing.patch").read_text().splitlines()[:3]
    assert any("deliberate test bug" in ln.lower() for ln in head), head
