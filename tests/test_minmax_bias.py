"""Worst, least and greatest values of the bias cells' and uxel_isteer4's family checks (uxel/bias.py), fed unequal
plain numbers in both orders.

Case entry fed (tests/fixtures/c-minmax/reductions.toml, read by its exact `where`, fed as given and reversed):
uxel_isteer4's leak of the unselected outputs and its selection time (check_isteer4 with steer_measure replaced by
the case's lists; and through the real steer_measure on currents computed here). Their verdicts against the cell's
own limits (cells/uxel_isteer4/spec.toml [dc] leak_max_ua, select_max_ps): the case's numbers, and the greatest
put just past the limit (fail) and just inside (pass), the others as the case gives them, in both orders.

Sites fed without a case entry (the ids B1..B14 of the section heads below): B1 check_bias_tail's smaller
degeneration drop and its verdict; B2 its worst systematic ratio error (table and result); B3 its IREF pin voltage
range (datasheet note); B5 check_bias_replica's swing-error band; B6 settle_ns's latest out-of-band time (directly,
and its verdict through check_bias_replica); B7, B8 steer_measure's worst unselected output per vector and worst
output while parked; B9 check_isteer4's selected min/max, B11 its worst parked output with its verdict, B14 the
parked DC worst output per temperature with its verdict. B4 and B13 are MAX measures inside ngspice decks: only
the deck text the check writes is read here (that it asks for max, not min); nothing runs that deck.

How: the checks run as they are with bias._ngspice replaced by a writer of stated rows (and, for the start-up and
the steering transient, of a wave file the real reader then reads), bias._corner_libs by a comment (no kit path),
bias.fanout_pex by a stub subcircuit, the extraction by a few device lines enough for the checks' own node
finders, and sim.verilog_outputs by the words expected. Limits come from the cells' real spec.toml. What is not fed
here: ngspice itself (nothing is simulated), extraction, the datasheet/overview readers of these figures.
Run once against scratch copies of the tree with each site's min and max swapped (and steer_measure's first
half-current sample turned into the last): every such copy failed at least one test here, in both orders where
the test is fed in two.
"""
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from uxel import bias, sim, spec, tech
from minmax_case import both, entry


STEER_WHERE = "uxel_isteer4: leak of the unselected outputs (greatest judged) and selection time (slowest judged)"
CASE_WHERE = (STEER_WHERE,)

TEMPS = bias.TEMPS


def with_greatest(xs, value):
    """xs with its greatest item replaced by value (the others as given)."""
    xs = list(xs)
    xs[xs.index(max(xs))] = value
    return xs


def test_every_entry_this_file_feeds_is_in_the_case():
    for w in CASE_WHERE:
        entry(w)


def _cell(tmp_path, name, pex_text):
    d = tmp_path / name
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{name}.pex.spice"
    p.write_text(pex_text)
    return SimpleNamespace(name=name, dir=d, pex=p, spec=spec.load(name), gds=None, spice=None)


def _common(monkeypatch, tmp_path):
    """No kit path in the decks, and a stub extraction of the fanout cell (its pins only)."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    fan = tmp_path / "fanout.pex.spice"
    fan.write_text(f".subckt {bias.FANOUT_CELL} AP AN ZP ZN VBN VDD VSS\n.ends\n")
    monkeypatch.setattr(bias, "_corner_libs", lambda corner, mismatch=False: [f"* corner {corner} {mismatch}"])
    monkeypatch.setattr(bias, "fanout_pex", lambda c: fan)


class Ngspice:
    """bias._ngspice replaced: rows(name, text, tag, width, n, temps) gives the rows of one deck; every deck is kept
    (decks[name] = text). The rows' widths and counts are checked against what the check asks for."""

    def __init__(self, rows):
        self.rows, self.decks = rows, {}

    def __call__(self, cell, run_dir, name, text, tag="ROW", width=None, n=None, temps=False):
        Path(run_dir).mkdir(parents=True, exist_ok=True)
        self.decks[name] = text
        out = self.rows(Path(run_dir), name, text, tag, width, n)
        if width is not None:
            assert all(len(r) == width for r in out), (name, width, out)
        if temps:
            assert [r[0] for r in out] == [float(t) for t in TEMPS], (name, out)
        if n is not None:
            assert len(out) == n, (name, n, len(out))
        return out


