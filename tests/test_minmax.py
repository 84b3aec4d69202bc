"""Worst, least and greatest values fed unequal inputs in both orders (the case c-minmax,
tests/fixtures/c-minmax/reductions.toml, and the reductions it does not list).

- Every entry of the case is fed by exactly one test file (its CASE_WHERE), in the order given and reversed; a
  test file naming an entry the case does not hold fails too.
- Here: the library overview's CML bench load (overview.bench_load); the Liberty tables' worst over the input
  states that sensitise an arc, entry by entry (char._worst, through char.cell_model into the written tables) and
  char --verify's re-simulated figure (char.worst_of); the input pins' rise and fall capacitances and the pins'
  limits written to Liberty (char.cell_model, char.render_lib); the most threshold crossings over states
  (char.between_rows) and the worst figure off named in a cell's Liberty comment (char.between_words); the front-end
  study's lumped capacitance per role (role_caps) and a corner's least margin (margin).
- The other reductions are fed in tests/test_minmax_sim.py (the extracted-netlist check, the enable check, the
  4:1 selector), tests/test_minmax_cml2c.py (the converters' family checks, the 45-corner bench) and
  tests/test_minmax_bias.py (the bias cells and uxel_isteer4).
Plain numbers only: no cell is built and nothing is simulated here.
"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

import benches
from minmax_case import CASE, both, entry
from uxel import char, overview

HERE = Path(__file__).resolve().parent
FEEDERS = ["test_minmax.py", "test_minmax_sim.py", "test_minmax_cml2c.py", "test_minmax_bias.py"]

LOAD_WHERE = "library overview: a CML output's bench load (larger input capacitance of AP and AN of the load cell)"
LIB_WHERE = ("Liberty: a table over the input states that sensitise an arc (largest entry by entry), and char "
             "--verify's re-simulated delay")
CASE_WHERE = (LOAD_WHERE, LIB_WHERE)


# ---- every entry fed by one file ------------------------------------------------------------------------------

def _claims():
    out = {}
    for name in FEEDERS:
        path = HERE / name
        assert path.exists(), f"{path} is missing: its case entries are not fed"
        spec = importlib.util.spec_from_file_location(f"_feeder_{path.stem}", path)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        claim = getattr(mod, "CASE_WHERE", None)
        assert isinstance(claim, tuple), f"{name} has no CASE_WHERE tuple"
        for w in claim:
            out.setdefault(w, []).append(name)
    return out


def test_every_entry_of_the_case_is_fed_by_one_file():
    claims = _claims()
    wheres = [e["where"] for e in CASE]
    assert len(wheres) == len(set(wheres)), "two entries of the case share a where"
    assert not [w for w in wheres if w not in claims], [w for w in wheres if w not in claims]
    assert not [w for w in claims if w not in wheres], [w for w in claims if w not in wheres]
    assert all(len(v) == 1 for v in claims.values()), {w: v for w, v in claims.items() if len(v) > 1}


def test_a_missing_or_unknown_entry_is_found(tmp_path):
    """The registry's own inputs garbled: a where the case does not hold, and none at all."""
    with pytest.raises(KeyError):
        entry("nokit: no such reduction")
    claims = {w: ["x.py"] for w in CASE_WHERE}
    wheres = [e["where"] for e in CASE]
    assert [w for w in wheres if w not in claims], "the registry would pass with two files' entries"


# ---- the library overview's CML bench load (case) -------------------------------------------------------------

def _cml(out, bench):
    return {"kind": "cml", "pins": {"cml_in": [], "cmos_in": ["A"], "cml_out": out.get("cml", []),
                                    "cmos_out": out.get("cmos", [])}, "bench": bench}


def test_case_overview_bench_load_is_the_larger_input():
    e = entry(LOAD_WHERE)
    for ap, an in both(e["inputs_ff"]):
        caps = ({("L", "AP"): ap * 1e-3, ("L", "AN"): an * 1e-3}, Path("x.lib"))
        got = overview.bench_load("c", _cml({"cml": ["Z"]}, {"load": "L"}), caps)
        assert got[0] == pytest.approx(e["expected_ff"] * 1e-3), (ap, an, got)


# ---- Liberty: the worst over the states that sensitise an arc (case) ------------------------------------------

def test_case_liberty_worst_over_states_entry_by_entry():
    e = entry(LIB_WHERE)
    for a, b in both([e["state_a_ps"], e["state_b_ps"]]):
        got = char._worst([{"delay": np.array(a)}, {"delay": np.array(b)}], "delay")
        assert got.tolist() == e["expected_ps"], (a, b, got)
        flat = [x for row in a for x in row] + [x for row in b for x in row]
        assert got.tolist() != np.minimum(np.array(a), np.array(b)).tolist() and max(flat) in got


