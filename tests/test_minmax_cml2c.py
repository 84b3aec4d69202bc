"""Worst, least and greatest values of the CML-to-CMOS converters' family checks (uxel/cml2c.py) and of the 45-corner
bench (bench/pvt45_cml2c.py), fed unequal inputs in the order given and reversed (issue 60, case c-minmax).

Fed here, from tests/fixtures/c-minmax/reductions.toml (CASE_WHERE): the amplitude sweep's delay at one amplitude
(worst edge) and its Liberty reference (worst arc), the sweep's minimum input swing over corners, the load table's
delay at the bench load (worst of rise and fall), and the kit comparison's own and kit buffer worst delay.
Also the reductions the case does not list (ids C1-C11 but C8, P2, P3, as in the section heads below):
cml2c.transition's crossing pick on a ringing edge (C1: it reads the first 20 % and the first 80 % crossing; the
test pins that and shows it is not the widest reading: the unmet row load_table_transition_window), the sweep's
per-corner least passing amplitude scanned from the top (C4), the load table's max rise / fall delay and
transition (C7), dcd_power's worst Z/ZN skew by |x| and its verdict (C9), and the 45-corner bench's run levels (P2,
run_levels) and worst edge delay (P3, judge).
Not fed here: C8 (cml2c.steady, tests/test_pvt45_bench.py has it) and P1 (worst, the same file).

How: the real check functions run (amplitude_sweep, load_table, dcd_power, kit_compare, _lib_delay, _kit_delay,
judge, run_levels, transition); only the simulation layer is replaced with pytest's monkeypatch (cml2c.run_copies,
cml2c.kit_waves, the Liberty table read char.read_lib_table with char.LIB_DIR pointed at empty files in tmp_path,
and cml2c._area). The waves are drawn here as piecewise-linear ramps on a 1 ps grid with a chosen delay (and
20-80 % ramp) per edge; every crossing lies inside a straight segment, so the delays read back are exact to float
rounding. No cell is built, nothing is simulated (no ngspice), no Liberty file is parsed.
"""
import json
import math
import types
from pathlib import Path

import numpy as np
import pytest

import benches
from minmax_case import both, entry
from uxel import char, cml2c

HERE = Path(__file__).resolve().parent

SWEEP_WHERE = "amplitude sweep: delay at one amplitude (worst of its edges) and the Liberty reference (worst arc)"
MINSWING_WHERE = "amplitude sweep: the cell's minimum input swing over corners (the overview's column)"
LOAD_WHERE = "load table: the delay judged against the promise at the bench load (worst of rise and fall)"
KIT_WHERE = "kit comparison: own and kit buffer worst delay"
CASE_WHERE = (SWEEP_WHERE, MINSWING_WHERE, LOAD_WHERE, KIT_WHERE)

B = benches.load("pvt45_cml2c")
STEP = 1e-12
PS = 1e-12
BASE_PS = 200.0          # the delay of every edge the case does not set
RAMP_PS = 40.0           # the output's 0-100 % ramp unless set
SINGLE = "uxel_cml2c_1"      # Z only, drive sg13g2_buf_1
PAIR = "uxel_cml2c_cmp_1"    # Z and ZN


# ---- waves ------------------------------------------------------------------------------------------------------

def _pwl(pts, t):
    ts, vs = zip(*pts)
    return np.interp(t, ts, vs)


def _per_edge(x, k, default):
    if x is None:
        return default
    if isinstance(x, dict):
        return x.get(k, default)
    if isinstance(x, (list, tuple)):
        return x[k]
    return x