# ---- uxel_bias_tail: B1 (smaller degeneration drop, judged), B2 (max systematic ratio error), B3 (IREF range) ----
TAIL_PEX = """.subckt uxel_bias_tail IREF VBN VDD VSS
X0 IREF IREF S1 VDD sg13_lv_pmos w=3.6u l=0.5u ng=4
X1 VBN IREF S2 VDD sg13_lv_pmos w=7.2u l=0.5u ng=8
X2 VDD S1 VSS rppd w=0.5u l=5u
X3 VDD S2 VSS rppd w=0.5u l=5u
X4 VBN VBN VSS VSS sg13_lv_nmos w=1.8u l=0.5u ng=1
.ends
"""


def _tail(monkeypatch, tmp_path, err=None, d12=None, viref=None):
    """check_bias_tail on stated rows. err[(corner, deg)]: the ratio error (fraction) per temperature;
    d12[corner]: (drop R1, drop R2) in mV per temperature; viref[corner]: the IREF pin (V) per temperature.
    Everything else passes its limits."""
    _common(monkeypatch, tmp_path)
    err = err or {}
    d12 = d12 or {}
    viref = viref or {}

    def rows(run_dir, name, text, tag, width, n):
        if tag == "MC":
            return [[2.0 + 0.002 * ((k % 5) - 2)] for k in range(n)]
        corner = name.split("_")[1]
        deg = not name.endswith("_nodeg")
        out = []
        for j, t in enumerate(TEMPS):
            e = err.get((corner, deg), [0.01] * len(TEMPS))[j]
            isup = bias.IREF_UA + bias.IREF_UA * 2 * (1 + e)        # ratio = (isup - IREF) / IREF = 2 (1 + e)
            d1, d2 = d12.get(corner, [(150.0, 140.0)] * len(TEMPS))[j]
            vi = viref.get(corner, [0.6] * len(TEMPS))[j]
            #        t  vbn   vbnr  it     itr    sw     swr    isup  d1  d2  viref
            out.append([float(t), 0.5, 0.5, 100.0, 100.0, 300.0, 300.0, isup, d1, d2, vi])
        return out

    ng = Ngspice(rows)
    monkeypatch.setattr(bias, "_ngspice", ng)
    return bias.check_bias_tail(_cell(tmp_path, "uxel_bias_tail", TAIL_PEX))


def test_bias_tail_stub_passes_as_stated(monkeypatch, tmp_path):
    """The stated rows pass every limit (so a failure below is the one fed)."""
    res = _tail(monkeypatch, tmp_path)
    assert res["ok"], res["why"]


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("delta,ok", [(-1.0, False), (1.0, True)])
def test_bias_tail_judges_the_smaller_degeneration_drop(monkeypatch, tmp_path, order, delta, ok):
    """B1: at ss 85 C one drop just past (1 mV under) or just inside (1 mV over) degeneration_min_mv, the other
    150 mV, in both orders (R1 low, then R2 low)."""
    lim = spec.load("uxel_bias_tail")["dc"]["degeneration_min_mv"]
    low = lim + delta
    pair = [low, 150.0] if order == 0 else [150.0, low]
    j = TEMPS.index(85)
    d = [(150.0, 140.0)] * len(TEMPS)
    d[j] = tuple(pair)
    res = _tail(monkeypatch, tmp_path, d12={"ss": d})
    assert res["ok"] is ok, res["why"]
    msg = f"degeneration drop {low:.0f} mV < {lim} at ss 85 C"
    assert (msg in res["why"]) is (not ok), res["why"]
    row = next(r for r in res["table"] if r[0] == "ss" and r[1] == 85)
    assert row[9:11] == [f"{pair[0]:.1f}", f"{pair[1]:.1f}"]