def _two_state_plan():
    """A made-up cell ZP = A xor B (CMOS inputs, CML output), the plan the characterisation reads."""
    return {"cell": "t", "kind": "cml", "area": 1.0, "ports": ["A", "B", "ZP", "ZN", "VBN", "VDD", "VSS"],
            "ins": ["A", "B"], "outs": ["ZP", "ZN"], "bias": "VBN", "cml_in": [], "cmos_in": ["A", "B"],
            "cml_out": ["Z"], "cmos_out": [], "logical": ["A", "B"], "swing": 0.3, "bias_out": False,
            "truth": [[[a, b], {"ZP": a ^ b, "ZN": 1 - (a ^ b)}] for a in (0, 1) for b in (0, 1)]}


def _state_results(tables, caps):
    """Task results of the two states of B: tables[s] the delay (s) at every (slew, load) of state s, caps[s] the
    input pin A's {rise, fall} capacitance (F) in state s."""
    n1, n2 = len(char.SLEW["cmos"]), len(char.LOAD["cml"])
    res = []
    for s in (0, 1):
        for a in range(n1):
            tbs = []
            for o in ("ZP", "ZN"):
                for ind in ("rise", "fall"):
                    up = (ind == "rise") != bool(s)
                    d = "rise" if (up if o == "ZP" else not up) else "fall"
                    tbs.append({"out": o, "in_dir": ind, "dir": d, "mode": "differential", "rows": [a],
                                "delay": [list(tables[s][a])], "trans": [[2e-11] * n2], "energy": [[1e-14] * n2],
                                "crossings": [[1] * n2]})
            res.append({"input": "A", "state": [s], "rows": [a], "tables": tbs,
                        "caps": {"A": caps[s]} if a == char.CAP_SLEW_I else {}})
    res.append({"leak": [[[a, b], 1e-4] for a in (0, 1) for b in (0, 1)], "bias_cap": 1e-14})
    return res


def test_case_liberty_tables_written_hold_the_larger_state_entry_by_entry():
    """The case's two states placed in the top-left corner of a whole table (the rest equal): the written
    cell_rise/cell_fall hold the larger entry by entry, whichever state comes first."""
    e = entry(LIB_WHERE)
    n1, n2 = len(char.SLEW["cmos"]), len(char.LOAD["cml"])

    def table(small):
        t = np.full((n1, n2), 40e-12)
        t[:2, :2] = np.array(small) * 1e-12
        return t
    for a, b in both([e["state_a_ps"], e["state_b_ps"]]):
        cap = {"rise": 1e-14, "fall": 1e-14}
        cell = char.cell_model(_two_state_plan(), "tt", _state_results([table(a), table(b)], [cap, cap]))
        pins = {p["name"]: p for p in cell["pins"]}
        for t in pins["ZP"]["timings"]:
            for tb in t["tables"]:
                if tb["kind"].startswith("cell"):
                    vals = [[float(x) for x in row.split(",")] for row in tb["rows"]]
                    got = [[round(v * 1e3, 6) for v in row[:2]] for row in vals[:2]]
                    assert got == e["expected_ps"], (tb["kind"], got)


@pytest.mark.parametrize("figs", [[20.0, 35.0, 50.0], [50.0, 20.0, 35.0]])
def test_verify_figure_is_the_worst_over_states(figs):
    e = entry(LIB_WHERE)
    for fs in both(figs):
        assert char.worst_of(fs) == 50.0
    # the case's verify reading: the worst over the states of one point of its tables
    for a, b in both([e["state_a_ps"], e["state_b_ps"]]):
        assert char.worst_of([a[1][1], b[1][1]]) == e["expected_ps"][1][1]


# ---- Liberty: the reductions the case does not list ---------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [((1e-14, 3e-14), (4e-14, 2e-14))])
def test_input_capacitances_are_the_largest_over_states_in_both_orders(rise, fall):
    """rise_capacitance, fall_capacitance and capacitance (their mean): each the largest over the states, the
    larger rise in one state and the larger fall in the other."""
    n1, n2 = len(char.SLEW["cmos"]), len(char.LOAD["cml"])
    t = np.full((n1, n2), 40e-12)
    caps = [{"rise": rise[0], "fall": fall[0]}, {"rise": rise[1], "fall": fall[1]}]
    for cs in both(caps):
        cell = char.cell_model(_two_state_plan(), "tt", _state_results([t, t], cs))
        a = {p["name"]: p for p in cell["pins"]}["A"]
        assert float(a["rise_capacitance"]) == pytest.approx(0.03), a
        assert float(a["fall_capacitance"]) == pytest.approx(0.04), a
        assert float(a["capacitance"]) == pytest.approx(0.035), a