def draw(bits, bit, tstop, vdd, edge, z=None, zn=None, amp=0.15, i_a=1e-4):
    """Waves as run_copies returns them ({'t', 'd', 'z', 'zn', 'i'}) for an input of bits (bit long, input ramps
    edge long between -amp and +amp). z / zn: {'delay': ps per edge (a list, {edge index: ps} or one number; None
    in a list leaves that output edge out), 'ramp': the 0-100 % ramp in ps per edge, 'shape': {edge index: (l1, l2)}
    the run after that edge first at l1, then stepping to l2}. The delay is from the input's zero crossing
    (the middle of its ramp) to the middle of the output's ramp (its VDD/2 crossing on a full swing)."""
    n = int(round(tstop / STEP)) + 1
    t = np.arange(n) * STEP
    pin = [(0.0, amp if bits[0] else -amp)]
    outs = {"z": (z or {}, [(0.0, vdd if bits[0] else 0.0)], False),
            "zn": (zn or {}, [(0.0, 0.0 if bits[0] else vdd)], True)}
    k = 0
    for i in range(1, len(bits)):
        if bits[i] == bits[i - 1]:
            continue
        t0 = i * bit
        pin += [(t0, pin[-1][1]), (t0 + edge, amp if bits[i] else -amp)]
        tc = t0 + edge / 2
        for spec, pts, inv in outs.values():
            d = _per_edge(spec.get("delay"), k, BASE_PS)
            if d is None:
                continue
            r = _per_edge(spec.get("ramp"), k, RAMP_PS)
            high = bool(bits[i]) != inv
            shape = (spec.get("shape") or {}).get(k)
            new = shape[0] if shape else (vdd if high else 0.0)
            a, b = tc + d * PS - r * PS / 2, tc + d * PS + r * PS / 2
            pts += [(a, pts[-1][1]), (b, new)]
            if shape:
                pts += [(b + 60 * PS, new), (b + 80 * PS, shape[1])]
        k += 1
    w = {"t": t, "d": _pwl(pin, t), "i": np.full(n, i_a)}
    for name, (_spec, pts, _inv) in outs.items():
        w[name] = _pwl(pts + [(t[-1] + 1.0, pts[-1][1])], t)
    return w


def _cell(tmp_path, name, spec):
    return types.SimpleNamespace(name=name, pex=tmp_path / "none.pex.spice", dir=tmp_path / name, spec=spec,
                                 gds=tmp_path / "none.gds")


def _fake_runs(monkeypatch, make):
    """cml2c.run_copies replaced: make(corner name, copy) -> waves of that copy; the corner's own VDD."""
    calls = []

    def run_copies(cell, pex, cor, copies, tstop, run_dir, step=1e-12, tmax=None):
        calls.append((cor["name"], [c["tag"] for c in copies]))
        return {c["tag"]: make(cor["name"], c, tstop, cor["vdd"]) for c in copies}, cor["vdd"]
    monkeypatch.setattr(cml2c, "run_copies", run_copies)
    return calls


def _fake_lib(monkeypatch, tmp_path, arcs):
    """char.LIB_DIR at empty files of every corner; char.read_lib_table gives a flat table of arcs[corner][kind]
    (ps) around the bench's point, so char.interp2 (the real one) reads that value there."""
    d = tmp_path / "lib"
    d.mkdir(exist_ok=True)
    for lib in char.LIBS.values():
        (d / f"{lib}.lib").write_text("")
    monkeypatch.setattr(char, "LIB_DIR", d)
    by_lib = {f"{char.LIBS[cn]}.lib": v for cn, v in arcs.items()}

    def read_lib_table(lib, cell, out_pin, related=None, kind="cell_rise"):
        assert (out_pin, related) == ("Z", "AP"), (out_pin, related)
        v = by_lib[Path(lib).name][kind] / 1000.0
        return np.array([0.005, 0.5]), np.array([0.001, 0.1]), np.full((2, 2), v), related
    monkeypatch.setattr(char, "read_lib_table", read_lib_table)


# ---- C1: transition, the crossing pick (observation) ------------------------------------------------------------

def _ringing(vdd, falling):
    """An output edge that rises 0 -> 0.9 VDD from 100 to 150 ps, rings back to 0.7 VDD at 170 ps and up to 0.9
    VDD at 190 ps (the 80 % level crossed three times), settling at VDD; falling: its mirror VDD - v."""
    t = np.arange(0, 400e-12 + STEP / 2, STEP)
    v = _pwl([(0.0, 0.0), (100 * PS, 0.0), (150 * PS, 0.9 * vdd), (170 * PS, 0.7 * vdd), (190 * PS, 0.9 * vdd),
              (210 * PS, vdd), (400 * PS, vdd)], t)
    return {"t": t, "z": vdd - v if falling else v}