SYS_TT = [0.005, -0.012, 0.031, 0.008, -0.020]     # ratio error (fraction) per temperature, degenerated, tt
SYS_SS = [0.011, 0.004, -0.009, 0.019, 0.002]
NOD_TT = [0.030, 0.012, -0.064, 0.021, 0.017]      # resistors shorted
NOD_SS = [0.009, 0.041, 0.015, -0.006, 0.010]


@pytest.mark.parametrize("order", [0, 1])
def test_bias_tail_reports_the_worst_systematic_ratio_error(monkeypatch, tmp_path, order):
    """B2: the ratio error over corners x temperatures (the greatest magnitude in a different place in the two
    orders): result ratio_max_err_pct and the datasheet's 'max systematic error' column."""
    f = (lambda xs: xs) if order == 0 else (lambda xs: xs[::-1])
    err = {("tt", True): f(SYS_TT), ("ss", True): f(SYS_SS), ("tt", False): f(NOD_TT), ("ss", False): f(NOD_SS)}
    res = _tail(monkeypatch, tmp_path, err=err)
    assert res["ok"], res["why"]
    got = res["ratio_max_err_pct"]
    assert got["degenerated"] == pytest.approx(3.1, abs=1e-9)
    assert got["shorted"] == pytest.approx(6.4, abs=1e-9)
    rtab = res["datasheet"]["notes"][-1]
    assert "| 3.10 % |" in rtab and "| 6.40 % |" in rtab, rtab


VIREF_TT = [0.612, 0.587, 0.640, 0.655, 0.601]
VIREF_SS = [0.598, 0.512, 0.633, 0.620, 0.575]


@pytest.mark.parametrize("order", [0, 1])
def test_bias_tail_reports_the_iref_pin_range(monkeypatch, tmp_path, order):
    """B3: the IREF pin's least..greatest voltage over the table (datasheet note), in both orders."""
    f = (lambda xs: xs) if order == 0 else (lambda xs: xs[::-1])
    res = _tail(monkeypatch, tmp_path, viref={"tt": f(VIREF_TT), "ss": f(VIREF_SS)})
    assert res["ok"], res["why"]
    note = res["datasheet"]["notes"][0]
    assert "the pin sits 512..655 mV above VSS" in note, note


# ---- uxel_bias_replica: B5 (swing-error band), B6 (latest out-of-band time, judged), B4 (deck text) -------------
REPLICA_PEX = """.subckt uxel_bias_replica VBN VDD VSS
X0 TR VBN VSS VSS sg13_lv_nmos w=1.8u l=0.5u ng=1
X1 REP VDD TR VSS sg13_lv_nmos w=1u l=0.13u ng=1
X2 DA REP CS VSS sg13_lv_nmos w=1u l=1u ng=1
X3 VBN TGT CS VSS sg13_lv_nmos w=1u l=1u ng=1
X4 VDD RM VSS rppd w=0.5u l=6.73u
X5 RM REP VSS rppd w=0.5u l=6.73u
.ends
"""
VF = 0.55


def _wave(bad, until_ns=400, vf=VF):
    """A start-up wave (time, v(vbn)) a sample per ns to until_ns: within 0.5 % of vf except at the times of bad
    {ns: fraction off vf}."""
    lines = []
    for k in range(until_ns + 1):
        v = vf * (1 + bad.get(k, 0.005 * (-1) ** k))
        lines.append(f" {k * 1e-9:.7e}  {v:.7e} \n")
    return "".join(lines)