def test_pin_limits_are_the_greatest_index_points(monkeypatch):
    """max_transition and max_capacitance are the axes' largest points, and the library's default_max_transition
    the larger of the two input axes', whichever is larger (axes given in rising order, as the tables need)."""
    n1, n2 = len(char.SLEW["cmos"]), len(char.LOAD["cml"])
    t = np.full((n1, n2), 40e-12)
    cap = {"rise": 1e-14, "fall": 1e-14}
    cell = char.cell_model(_two_state_plan(), "tt", _state_results([t, t], [cap, cap]))
    pins = {p["name"]: p for p in cell["pins"]}
    assert float(pins["A"]["max_transition"]) == pytest.approx(max(char.SLEW["cmos"]))
    assert float(pins["ZP"]["max_capacitance"]) == pytest.approx(max(char.LOAD["cml"]))
    assert min(char.SLEW["cmos"]) < max(char.SLEW["cmos"]) and min(char.LOAD["cml"]) < max(char.LOAD["cml"])
    for cmos, cml in ((0.5, 0.3), (0.3, 0.5)):
        monkeypatch.setitem(char.SLEW, "cmos", [0.01, cmos])
        monkeypatch.setitem(char.SLEW, "cml", [0.02, cml])
        text = char.render_lib("tt", [])
        line = next(ln for ln in text.splitlines() if "default_max_transition" in ln)
        assert float(line.split(":")[1].strip(" ;")) == pytest.approx(0.5), line


def test_between_rows_most_crossings_over_states_in_both_orders():
    """Two states of one arc, one wave passing a threshold 3 times in the first state and once in the second at a
    centre point, and twice and once in the other order of a second point: the multi list holds 3 and 2."""
    sl, ld = char.SLEW["cmos"], char.LOAD["cmos"]
    n1, n2 = len(sl), len(ld)
    idx = np.full((n1, n2), 50e-12)
    cen = np.full((n1 - 1, n2 - 1), 50e-12)

    def res(order):
        out = []
        for st in range(2):
            k = st if order == 0 else 1 - st
            for a in range(n1):
                tb = [{"out": "Z", "in_dir": d, "dir": d, "mode": "cmos", "rows": [a], "delay": [list(idx[a])],
                       "trans": [list(idx[a])], "energy": [[0.0] * n2], "crossings": [[1] * n2]}
                      for d in ("rise", "fall")]
                out.append({"input": "A", "state": [st], "rows": [a], "tables": tb, "caps": {}})
            for a in range(n1 - 1):
                cr = [[1] * (n2 - 1) for _ in range(n1 - 1)]
                if k == 0:
                    cr[0][0] = 3
                else:
                    cr[1][1] = 2
                tb = [{"out": "Z", "in_dir": d, "dir": d, "mode": "cmos", "rows": [a], "delay": [list(cen[a])],
                       "trans": [list(cen[a])], "energy": [[0.0] * (n2 - 1)], "crossings": [cr[a]]}
                      for d in ("rise", "fall")]
                out.append({"input": "A", "state": [st], "rows": [a], "between": True, "tables": tb, "caps": {}})
        return out
    plan = {"cell": "t", "kind": "cmos", "outs": ["Z"], "logical": ["A"], "cml_in": [], "cmos_in": ["A"],
            "cml_out": [], "cmos_out": ["Z"]}
    for order in (0, 1):
        rep = char.between_rows(plan, "tt", res(order), char.between_limit())
        got = sorted((m["edge"], m["crossings"]) for m in rep["multi"])
        assert got == [("fall", 2), ("fall", 3), ("rise", 2), ("rise", 3)], (order, rep["multi"])


def test_between_words_name_the_largest_error_in_both_orders():
    a = {"arc": "A -> Z", "kind": "cell_rise", "slew_ps": 49.0, "load_ff": 4.9, "err_pct": -15.9}
    b = dict(a, kind="fall_transition", load_ff=1.7, err_pct=62.8)
    c = dict(a, load_ff=2.5, err_pct=7.0)
    for off in ([a, b, c], [c, b, a]):
        text = char.between_words({"off": off, "compared": 10, "multi": []})
        assert "the worst fall_transition of A -> Z by +63 % at 49 ps, 1.7 fF" in text, text


# ---- the front-end study ----------------------------------------------------------------------------------------

S = benches.load("cml2c_study")


def test_study_role_caps_take_the_larger_net_in_both_orders():
    nets = [n for r, ns in S.ROLES.items() if len(ns) == 2 for n in ns]
    assert nets, "no role with two nets"
    for order in (0, 1):
        caps = {}
        for r, ns in S.ROLES.items():
            vals = [2.5] if len(ns) == 1 else [1.0, 2.5] if order == 0 else [2.5, 1.0]
            caps.update(zip(ns, vals))
        got = S.role_caps(caps)
        assert got == {r: 2.5 for r in S.ROLES}, (order, got)


def test_study_margin_is_the_least_term_in_both_orders():
    """Three terms of a corner's margin (ones level, zeros level, duty), each the least in turn."""
    vdd = 1.2
    terms = [{"ones_reach_v": 0.95 * vdd, "zeros_reach_v": 0.05 * vdd, "duty_pct": 50.0},   # 0.5, 0.5, 1.0
             {"ones_reach_v": 0.99 * vdd, "zeros_reach_v": 0.08 * vdd, "duty_pct": 51.0},   # 0.9, 0.2, 0.8
             {"ones_reach_v": 0.97 * vdd, "zeros_reach_v": 0.02 * vdd, "duty_pct": 53.5}]   # 0.7, 0.8, 0.3
    want = [0.5, 0.2, 0.3]
    for z, w in zip(terms, want):
        assert S.margin((True, "", {"Z": dict(z, edges=10)}), vdd) == pytest.approx(w), z