@pytest.mark.parametrize("falling", [False, True])
def test_transition_reads_the_first_crossing_of_each_level_on_a_ringing_edge(falling):
    """The edge crosses its near level (20 % rising, 80 % falling) once, at 111.1 ps, and its far level three
    times: 144.4, 160 and 180 ps. cml2c.transition reads the first crossing of both levels: 33.3 ps, rising and
    falling alike. The widest (pessimistic) reading, first near to last far crossing, would be 68.9 ps: the pick
    is not the pessimistic one at the far level. Pinned as the product reads it today; targets.toml's row
    load_table_transition_window holds it open."""
    vdd = 1.2
    w = _ringing(vdd, falling)
    got = cml2c.transition(w, vdd, 0.0, 400e-12, "z")
    near = 100 + 50 * (0.2 / 0.9)
    far = [100 + 50 * (0.8 / 0.9), 160.0, 180.0]
    assert got is not None
    assert math.isclose(got / PS, far[0] - near, abs_tol=1e-6), got / PS
    assert got / PS < far[-1] - near - 30
    # a clean ramp of 50 ps: 20-80 % is 30 ps, rising and falling
    t = np.arange(0, 300e-12 + STEP / 2, STEP)
    v = _pwl([(0.0, 0.0), (100 * PS, 0.0), (150 * PS, vdd), (300 * PS, vdd)], t)
    clean = cml2c.transition({"t": t, "z": vdd - v if falling else v}, vdd, 0.0, 300e-12, "z")
    assert math.isclose(clean / PS, 30.0, abs_tol=1e-6), clean


# ---- C2: _lib_delay, the worse of cell_rise and cell_fall (case) ------------------------------------------------

def test_case_lib_delay_is_the_worse_arc(monkeypatch, tmp_path):
    e = entry(SWEEP_WHERE)
    for rise, fall in both(e["reference_arcs_ps"]):
        _fake_lib(monkeypatch, tmp_path, {cn: {"cell_rise": rise, "cell_fall": fall} for cn in char.LIBS})
        for cn in ("tt", "ss"):
            got = cml2c._lib_delay(SINGLE, cn, 20)
            assert math.isclose(got, e["expected_reference_ps"], abs_tol=1e-9), (rise, fall, cn, got)


# ---- C3, C4, C5: the amplitude sweep ----------------------------------------------------------------------------

def _sweep(monkeypatch, tmp_path, plan, arcs, promise, judged=None, amps=None):
    """amplitude_sweep with plan[corner][amplitude] the output delays of its 4 edges (ps; missing: BASE_PS)."""
    if judged:
        monkeypatch.setattr(cml2c, "JUDGED", judged)
    if amps:
        monkeypatch.setattr(cml2c, "AMPS_MV", amps)
    _fake_lib(monkeypatch, tmp_path, arcs)

    def make(cn, c, tstop, vdd):
        assert c["bits"] == cml2c.SWEEP_BITS and c["bit"] == cml2c.SWEEP_BIT
        return draw(c["bits"], c["bit"], tstop, vdd, cml2c.EDGE,
                    z={"delay": plan.get(cn, {}).get(c["amp_mv"], BASE_PS)}, amp=c["amp_mv"] / 2000.0)
    calls = _fake_runs(monkeypatch, make)
    c = _cell(tmp_path, SINGLE, {"swing": {"min_input_mv": promise}, "bench": {"cload_ff": 20}})
    out = cml2c.amplitude_sweep(c)
    assert sorted(cn for cn, _ in calls) == sorted(cml2c.JUDGED), calls
    return out


def _arcs(e, order=0):
    r, f = both(e["reference_arcs_ps"])[order]
    return {cn: {"cell_rise": r, "cell_fall": f} for cn in char.LIBS}


def _row(out, amp):
    return next(r for r in out["datasheet"]["rows"] if r[0] == amp)