def _replica(monkeypatch, tmp_path, errs=None, wave=None, overshoot=0.02):
    """check_bias_replica on stated rows: errs[corner] the cmlbuf_1 swing's error (%) against 0.3 x VDD per
    temperature; wave[corner] the start-up wave text (the real settle_ns reads it); overshoot: vmax / vf - 1."""
    _common(monkeypatch, tmp_path)
    errs = errs or {}
    wave = wave or {}

    def rows(run_dir, name, text, tag, width, n):
        if name == "startup":
            corner = run_dir.name.split("_")[1]
            (run_dir / "startup.txt").write_text(wave.get(corner, _wave({0: -1.0, 5: -0.3})))
            return [[VF, VF * (1 + overshoot)]]
        corner = name.split("_")[1]
        target = bias.SWING_FRACTION * tech.CORNERS[corner]["vdd"] * 1e3
        e = errs.get(corner, [0.5] * len(TEMPS))
        #        t  vbn  srep   stgt   sw                          itail  isup
        return [[float(t), 0.5, 350.0, 350.0, target * (1 + e[j] / 100), 100.0, 100.0] for j, t in enumerate(TEMPS)]

    ng = Ngspice(rows)
    monkeypatch.setattr(bias, "_ngspice", ng)
    return bias.check_bias_replica(_cell(tmp_path, "uxel_bias_replica", REPLICA_PEX)), ng


ERR_TT = [-1.5, 0.4, 2.7, -3.2, 1.0]
ERR_SS = [0.9, -0.6, 4.1, -2.0, 0.2]


@pytest.mark.parametrize("order", [0, 1])
def test_bias_replica_reports_the_swing_error_band(monkeypatch, tmp_path, order):
    """B5: the band least..greatest of the swing errors (result swing_error_pct and the datasheet note)."""
    f = (lambda xs: xs) if order == 0 else (lambda xs: xs[::-1])
    res, _ = _replica(monkeypatch, tmp_path, errs={"tt": f(ERR_TT), "ss": f(ERR_SS)})
    assert res["ok"], res["why"]
    lo, hi = res["swing_error_pct"]
    assert lo == pytest.approx(-3.2, abs=1e-9) and hi == pytest.approx(4.1, abs=1e-9)
    assert "within -3.20 .. +4.10 % of 0.3 x VDD" in res["datasheet"]["notes"][0], res["datasheet"]["notes"][0]