@pytest.mark.parametrize("arc_order", [0, 1])
def test_case_sweep_delay_is_the_worst_edge_against_the_worst_arc(monkeypatch, tmp_path, arc_order):
    """The case's edges at 300 mV (both corners, the other amplitudes BASE_PS): the delay is the worst edge, the
    reference the worse arc, and the amplitude passes (262 <= 1.1 x 244; a reference from the better arc, 230,
    would fail it at 253), so every amplitude passes and the minimum swing is the least, 50 mV."""
    e = entry(SWEEP_WHERE)
    for dl in both(e["edge_delays_ps"]):
        out = _sweep(monkeypatch, tmp_path, {cn: {300: dl} for cn in ("tt", "ss")}, _arcs(e, arc_order), 300)
        for cn in ("tt", "ss"):
            assert math.isclose(out["delay_ps"][cn][300], e["expected_ps"], abs_tol=1e-6), (dl, out["delay_ps"])
            assert out["min_swing_mv"][cn] == min(cml2c.AMPS_MV), (dl, out["min_swing_mv"])
        ref = e["expected_reference_ps"]
        assert f"tt {ref:.0f} ps (Liberty)" in out["datasheet"]["notes"][0], out["datasheet"]["notes"]
        assert _row(out, 300)[1:] == [f"{e['expected_ps']:.0f}"] * 2, _row(out, 300)
        assert out["ok"], out["why"]


@pytest.mark.parametrize("worst_ps,ok,shown", [(268.3, True, "268"), (268.5, False, "269 (>+10 %)")])
def test_case_sweep_delay_verdict_on_both_sides_of_the_ten_percent(monkeypatch, tmp_path, worst_ps, ok, shown):
    """The reference is 244 ps (the case's worse arc): the window 1.1 x 244 = 268.4 ps. The case's worst edge at
    300 mV (tt) moved to just inside / just past it, the other edges as the case gives them, in both orders: past
    it, 300 mV no longer passes, the minimum swing at tt is 400 mV and the promise of 300 mV fails."""
    e = entry(SWEEP_WHERE)
    base = list(e["edge_delays_ps"])
    base[base.index(max(base))] = worst_ps
    for dl in both(base):
        out = _sweep(monkeypatch, tmp_path, {"tt": {300: dl}}, _arcs(e), 300)
        assert math.isclose(out["delay_ps"]["tt"][300], worst_ps, abs_tol=1e-6), (dl, out["delay_ps"]["tt"])
        assert out["min_swing_mv"] == {"tt": 50 if ok else 400, "ss": 50}, (dl, out["min_swing_mv"])
        assert out["ok"] is ok, (dl, out["why"])
        assert _row(out, 300)[1:] == [shown, f"{BASE_PS:.0f}"], _row(out, 300)
        if not ok:
            assert "tt: minimum swing 400 mV > promised 300 mV" in out["why"], out["why"]


@pytest.mark.parametrize("amps_order", [0, 1])
def test_sweep_minimum_swing_is_scanned_down_from_the_top(monkeypatch, tmp_path, amps_order):
    """C4. At tt 150 mV fails on delay (300 ps > 1.1 x 244) while 100, 75 and 50 mV pass again; at ss 300 mV
    misses an edge while 250 mV and below pass. The minimum swing is the least amplitude from which every larger
    one passes: 200 mV at tt, 400 mV at ss (the least passing amplitude would be 50 at both). The amplitudes are
    given rising and falling (cml2c.AMPS_MV reversed)."""
    e = entry(SWEEP_WHERE)
    amps = both(cml2c.AMPS_MV)[amps_order]
    plan = {"tt": {150: [240.0, 300.0, 251.0, 249.0]}, "ss": {300: [240.0, None, 251.0, 249.0]}}
    out = _sweep(monkeypatch, tmp_path, plan, _arcs(e), 400, amps=amps)
    assert out["min_swing_mv"] == {"tt": 200, "ss": 400}, out["min_swing_mv"]
    assert out["min_input_swing_mv"] == 400
    assert out["ok"], out["why"]
    assert _row(out, 150)[1:] == ["300 (>+10 %)", f"{BASE_PS:.0f}"] and _row(out, 300)[2] == "wrong/missed edge"
    assert [r[0] for r in out["datasheet"]["rows"]] == amps


def _corner_plan(per_corner, e):
    """Every amplitude below the corner's minimum too slow (1.2 x the reference), the rest at BASE_PS."""
    slow = 1.2 * e["expected_reference_ps"]
    return {cn: {a: slow for a in cml2c.AMPS_MV if a < mv} for cn, mv in per_corner.items()}


@pytest.mark.parametrize("judged", [("tt", "ss"), ("ss", "tt")])
def test_case_minimum_input_swing_is_the_worst_corners(monkeypatch, tmp_path, judged):
    """The case's per-corner minimum swings, as given and swapped between the corners, the corners judged in
    either order: the overview's column (min_input_swing_mv) is the larger, 250 mV."""
    s, m = entry(SWEEP_WHERE), entry(MINSWING_WHERE)
    pc = m["per_corner_mv"]
    for vals in both([pc["tt"], pc["ss"]]):
        per = dict(zip(("tt", "ss"), vals))
        out = _sweep(monkeypatch, tmp_path, _corner_plan(per, s), _arcs(s), 300, judged=judged)
        assert out["min_swing_mv"] == per, (per, out["min_swing_mv"])
        assert out["min_input_swing_mv"] == m["expected_mv"], (per, out)
        assert out["ok"], out["why"]


@pytest.mark.parametrize("promise,ok", [(250, True), (249, False)])
def test_case_minimum_input_swing_verdict_on_both_sides(monkeypatch, tmp_path, promise, ok):
    """The promise [swing] min_input_mv at the worst corner's 250 mV (pass) and 1 mV below it (fail, naming that
    corner), the corners' swings as given and swapped."""
    s, m = entry(SWEEP_WHERE), entry(MINSWING_WHERE)
    pc = m["per_corner_mv"]
    for vals in both([pc["tt"], pc["ss"]]):
        per = dict(zip(("tt", "ss"), vals))
        out = _sweep(monkeypatch, tmp_path, _corner_plan(per, s), _arcs(s), promise)
        assert out["min_input_swing_mv"] == m["expected_mv"]
        assert out["ok"] is ok, (per, out["why"])
        worst = max(per, key=per.get)
        if not ok:
            assert f"{worst}: minimum swing {m['expected_mv']} mV > promised {promise} mV" in out["why"], out["why"]
            assert "; " not in out["why"], out["why"]   # the other corner passes


# ---- C6, C7: the load table -------------------------------------------------------------------------------------

def _load_plan(cn, o, rise, fall, trr=None, trf=None):
    """{(corner, output, load): (delays, ramps) per edge} with the case at (cn, o, 20 fF): the output's rising
    edges get rise (in order), its falling edges fall; the ramps trr / trf the same way (20-80 % = 0.6 x ramp)."""
    bits = cml2c.SWEEP_BITS
    dirs = [1 if bits[i] else -1 for i in range(1, len(bits)) if bits[i] != bits[i - 1]]
    want = 1 if o == "z" else -1
    ri, fi = iter(rise), iter(fall)
    rr, rf = iter(trr or [RAMP_PS] * len(rise)), iter(trf or [RAMP_PS] * len(fall))
    dl, rp = [], []
    for s in dirs:
        dl.append(next(ri) if s == want else next(fi))
        rp.append(next(rr) if s == want else next(rf))
    return {(cn, o, 20): (dl, rp)}


def _load(monkeypatch, tmp_path, plan, promise):
    def make(cn, c, tstop, vdd):
        out = {}
        for o in ("z", "zn"):
            dl, rp = plan.get((cn, o, c["cload_ff"]), (BASE_PS, RAMP_PS))
            out[o] = {"delay": dl, "ramp": rp}
        return draw(c["bits"], c["bit"], tstop, vdd, cml2c.EDGE, **out)
    _fake_runs(monkeypatch, make)
    c = _cell(tmp_path, PAIR, {"delay": {"max_ps": promise}, "bench": {"cload_ff": 20}})
    return cml2c.load_table(c)