@pytest.mark.parametrize("order", [0, 1])
def test_settle_takes_the_latest_sample_out_of_the_band(tmp_path, order):
    """B6: samples off by more than 1 % at 8, 60 and 120 ns (the far-off one first, then last): the latest."""
    offs = [0.5, 0.02, 0.015] if order == 0 else [0.015, 0.02, 0.5]
    p = tmp_path / "startup.txt"
    p.write_text(_wave(dict(zip((8, 60, 120), offs))))
    assert bias.settle_ns("uxel_bias_replica", p, VF, 400) == pytest.approx(120.0, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("delta,ok", [(1, False), (-1, True)])
def test_bias_replica_judges_the_latest_settling_time(monkeypatch, tmp_path, order, delta, ok):
    """B6 judged: the last sample off the 1 % band just past settle_ns (1 ns later, fail) or just inside (1 ns
    earlier), an earlier one far off, in both orders of their sizes; at tt only (ss settles by 5 ns)."""
    lim = spec.load("uxel_bias_replica")["startup"]["settle_ns"]
    late = lim + delta
    offs = [-0.6, 0.02] if order == 0 else [-0.02, 0.6]
    res, _ = _replica(monkeypatch, tmp_path, wave={"tt": _wave(dict(zip((20, late), offs)))})
    assert res["ok"] is ok, res["why"]
    tt = next(r for r in res["startup"] if r[0] == "tt")
    assert tt[3] == f"{late:.0f}"
    assert (f"VBN settles in {late} ns > {lim} ns at tt" in res["why"]) is (not ok), res["why"]


def test_bias_replica_startup_deck_measures_the_peak(monkeypatch, tmp_path):
    """B4 (deck text only, ngspice not run): the start-up deck measures vmax as the MAX of v(vbn) after the ramp,
    never a MIN; the overshoot computed from it is judged on both sides of overshoot_max_pct."""
    lim = spec.load("uxel_bias_replica")["startup"]["overshoot_max_pct"]
    res, ng = _replica(monkeypatch, tmp_path, overshoot=(lim - 0.1) / 100)
    assert res["ok"], res["why"]
    deck = ng.decks["startup"]
    meas = [ln for ln in deck.splitlines() if ln.startswith("meas tran vmax ")]
    assert len(meas) == 1 and meas[0].split()[3:5] == ["max", "v(vbn)"], meas
    assert "from=10n" in meas[0] and " min " not in f" {deck} "
    res, _ = _replica(monkeypatch, tmp_path / "past", overshoot=(lim + 0.1) / 100)
    assert not res["ok"] and f"VBN overshoot {lim + 0.1:.1f} % > {lim} at tt" in res["why"], res["why"]


# ---- uxel_isteer4: B7, B8 (steer_measure), B9..B12, B14 (check_isteer4), B13 (deck text) -------------------------
ISTEER_PEX = """.subckt uxel_isteer4 S0 S1 EN I0 I1 I2 I3 VBN VDD VSS
X0 C VBN VSS VSS sg13_lv_nmos w=3.6u l=0.5u ng=2
.ends
"""
BIT, EDGE = 2e-9, 50e-12
SEQ = sim.vectors(3)


def _words(seq):
    """The decoder's function: I{2 S1 + S0} carries the tail when EN = 1."""
    return {f"I{k}": "".join("1" if v[2] and 2 * v[1] + v[0] == k else "0" for v in seq) for k in range(4)}


def _isteer(monkeypatch, tmp_path, measured=None, cols=None, off=None):
    """check_isteer4 on stated numbers. measured: steer_measure replaced, returning (sel, leak, delays, parked)
    for every corner; cols: the transient's wave (time, I0..I3, C, supply) written for the real reader and the real
    steer_measure; off[corner]: (I3, worst of I0..I2) parked, in uA, per temperature of the DC table."""
    _common(monkeypatch, tmp_path)
    off = off or {}
    tstop = len(SEQ) * BIT

    def rows(run_dir, name, text, tag, width, n):
        if name == "tran":
            data = np.array(cols).T if cols is not None else np.array([[0.0] * 7, [tstop] + [0.0] * 6])
            np.savetxt(run_dir / "wave.txt", data, fmt="%.9e")
            return [[1.0]]
        corner, state = name.split("_")[1:3]
        if state == "direct":
            return [[float(t), 96.0, 300.0] for t in TEMPS]
        if state == "on":
            return [[float(t), 95.0, 0.1, 100.0, 0.5, 300.0, 0.6] for t in TEMPS]
        pk = off.get(corner, [(0.2, 0.3)] * len(TEMPS))
        return [[float(t), pk[j][0], pk[j][1], 100.0, 0.9, 0.0, 0.9] for j, t in enumerate(TEMPS)]

    ng = Ngspice(rows)
    monkeypatch.setattr(bias, "_ngspice", ng)
    monkeypatch.setattr(sim, "verilog_outputs", lambda cell, sp, model, seq, d: _words(seq))
    if measured is not None:
        sel, leak, delays, parked = measured

        def fake_measure(seq, cols_, bit, edge):
            assert (bit, edge) == (BIT, EDGE)
            return _words(seq), list(sel), list(leak), list(delays), list(parked), []
        monkeypatch.setattr(bias, "steer_measure", fake_measure)
    return bias.check_isteer4(_cell(tmp_path, "uxel_isteer4", ISTEER_PEX)), ng


SEL = [93.1, 88.4, 97.6]
PARKED = [(0.2, 100.0), (0.9, 100.0), (0.4, 100.0)]
LEAK_OK = [0.05, 0.3, 0.1]
DELAYS_OK = [150.0, 320.0, 200.0]
LIM = spec.load("uxel_isteer4")["dc"]


def _steering(res, corner):
    return next(r for r in res["steering"] if r[0] == corner)


def test_isteer4_stub_passes_as_stated(monkeypatch, tmp_path):
    res, _ = _isteer(monkeypatch, tmp_path, measured=(SEL, LEAK_OK, DELAYS_OK, PARKED))
    assert res["ok"], res["why"]


@pytest.mark.parametrize("order", [0, 1])
def test_isteer4_case_leak_and_selection_time(monkeypatch, tmp_path, order):
    """B10, B12 (case entry): the case's leaks and selection times as given and reversed: the greatest of each is
    reported; the leak fails leak_max_ua (as the case's greatest is past it), the selection time passes."""
    e = entry(STEER_WHERE)
    leak, sel_ps = both(e["leak_ua"])[order], both(e["select_ps"])[order]
    res, _ = _isteer(monkeypatch, tmp_path, measured=(SEL, leak, sel_ps, PARKED))
    for corner in tech.CORNERS:
        row = _steering(res, corner)
        assert row[4] == f"{e['expected_leak_ua']:.3f}" and row[6] == f"{e['expected_select_ps']:.0f}", row
    assert e["expected_leak_ua"] > LIM["leak_max_ua"] and e["expected_select_ps"] <= LIM["select_max_ps"]
    assert not res["ok"]
    assert (f"tt: unselected output carries {e['expected_leak_ua']:.2f} uA > {LIM['leak_max_ua']}"
            in res["why"]), res["why"]
    assert "selection takes" not in res["why"], res["why"]


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("delta,ok", [(0.01, False), (-0.01, True)])
def test_isteer4_judges_the_greatest_leak(monkeypatch, tmp_path, order, delta, ok):
    """B10 judged: the case's leaks with the greatest put just past (+0.01 uA) or just inside leak_max_ua."""
    e = entry(STEER_WHERE)
    worst = LIM["leak_max_ua"] + delta
    leak = both(with_greatest(e["leak_ua"], worst))[order]
    res, _ = _isteer(monkeypatch, tmp_path, measured=(SEL, leak, DELAYS_OK, PARKED))
    assert res["ok"] is ok, res["why"]
    assert _steering(res, "ss")[4] == f"{worst:.3f}"
    assert (f"ss: unselected output carries {worst:.2f} uA > {LIM['leak_max_ua']}" in res["why"]) is (not ok)


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("delta,ok", [(1.0, False), (-1.0, True)])
def test_isteer4_judges_the_slowest_selection(monkeypatch, tmp_path, order, delta, ok):
    """B12 judged: the case's selection times with the slowest put just past (+1 ps) or just inside select_max_ps."""
    e = entry(STEER_WHERE)
    worst = LIM["select_max_ps"] + delta
    sel_ps = both(with_greatest(e["select_ps"], worst))[order]
    res, _ = _isteer(monkeypatch, tmp_path, measured=(SEL, LEAK_OK, sel_ps, PARKED))
    assert res["ok"] is ok, res["why"]
    assert _steering(res, "tt")[6] == f"{worst:.0f}"
    assert (f"tt: selection takes {worst:.0f} ps > {LIM['select_max_ps']}" in res["why"]) is (not ok), res["why"]


@pytest.mark.parametrize("order", [0, 1])
def test_isteer4_reports_the_selected_current_range(monkeypatch, tmp_path, order):
    """B9: the selected currents' least and greatest (steering table 'selected min' / 'selected max')."""
    res, _ = _isteer(monkeypatch, tmp_path, measured=(both(SEL)[order], LEAK_OK, DELAYS_OK, PARKED))
    assert res["ok"], res["why"]
    assert _steering(res, "tt")[2:4] == ["88.4", "97.6"]


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("worst,ok", [(None, True), (1.01, False), (0.99, True)])
def test_isteer4_judges_the_worst_parked_output(monkeypatch, tmp_path, order, worst, ok):
    """B11: the worst output while parked over the parked vectors (reported), judged against leak_max_ua just past
    and just inside."""
    parked = PARKED if worst is None else [PARKED[0], (worst, 100.0), PARKED[2]]
    expect = 0.9 if worst is None else worst
    res, _ = _isteer(monkeypatch, tmp_path, measured=(SEL, LEAK_OK, DELAYS_OK, both(parked)[order]))
    assert res["ok"] is ok, res["why"]
    assert _steering(res, "ss")[5] == f"{expect:.3f}"
    assert (f"ss: an output carries {expect:.2f} uA while parked" in res["why"]) is (not ok), res["why"]


PARKED_DC = [(0.12, 0.45), (0.61, 0.08), (0.05, 0.33), (0.27, 0.02), (0.40, 0.71)]


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("worst,ok", [(None, True), (1.01, False), (0.99, True)])
def test_isteer4_parked_dc_worst_output_per_temperature(monkeypatch, tmp_path, order, worst, ok):
    """B14: the parked DC table's worst output per temperature (greater of I3 and the worst of I0..I2), the two in
    both orders, judged against leak_max_ua at ss 85 C just past and just inside."""
    pk = [p if order == 0 else p[::-1] for p in PARKED_DC]
    j = TEMPS.index(85)
    if worst is not None:
        pk[j] = (worst, 0.3) if order == 0 else (0.3, worst)
    res, _ = _isteer(monkeypatch, tmp_path, measured=(SEL, LEAK_OK, DELAYS_OK, PARKED), off={"ss": pk})
    assert res["ok"] is ok, res["why"]
    expect = ["0.450", "0.610", "0.330", "0.270", "0.710"]
    if worst is not None:
        expect[j] = f"{worst:.3f}"
        assert (f"parked: an output carries {worst:.2f} uA at ss 85 C" in res["why"]) is (not ok), res["why"]
    assert [r[11] for r in res["table"] if r[0] == "ss"] == expect
    assert [r[11] for r in res["table"] if r[0] == "tt"] == ["0.300"] * len(TEMPS)


def test_isteer4_parked_deck_asks_for_the_greatest_output(monkeypatch, tmp_path):
    """B13 (deck text only, ngspice not run): the parked DC deck's worst of I0..I2 is a max, not a min, in the
    column the check reads as that worst (the second echoed value); the selected deck echoes the same."""
    res, ng = _isteer(monkeypatch, tmp_path, measured=(SEL, LEAK_OK, DELAYS_OK, PARKED))
    assert res["ok"], res["why"]
    for corner in tech.CORNERS:
        for state in ("on", "off"):
            deck = ng.decks[f"dc_{corner}_{state}"]
            lets = [ln.split() for ln in deck.splitlines() if ln.strip().startswith("let q")]
            assert lets[1][:3] == ["let", "q1", "="], lets
            assert lets[1][3] == "max(max(i(VI0),i(VI1)),i(VI2))*1e6", lets
            assert "min(" not in deck.lower()
            assert f"echo ROW $tc {' '.join(f'$&q{i}' for i in range(len(lets)))}" in deck


def _steer_cols(leak_ua, select_ps, parked_ua, fill_leak=0.01, fill_ps=100.0):
    """A decoder's transient (time, I0..I3, C, supply) at 5 ps. The k-th vector with EN = 1 gives its unselected
    outputs leak_ua[k] (a triple in output order; later vectors fill_leak on each); the k-th vector with a selection
    time gives its selected output half its 93 uA at select_ps[k] after the input edge's middle (later ones
    fill_ps); the k-th parked vector gives I0..I3 parked_ua[k] (later ones 0)."""
    t = np.arange(0, len(SEQ) * BIT + 1e-15, 5e-12)
    cur = np.zeros((4, len(t)))
    n_on = n_dl = n_off = 0
    for i, v in enumerate(SEQ):
        m = (t >= i * BIT) & (t < (i + 1) * BIT)
        if i == len(SEQ) - 1:
            m |= t >= (i + 1) * BIT
        if v[2]:
            k = 2 * v[1] + v[0]
            others = [j for j in range(4) if j != k]
            lk = leak_ua[n_on] if n_on < len(leak_ua) else [fill_leak] * 3
            n_on += 1
            for j, x in zip(others, lk):
                cur[j, m] = x * 1e-6
            if i > 0 and tuple(SEQ[i - 1]) != tuple(v):
                d = (select_ps[n_dl] if n_dl < len(select_ps) else fill_ps) * 1e-12
                n_dl += 1
                t0 = i * BIT + EDGE / 2
                ramp = 2 * (d - 2.5e-12)                       # half current 2.5 ps before the sample at t0 + d
                cur[k, m] = 93e-6 * np.clip((t[m] - t0) / ramp, 0, 1)
            else:
                cur[k, m] = 93e-6
        else:
            pk = parked_ua[n_off] if n_off < len(parked_ua) else [0.0] * 4
            n_off += 1
            for j in range(4):
                cur[j, m] = pk[j] * 1e-6
    n = len(t)
    return [list(t)] + [list(c) for c in cur] + [[0.5] * n, [1e-4] * n]


def _unselected(u, order):
    """Three unselected outputs' currents, as given or reversed (their greatest in another output)."""
    return list(u) if order == 0 else list(u)[::-1]


@pytest.mark.parametrize("order", [0, 1])
def test_steer_measure_takes_the_worst_unselected_and_parked_output(order):
    """B7, B8: per vector, the greatest of the three unselected outputs (their order reversed between runs), and
    per parked vector the greatest of the four outputs."""
    on = [_unselected(u, order) for u in ([0.2, 0.9, 0.1], [0.7, 0.05, 0.3], [0.1, 0.2, 0.6])]
    pk = [p if order == 0 else p[::-1] for p in ([0.3, 0.05, 0.8, 0.1], [0.6, 0.2, 0.1, 0.4])]
    cols = _steer_cols(on, [], pk)
    words, sel, leak, delays, parked, missed = bias.steer_measure(SEQ, cols, BIT, EDGE)
    assert words == _words(SEQ) and missed == []
    n_on = sum(1 for v in SEQ if v[2])
    assert leak[:3] == pytest.approx([0.9, 0.7, 0.6], abs=1e-9) and leak[3:] == pytest.approx([0.01] * (n_on - 3))
    assert [p[0] for p in parked[:2]] == pytest.approx([0.8, 0.6], abs=1e-9)
    assert [p[0] for p in parked[2:]] == pytest.approx([0.0] * (len(parked) - 2), abs=1e-12)
    assert sel == pytest.approx([93.0] * n_on)


@pytest.mark.parametrize("order", [0, 1])
def test_isteer4_case_through_the_real_measurement(monkeypatch, tmp_path, order):
    """B7 -> B10 and B12 (case entry) through the real wave reader and steer_measure: the first three selecting
    vectors carry the case's leak (on one unselected output, the other two lower, in output order given or
    reversed) and the first three timed selections the case's times, as given and reversed; the rest lower."""
    e = entry(STEER_WHERE)
    leak, sel_ps = both(e["leak_ua"])[order], both(e["select_ps"])[order]
    on = [_unselected([x / 4, x, x / 2], order) for x in leak]
    cols = _steer_cols(on, sel_ps, [[0.1, 0.2, 0.3, 0.05]])
    words, sel, lk, delays, parked, missed = bias.steer_measure(SEQ, cols, BIT, EDGE)
    assert lk[:3] == pytest.approx(leak, abs=1e-9) and delays[:3] == pytest.approx(sel_ps, abs=1e-3)
    res, _ = _isteer(monkeypatch, tmp_path, cols=cols)
    for corner in tech.CORNERS:
        row = _steering(res, corner)
        assert row[1] == "match" and row[4] == f"{e['expected_leak_ua']:.3f}", row
        assert row[6] == f"{e['expected_select_ps']:.0f}" and row[5] == "0.300", row
    assert not res["ok"] and "selection takes" not in res["why"], res["why"]
    assert f"tt: unselected output carries {e['expected_leak_ua']:.2f} uA" in res["why"], res["why"]