@pytest.mark.parametrize("cn,o", [("tt", "z"), ("ss", "zn")])
@pytest.mark.parametrize("slack,ok", [(0.5, True), (-0.5, False)])
def test_case_load_table_delay_at_the_bench_load(monkeypatch, tmp_path, cn, o, slack, ok):
    """The case's rise and fall delays at the bench load on one output of one corner (every other edge BASE_PS),
    in the order given and reversed: delay_ps there is the worst of rise and fall, 262 ps, and the promise
    [delay] max_ps just above it passes, just below it fails, naming that output."""
    e = entry(LOAD_WHERE)
    promise = e["expected_ps"] + slack
    for rise, fall in zip(both(e["rise_ps"]), both(e["fall_ps"])):
        out = _load(monkeypatch, tmp_path, _load_plan(cn, o, rise, fall), promise)
        got = out["delay_ps"][f"{cn}/{o}/20fF"]
        assert math.isclose(got, e["expected_ps"], abs_tol=1e-6), (rise, fall, got)
        assert math.isclose(out["delay_ps"][f"{cn}/{o}/50fF"], BASE_PS, abs_tol=1e-6)
        assert out["ok"] is ok, (rise, fall, out["why"])
        if not ok:
            assert f"{cn} {o.upper()}: delay 262 ps at 20 fF > {promise} ps" in out["why"], out["why"]


@pytest.mark.parametrize("o", ["z", "zn"])
def test_load_table_rows_hold_the_max_rise_fall_and_transitions(monkeypatch, tmp_path, o):
    """C7. The datasheet row of (tt, output, 20 fF): delay rise / fall the larger of each (255, 262 from the case),
    transition rise / fall the larger of each: ramps 50 / 70 ps on the rising edges (20-80 % 30 / 42 ps) and 60 / 40
    ps on the falling ones (36 / 24 ps), each list in the order given and reversed."""
    e = entry(LOAD_WHERE)
    for rise, fall, trr, trf in zip(both(e["rise_ps"]), both(e["fall_ps"]), both([50.0, 70.0]),
                                    both([60.0, 40.0])):
        out = _load(monkeypatch, tmp_path, _load_plan("tt", o, rise, fall, trr, trf), 300)
        row = next(r for r in out["datasheet"]["rows"] if r[:3] == ["tt", o.upper(), 20])
        assert row[3:] == ["255", "262", "42", "36"], (rise, fall, trr, trf, row)
        other = next(r for r in out["datasheet"]["rows"] if r[:3] == ["ss", o.upper(), 20])
        assert other[3:] == ["200", "200", "24", "24"], other
        assert out["ok"], out["why"]


# ---- C9: dcd_power's worst Z/ZN skew ----------------------------------------------------------------------------

def _dcd(monkeypatch, tmp_path, skews, at, max_skew):
    """dcd_power on PAIR: every edge of Z and ZN 100 ps after the input, currents flat, but at corner `at` the
    5 Gb/s copy's ZN edges k = 3, 4, ... late by skews (ps; ZN minus Z), all in the first half of the run (the
    duty cycle is read in the second half)."""
    def make(cn, c, tstop, vdd):
        zn = {k + 3: 100.0 + s for k, s in enumerate(skews)} if (cn == at and c["tag"] == "r50") else {}
        return draw(c["bits"], c["bit"], tstop, vdd, cml2c.EDGE, z={"delay": 100.0},
                    zn={"delay": {k: zn.get(k, 100.0) for k in range(200)}})
    _fake_runs(monkeypatch, make)
    c = _cell(tmp_path, PAIR, {"dcd": {"max_pct": 5}, "skew": {"max_ps": max_skew}, "bench": {"cload_ff": 20}})
    return cml2c.dcd_power(c)


@pytest.mark.parametrize("at", ["tt", "ss"])
@pytest.mark.parametrize("skews,worst", [([2.0, -7.0, 5.0], -7.0), ([-2.0, 7.0, -5.0], 7.0)])
@pytest.mark.parametrize("slack,ok", [(0.1, True), (-0.1, False)])
def test_dcd_skew_is_the_worst_by_magnitude_with_its_verdict(monkeypatch, tmp_path, at, skews, worst, slack, ok):
    """C9. The skew is the edge with the largest |ZN - Z|, its sign kept (the largest magnitude negative in one
    set, so max() would give 5, positive in the other, so min() would give -5), in the order given and reversed;
    [skew] max_ps just above |worst| passes, just below fails as a miss naming the corner. Everything else passes
    (duty 50 %, currents flat), and the other corner's skew is 0."""
    lim = abs(worst) + slack
    for sk in both(skews):
        out = _dcd(monkeypatch, tmp_path, sk, at, lim)
        other = "ss" if at == "tt" else "tt"
        assert math.isclose(out["numbers"][at]["skew_ps"], worst, abs_tol=1e-6), (sk, out["numbers"][at])
        assert math.isclose(out["numbers"][other]["skew_ps"], 0.0, abs_tol=1e-6), out["numbers"][other]
        assert not out["fails"], out["fails"]
        assert out["ok"] is ok, (sk, out["why"])
        assert out["misses"] == ([] if ok else [f"{at}: Z/ZN skew {worst:.1f} ps > {lim} ps"]), out["misses"]
        row = next(r for r in out["datasheet"]["rows"] if r[0] == at and r[1].startswith("Z/ZN crossing skew"))
        assert row[2] == f"{worst:.1f} ps", row


# ---- C10, C11: kit_compare ------------------------------------------------------------------------------------

@pytest.mark.parametrize("own_order,kit_order", [(0, 1), (1, 0)])
def test_case_kit_compare_own_and_kit_worst_delay(monkeypatch, tmp_path, own_order, kit_order):
    """The case's edge delays for the cell (through run_copies) and for the kit buffer (through kit_waves, read by
    the real _kit_delay), one as given and the other reversed: both worst delays are 104 ps, in the returned row
    and in family/kit_row.json."""
    e = entry(KIT_WHERE)
    own, kit = both(e["edge_delays_ps"])[own_order], both(e["edge_delays_ps"])[kit_order]
    assert own != kit

    def make(cn, c, tstop, vdd):
        return draw(c["bits"], c["bit"], tstop, vdd, cml2c.EDGE, z={"delay": own})
    _fake_runs(monkeypatch, make)
    seen = []

    def kit_waves(kit_cell, cor, load_ff, run_dir, bits=cml2c.SWEEP_BITS, bit=cml2c.SWEEP_BIT, tstop=None,
                  edge=cml2c.EDGE):
        seen.append((kit_cell, load_ff))
        w = draw(bits, bit, tstop or len(bits) * bit, cor["vdd"], edge, z={"delay": kit}, amp=cor["vdd"] / 2)
        return {"t": w["t"], "d": w["d"], "z": w["z"]}
    monkeypatch.setattr(cml2c, "kit_waves", kit_waves)
    monkeypatch.setattr(cml2c, "_area", lambda gds: 10.0)
    c = _cell(tmp_path, SINGLE, {})
    out = cml2c.kit_compare(c)
    assert seen == [("sg13g2_buf_1", 20)], seen
    row = out["row"]
    assert math.isclose(row["delay"], e["expected_ps"], abs_tol=1e-6), (own, row)
    assert math.isclose(row["kit_delay"], e["expected_ps"], abs_tol=1e-6), (kit, row)
    stored = json.loads((tmp_path / SINGLE / "family" / "kit_row.json").read_text())
    assert math.isclose(stored["delay"], e["expected_ps"], abs_tol=1e-6)
    assert math.isclose(stored["kit_delay"], e["expected_ps"], abs_tol=1e-6)
    assert out["datasheet"]["rows"][0][2] == out["datasheet"]["rows"][0][5] == "104"
    assert out["ok"] and out["why"] == "kit comparison: 104 ps vs sg13g2_buf_1 104 ps", out["why"]


def test_kit_compare_worst_delay_with_unequal_own_and_kit(monkeypatch, tmp_path):
    """C10 / C11 apart: own edges [98, 120, 101, 100] and kit edges [90, 95, 130, 92] (and both reversed) give 120
    and 130, so neither figure is the other's nor a least."""
    for own, kit in zip(both([98.0, 120.0, 101.0, 100.0]), both([90.0, 95.0, 130.0, 92.0])):
        def make(cn, c, tstop, vdd, own=own):
            return draw(c["bits"], c["bit"], tstop, vdd, cml2c.EDGE, z={"delay": own})
        _fake_runs(monkeypatch, make)
        monkeypatch.setattr(cml2c, "kit_waves", lambda kc, cor, lf, rd, kit=kit: {
            k: v for k, v in draw(cml2c.SWEEP_BITS, cml2c.SWEEP_BIT, len(cml2c.SWEEP_BITS) * cml2c.SWEEP_BIT,
                                  cor["vdd"], cml2c.EDGE, z={"delay": kit}).items() if k in ("t", "d", "z")})
        monkeypatch.setattr(cml2c, "_area", lambda gds: 10.0)
        row = cml2c.kit_compare(_cell(tmp_path, SINGLE, {}))["row"]
        assert math.isclose(row["delay"], 120.0, abs_tol=1e-6) and math.isclose(row["kit_delay"], 130.0,
                                                                                 abs_tol=1e-6), (own, kit, row)


# ---- P2, P3: bench/pvt45_cml2c.py -----------------------------------------------------------------------------

LEVEL_BITS = [0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0]   # edges k = 0..7; k = 2 starts 111, k = 3 starts 000


@pytest.mark.parametrize("o", ["z", "zn"])
def test_run_levels_peak_and_trough_wherever_they_lie_in_the_run(o):
    """P2. The run of three ones after the settling bits first at 1.15 V then 1.0 V, and the other way round; the
    run of three zeros first at 0.05 V then 0.15 V, and the other way round: its peak is 1.15 V and its trough
    0.05 V in both orders (the first or last sample, or the trough of a ones run, would read ~0.6 V or the other
    level). ZN sees the complement: there the runs after edges 2 and 3 are zeros and ones."""
    vdd, first = 1.2, 4
    bit, tstop = B.BIT, (len(LEVEL_BITS) + 2) * B.BIT
    for hi, lo in zip(both([1.15, 1.0]), both([0.05, 0.15])):
        shape = {2: tuple(hi), 3: tuple(lo)} if o == "z" else {2: tuple(lo), 3: tuple(hi)}
        w = draw(LEVEL_BITS, bit, tstop, vdd, B.EDGE, z={"delay": 100.0, "shape": shape if o == "z" else None},
                 zn={"delay": 100.0, "shape": shape if o == "zn" else None})
        e = cml2c.edges(w, vdd, o)
        assert len(e) == 8 and all(e), e
        ones, zeros = B.run_levels(w, vdd, o, e, LEVEL_BITS, bit, first)
        if o == "z":
            assert ones[0] == pytest.approx(1.15) and zeros[0] == pytest.approx(0.05), (hi, lo, ones, zeros)
            assert ones[1:] == pytest.approx([vdd] * 2) and zeros[1:] == pytest.approx([0.0] * 2), (ones, zeros)
        else:
            assert zeros[0] == pytest.approx(0.05) and ones[0] == pytest.approx(1.15), (hi, lo, ones, zeros)
            assert zeros[1:] == pytest.approx([0.0] * 2) and ones[1:] == pytest.approx([vdd] * 2), (ones, zeros)
        assert B.worst(ones, "ones") == pytest.approx(1.15) and B.worst(zeros, "zeros") == pytest.approx(0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_judge_worst_delay_is_the_slowest_edge(order):
    """P3. B.BITS drawn with every edge 100 ps late but Z's edges 20 and 40 (130 and 115 ps, then 115 and 130)
    and ZN's 30 and 50 (112 and 124 ps, then reversed): worst_delay_ps is 130 on Z and 124 on ZN, the median
    stays 100, and the corner passes."""
    vdd = 1.2
    z = dict(zip((20, 40), both([130.0, 115.0])[order]))
    zn = dict(zip((30, 50), both([112.0, 124.0])[order]))
    n = sum(1 for i in range(1, len(B.BITS)) if B.BITS[i] != B.BITS[i - 1])
    w = draw(B.BITS, B.BIT, B.TSTOP, vdd, B.EDGE, z={"delay": {k: z.get(k, 100.0) for k in range(n)}},
             zn={"delay": {k: zn.get(k, 100.0) for k in range(n)}})
    ok, why, figs = B.judge(w, vdd, ["z", "zn"])
    assert ok, why
    assert figs["Z"]["worst_delay_ps"] == 130.0 and figs["ZN"]["worst_delay_ps"] == 124.0, figs
    assert figs["Z"]["median_delay_ps"] == 100.0 and figs["ZN"]["median_delay_ps"] == 100.0, figs
    assert why == "Z delay 130.0 ps, ZN delay 124.0 ps", why
