"""Worst, least and first/last picks of the extracted-netlist check (uxel/sim.py), the 4:1 selector check
(uxel/cmlsel.py) and the enable check (uxel/c2cml.py), fed unequal plain numbers in both orders.

Case entries fed (tests/fixtures/c-minmax/reductions.toml, read by their exact `where`, fed as given and
reversed): the extracted-netlist check's worst delay and least swing (with their promises: the case's promise
fails, just inside passes, just past fails, in both orders), the enable check's least saturation margin and its
lower disabled output (with its verdict), and the 4:1 selector's least swing over select words.

Sites fed without a case entry: sim._cross (the last zero crossing in the bit after the input edge, on a ringing
wave), cmlsel._last_cross (the last crossing), cmlsel.check_selector's worst data and select delays and their
verdicts, and c2cml.settle_time (the last sample outside the band).

How: sim.measure is called on waves computed here; sim.check with sim.simulate replaced by sim.measure on those
waves and the Verilog model replaced (as tests/test_silent_steps.py's _check); cmlsel.simulate with the deck,
.spiceinit and ngspice replaced by a writer of a computed wave.txt (as test_selector_bench_reads_its_wave_to_the_end);
cmlsel.check_selector with parts, the Verilog words and (for the delays) simulate replaced; c2cml.check_enable with
pex_devices, op_regions and enable_times replaced by stated numbers. What is not fed here: the real ngspice,
Icarus and extraction runs (nothing is simulated, no cell is built), and the datasheet/overview/unmet readers of
these figures.
What was run when this was written: this file (33 tests, about 5 s) and tests/test_faults.py; and, in a scratch
copy of uxel/ (not kept), each of these sites' min/max swapped (and first/last, and a fixed first or last pick)
one at a time: this file failed on each of the 17 changes tried.
"""
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from uxel import c2cml, cmlsel, proc, sim
from logic_bench import BUF, SEQ, buf_wave, check, diff, spec_of
from minmax_case import both, entry


DELAY_WHERE = ("extracted-netlist check (datasheet column 'max delay', the overview's delay columns, the delay "
               "promise)")
SWING_WHERE = "extracted-netlist check (datasheet column 'min diff swing', the swing promise)"
MARGIN_WHERE = "enable check: the saturation margin reported (least over devices)"
DISABLED_WHERE = "enable check: the disabled outputs must both be high (the lower one judged)"
SELECTOR_WHERE = "4:1 selector: the differential swing (least over select words)"
CASE_WHERE = (DELAY_WHERE, SWING_WHERE, MARGIN_WHERE, DISABLED_WHERE, SELECTOR_WHERE)


def test_every_entry_this_file_feeds_is_in_the_case():
    for w in CASE_WHERE:
        entry(w)


# ---- uxel/sim.py: the extracted-netlist check (S1 least swing, S2 worst delay, S3 last crossing) -------------
def test_case_logic_bench_worst_delay_over_edges():
    """S2: max_delay_ps is the slowest output edge, wherever it is in the run."""
    e = entry(DELAY_WHERE)
    for delays in both(e["inputs_ps"]):
        r = sim.measure("uxel_x", BUF, "tt", buf_wave(SEQ, delays, [300.0] * 3), SEQ)
        assert r["missed_edges"] == [] and r["outputs"]["Z"] == "0101", r
        assert r["max_delay_ps"] == pytest.approx(e["expected_ps"], abs=0.01), (delays, r["max_delay_ps"])
        assert r["mean_delay_ps"] == pytest.approx(np.mean(delays), abs=0.01)


@pytest.mark.parametrize("at,ok", [(None, False), (-0.5, True), (0.5, False)])
def test_case_logic_bench_delay_promise_judges_the_worst_edge(tmp_path, monkeypatch, at, ok):
    """S2's verdict in sim.check against [delay] max_ps = the case's promise: the case's edges (worst 50 ps over
    45 ps) fail; the worst edge put just inside (44.5 ps) passes, just past (45.5 ps) fails; both orders, the
    other edges and the swing passing."""
    e = entry(DELAY_WHERE)
    promise = e["promise_ps"]
    given = list(e["inputs_ps"])
    if at is not None:
        k = given.index(max(given))
        given[k] = promise + at
    else:
        assert e["expected_verdict"] == "fail"
    for n, delays in enumerate(both(given)):
        r = check(tmp_path / str(n), monkeypatch, buf_wave(SEQ, delays, [300.0] * 3), spec_of(delay_ps=promise))
        assert r["ok"] is ok, (delays, r["fails"])
        want = e["expected_ps"] if at is None else promise + at
        assert r["max_delay_ps"] == pytest.approx(want, abs=0.01), (delays, r["max_delay_ps"])
        if not ok:
            assert r["fails"] == [f"delay {r['max_delay_ps']} ps > {promise} ps"], r["fails"]


def test_case_logic_bench_least_swing_over_bits():
    """S1: min_swing_mv is the weakest bit of the run, wherever it is (the bit before the first edge 400 mV)."""
    e = entry(SWING_WHERE)
    for swings in both(e["inputs_mv"]):
        r = sim.measure("uxel_x", BUF, "tt", buf_wave(SEQ, [20.0] * 3, swings, start_mv=400.0), SEQ)
        assert r["outputs"]["Z"] == "0101", r
        assert r["min_swing_mv"] == pytest.approx(e["expected_mv"], abs=0.05), (swings, r["min_swing_mv"])


@pytest.mark.parametrize("at,ok", [(None, False), (0.5, True), (-0.5, False)])
def test_case_logic_bench_swing_promise_judges_the_weakest_bit(tmp_path, monkeypatch, at, ok):
    """S1's verdict in sim.check against [swing] min_diff_mv = the case's promise: the case's swings (least
    250 mV under 280 mV) fail; the least put just inside (280.5 mV) passes, just past (279.5 mV) fails; both
    orders, the other bits and the delays passing."""
    e = entry(SWING_WHERE)
    promise = e["promise_mv"]
    given = list(e["inputs_mv"])
    if at is not None:
        k = given.index(min(given))
        given[k] = promise + at
    else:
        assert e["expected_verdict"] == "fail"
    for n, swings in enumerate(both(given)):
        w = buf_wave(SEQ, [20.0] * 3, swings, start_mv=400.0)
        r = check(tmp_path / str(n), monkeypatch, w, spec_of(swing_mv=promise))
        assert r["ok"] is ok, (swings, r["fails"])
        want = e["expected_mv"] if at is None else promise + at
        assert r["min_swing_mv"] == pytest.approx(want, abs=0.05), (swings, r["min_swing_mv"])
        if not ok:
            assert r["fails"] == [f"differential swing {r['min_swing_mv']} mV < {promise} mV"], r["fails"]


def _ring(t, t_in, crossings, rising=True):
    """A ringing wave from t_in: +/-0.1 flat between its zero crossings (s), each crossed on one straight line
    from 2 ps before to 2 ps after it (so a sample either side reads it exactly); rising: it ends above zero."""
    n = len(crossings)
    s = -1 if (n % 2 == 1) == rising else 1          # the sign before the first crossing
    pts_t, pts_y = [t_in], [0.1 * s]
    for c in crossings:
        pts_t += [c - 2e-12, c + 2e-12]
        pts_y += [0.1 * s, -0.1 * s]
        s = -s
    return np.interp(t, pts_t, pts_y)


@pytest.mark.parametrize("rising", [True, False])
def test_logic_bench_reads_the_last_crossing_of_a_ringing_output(rising):
    """S3: sim._cross returns the LAST zero crossing in the bit after t_in, where the output stays on its new side
    (as cmlsel._last_cross and the characterisation read it): a ringing output that crosses at 20, 30 and 40 ps is
    a 40 ps edge (the first crossing would read 20 ps)."""
    t = np.arange(0, 2e-9, 1e-12)
    t_in = 0.5e-9
    cr = [t_in + 20.3e-12, t_in + 30.3e-12, t_in + 40.3e-12]       # off the 1 ps samples
    y = _ring(t, t_in, cr, rising)
    got = sim._cross(t, y, t_in)
    assert got == pytest.approx(cr[-1], abs=0.01e-12), got
    assert cmlsel._last_cross(t, y, t_in, t_in + sim.BIT) == pytest.approx(cr[-1], abs=0.01e-12)
    assert sim._cross(t, y, cr[-1] + 1e-12) is None                  # nothing after the last crossing


# ---- uxel/cmlsel.py: the 4:1 selector (L1 last crossing, L2/L3 least swing, L4 worst delays) -----------------

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("gaps_ps", [(10.0, 25.0, 40.0), (40.0, 25.0, 10.0)])
def test_selector_delay_reads_the_last_crossing(rising, gaps_ps):
    """L1: cmlsel._last_cross returns the last zero crossing in (t0, t1), rising and falling, the ring's crossings
    spaced both ways; a crossing after t1 is not read."""
    t = np.arange(0, 2e-9, 1e-12)
    t_in = 0.5e-9
    cr = list(t_in + (np.cumsum(gaps_ps) + 0.3) * 1e-12)            # off the 1 ps samples
    y = _ring(t, t_in, cr, rising)
    assert cmlsel._last_cross(t, y, t_in - 30e-12, t_in + 0.5e-9) == pytest.approx(cr[-1], abs=0.01e-12)
    assert cmlsel._last_cross(t, y, t_in - 30e-12, (cr[-2] + cr[-1]) / 2) == pytest.approx(cr[-2], abs=0.01e-12)
    assert cmlsel._last_cross(t, y, cr[-1] + 1e-12, t_in + 0.5e-9) is None


def _sel_word(seq):
    """The selected input's bit in each vector: the output the Verilog models give."""
    return "".join(str(v[2 + (2 * v[0] + v[1])]) for v in seq)


def _sel_wave_text(seq, swings_mv, delay_ps=40.0):
    """wave.txt of the selector bench at 5 ps: the differential output follows the selected input (diff: it
    crosses zero delay_ps after each input edge's middle where it flips); vector i settles at swings_mv[i]."""
    t = np.arange(0, len(seq) * cmlsel.BIT + 2.5e-12, 5e-12)
    signs = [1 if x == "1" else -1 for x in _sel_word(seq)]
    d = diff(t, cmlsel.BIT, cmlsel.EDGE, signs, swings_mv, [delay_ps] * len(seq))
    cols = {"time": t, "v(zp)": 0.9 + d / 2, "v(zn)": 0.9 - d / 2, "v(s0)": 0 * t, "v(s1)": 0 * t,
            "i(vsel)": -1e-4 + 0 * t}
    return " ".join(cols) + "\n" + "".join(" ".join(f"{cols[n][k]:.7e}" for n in cols) + "\n"
                                           for k in range(len(t)))


def _fake_selector_run(monkeypatch, swings_for):
    """cmlsel.simulate's deck, .spiceinit and ngspice replaced: the run writes _sel_wave_text(seq, swings)."""
    seq = cmlsel.vectors()
    monkeypatch.setattr(cmlsel, "deck", lambda *a, **k: "* deck\n")
    monkeypatch.setattr(sim, "spiceinit", lambda d: None)

    def fake_run(cell, cmd, cwd, log, timeout=600, env=None, check=True, what=None):
        Path(log).write_text("ngspice-45 done\n")
        (Path(cwd) / "wave.txt").write_text(_sel_wave_text(seq, swings_for))
        return 0
    monkeypatch.setattr(proc, "run", fake_run)
    return seq


def _swings_per_word(seq, per_word, order):
    """Each vector's swing (mV): a select word k's vectors carry per_word[k] on one vector and per_word[k] + 30,
    + 60, ... on the others; order 0 puts the least on the word's first vector, order 1 on its last."""
    idx = {k: [i for i, v in enumerate(seq) if 2 * v[0] + v[1] == k] for k in range(4)}
    out = [0.0] * len(seq)
    for k, ii in idx.items():
        vals = [per_word[k] + 30.0 * j for j in range(len(ii))]
        for i, x in zip(ii, vals if order == 0 else vals[::-1]):
            out[i] = x
    return out


def test_case_selector_least_swing_per_word_and_overall(tmp_path, monkeypatch):
    """L2 and L3 through cmlsel.simulate: the case's swings, one per select word (I0..I3), as given and reversed;
    inside each word the least sits on its first vector, then on its last. swing_by_select_mv is each word's
    least, min_swing_mv the least of all."""
    e = entry(SELECTOR_WHERE)
    seq = cmlsel.vectors()
    c = SimpleNamespace(name=cmlsel.PAIR_CELL, dir=tmp_path)
    n = 0
    for per_word in both(e["inputs_mv"]):
        for order in (0, 1):
            sw = _swings_per_word(seq, per_word, order)
            _fake_selector_run(monkeypatch, sw)
            n += 1
            r = cmlsel.simulate(c, "tt", {}, seq, {"min_diff_mv": 250}, tmp_path / f"tran_{n}")
            assert r["word"] == _sel_word(seq), r["word"]
            assert r["swing_by_select_mv"] == {f"I{k}": pytest.approx(per_word[k], abs=0.05) for k in range(4)}, \
                (per_word, order, r["swing_by_select_mv"])
            assert r["min_swing_mv"] == pytest.approx(e["expected_mv"], abs=0.05), (per_word, order, r)
            assert all(x == pytest.approx(40.0, abs=0.05) for x in r["data_delays_ps"] + r["select_delays_ps"])


def _selectorcheck(tmp_path, monkeypatch, lim, simulate=None):
    """cmlsel.check_selector with the other cells' extractions and the Verilog words replaced; simulate: a
    replacement of cmlsel.simulate (else the real one on the fake run of _fake_selector_run)."""
    seq = cmlsel.vectors()
    monkeypatch.setattr(cmlsel, "parts", lambda c: {})
    monkeypatch.setattr(cmlsel, "verilog_words", lambda c, s, run_dir: _sel_word(s))
    if simulate is not None:
        monkeypatch.setattr(cmlsel, "simulate", simulate)
    c = SimpleNamespace(name=cmlsel.PAIR_CELL, dir=tmp_path, spec={"selector": lim, "path": tmp_path / "spec.toml"})
    return cmlsel.check_selector(c), seq


LIM = {"min_diff_mv": 250, "data_max_ps": 60, "select_max_ps": 500}


@pytest.mark.parametrize("at,ok", [(None, False), (0.5, True), (-0.5, False)])
def test_case_selector_swing_limit_judges_the_least_word(tmp_path, monkeypatch, at, ok):
    """L3's verdict in check_selector (the real simulate on the fake run, tt and ss) against [selector] min_diff_mv
    = 250 mV (uxel_cmlpair_1's spec): the case's least word (190 mV) fails; the least word put just inside
    (250.5 mV) passes, just past (249.5 mV) fails; both orders, every other word and the delays passing."""
    e = entry(SELECTOR_WHERE)
    given = list(e["inputs_mv"])
    if at is not None:
        given = [max(x, LIM["min_diff_mv"] + 30.0) for x in given]    # the other words clear of the limit
        given[e["inputs_mv"].index(min(e["inputs_mv"]))] = LIM["min_diff_mv"] + at
    for n, per_word in enumerate(both(given)):
        seq = cmlsel.vectors()
        _fake_selector_run(monkeypatch, _swings_per_word(seq, per_word, n))
        out, seq = _selectorcheck(tmp_path / str(n), monkeypatch, LIM)
        assert out["ok"] is ok, (per_word, out["why"])
        want = e["expected_mv"] if at is None else LIM["min_diff_mv"] + at
        for corner in ("tt", "ss"):
            r = out["corners"][corner]
            assert r["logic_ok"] and r["min_swing_mv"] == pytest.approx(want, abs=0.05), (corner, r)
            assert (f"{corner}: selector swing {r['min_swing_mv']} mV < 250 mV" in out["why"]) is (not ok)


def _sim_with(delays):
    """A cmlsel.simulate replacement: the right word, 300 mV on every word, the given delays (ps)."""
    def fake(c, corner, px, seq, lim, run_dir):
        Path(run_dir).mkdir(parents=True, exist_ok=True)
        return {"corner": corner, "word": _sel_word(seq), "min_swing_mv": 300.0,
                "swing_by_select_mv": {f"I{k}": 300.0 for k in range(4)},
                "data_delays_ps": list(delays["data"]), "select_delays_ps": list(delays["select"]),
                "supply_ua": 400.0}
    return fake


DATA_PS = [31.0, 55.0, 42.0, 38.0]
SELECT_PS = [210.0, 180.0, 470.0, 320.0]


@pytest.mark.parametrize("which", ["data", "select"])
@pytest.mark.parametrize("at,ok", [(None, True), (-0.5, True), (0.5, False)])
def test_selector_delay_limit_judges_the_worst_edge(tmp_path, monkeypatch, which, at, ok):
    """L4: check_selector's max_data_ps / max_select_ps are the slowest edge (simulate replaced by stated delays),
    in both orders; with the slowest edge just inside its limit (data 60, select 500 ps) the check passes, just
    past it fails naming the worst; the other kind of delay and the swing passing."""
    data, select = list(DATA_PS), list(SELECT_PS)
    xs = data if which == "data" else select
    lim = LIM[f"{which}_max_ps"]
    if at is not None:
        xs[xs.index(max(xs))] = lim + at
    worst = max(xs)
    for n, ys in enumerate(both(xs)):
        delays = {"data": data, "select": select, which: ys}
        out, _ = _selectorcheck(tmp_path / str(n), monkeypatch, LIM, simulate=_sim_with(delays))
        assert out["ok"] is ok, (ys, out["why"])
        for corner in ("tt", "ss"):
            r = out["corners"][corner]
            assert r["max_data_ps"] == pytest.approx(max(delays["data"]), abs=0.05), r
            assert r["max_select_ps"] == pytest.approx(max(delays["select"]), abs=0.05), r
            assert r[f"max_{which}_ps"] == pytest.approx(worst, abs=0.05)
            assert (f"{corner}: {which} delay {round(worst, 1)} ps > {lim} ps" in out["why"]) is (not ok), \
                out["why"]


# ---- uxel/c2cml.py: the enable converter (E1 settle time, E2/E3 saturation margin, E4 disabled outputs) --------

@pytest.mark.parametrize("excursions", [((100e-12, 150e-12, +0.3), (300e-12, 340e-12, -0.25)),
                                        ((100e-12, 140e-12, -0.25), (300e-12, 350e-12, +0.3))])
def test_settle_time_is_the_last_exit_from_the_band(excursions):
    """E1: settle_time is where y enters the band for good: after the last sample outside it, not the first entry.
    Two excursions out of the band after a first entry, above then below and the reverse."""
    t = np.arange(0, 2e-9, 1e-12)
    t0 = 0.5e-9
    y = np.where(t < t0, 0.0, 1 - np.exp(-(t - t0) / 20e-12))      # in the 10 % band from ~46 ps on
    for a, b, h in excursions:
        y = np.where((t >= t0 + a) & (t < t0 + b), 1.0 + h, y)
    last_b = max(b for _, b, _ in excursions)
    assert c2cml.settle_time(t, y, t0, 1.0, 1.0) == pytest.approx(last_b, abs=1.5e-12)
    assert c2cml.settle_time(t, y, t0, 1.0, 1.0) > 200e-12          # not the first entry (~46 ps)
    assert c2cml.settle_time(t[t < t0 + 320e-12], y[t < t0 + 320e-12], t0, 1.0, 1.0) is None


EN_LIM = 400.0


def _en_devs():
    """An enable converter's devices: the tail in three fingers, every other role one device."""
    line = [("x0a", "T", "VBN", "VSS"), ("x0b", "T", "VBN", "VSS"), ("x0c", "T", "VBN", "VSS"),
            ("x1", "VDD", "ENB", "T"), ("x2", "TM", "EN", "T"), ("x3", "ZN", "A", "TM"), ("x4", "ZP", "AB", "TM"),
            ("x5", "AB", "A", "VSS"), ("x7", "ENB", "EN", "VSS")]
    devs = [{"name": n, "d": d, "g": g, "s": s, "b": "VSS", "model": "sg13_lv_nmos", "w": 1.8} for n, d, g, s in line]
    devs += [{"name": n, "d": d, "g": g, "s": "VDD", "b": "VDD", "model": "sg13_lv_pmos", "w": 1.14}
             for n, d, g in (("x6", "AB", "A"), ("x8", "ENB", "EN"))]
    return devs


def _op_stub(margins_mv):
    """op_regions replaced: every device in its intended region; a device in saturation has vds - vdsat =
    margins_mv(name, corner, en, a) (mV); currents as a working converter's (the tail's 200 uA in the dummy when
    disabled, pA in the pair)."""
    def op(c, corner, en, a, run_dir, devs):
        out = {"zp": 1.2, "zn": 0.9, "devices": []}
        for d in devs:
            rn = c2cml.role(d)
            want = c2cml.intended(rn, en, a)
            if want == "saturation":
                vgt, vdss = 0.1, 0.25
                vds = vdss + margins_mv(d["name"], corner, en, a) * 1e-3
            elif want == "linear":
                vgt, vds, vdss = 0.5, 0.01, 0.25
            else:
                vgt, vds, vdss = -0.2, 0.5, 0.25
            ids = {"tail": 2e-4 / 3, "dummy": 2e-4 if en == 0 else 1e-12}.get(rn, 1e-12 if en == 0 else 1e-4)
            out["devices"].append({"name": d["name"], "role": rn, "vgt": vgt, "vds": vds, "vdss": vdss, "ids": ids,
                                   "region": c2cml.region(vgt, vds, vdss)})
        return out
    return op


def _times_stub(disabled):
    """enable_times replaced: every time 100 ps (inside the 400 ps limit), 300 mV differential before the
    disable; disabled(corner, a) -> (V(ZP), V(ZN)) while disabled."""
    def times(c, corner, a, run_dir, devs):
        zp, zn = disabled(corner, a)
        x = {"output_ps": 100.0, "tail_ps": 100.0, "vd_before_mv": 300.0 if a else -300.0, "vd_after_mv": 0.0,
             "branch_ua": 200.0}
        return {"disable": dict(x), "enable": dict(x), "disabled_zp": zp, "disabled_zn": zn}
    return times


def _check_enable(tmp_path, monkeypatch, margins_mv=lambda *k: 300.0, disabled=None):
    from uxel import tech
    monkeypatch.setattr(c2cml, "pex_devices", lambda pex, cell: _en_devs())
    monkeypatch.setattr(c2cml, "op_regions", _op_stub(margins_mv))
    vdd = {k: v["vdd"] for k, v in tech.CORNERS.items()}
    monkeypatch.setattr(c2cml, "enable_times", _times_stub(disabled or (lambda corner, a: (vdd[corner],) * 2)))
    c = SimpleNamespace(name="uxel_c2cml_en_2", dir=tmp_path, pex=tmp_path / "x.pex.spice",
                        spec={"enable": {"max_ps": EN_LIM}, "path": tmp_path / "spec.toml"})
    return c2cml.check_enable(c)


def _margin_column(out, role):
    """The region table's last column ('min vds - vdsat in saturation (mV)') for a role's row."""
    rows = [ln for ln in out["datasheet"]["notes"][-1].splitlines() if ln.startswith(f"| {role} (")]
    assert len(rows) == 1, out["datasheet"]["notes"][-1]
    return rows[0].rstrip(" |").rsplit("|", 1)[1].strip()


def test_enable_check_with_every_part_working_passes(tmp_path, monkeypatch):
    """The stubs' baseline: every region as intended, both outputs at VDD while disabled, times inside 400 ps."""
    out = _check_enable(tmp_path, monkeypatch)
    assert out["ok"], out["fails"]
    assert _margin_column(out, "tail") == "300"


def test_case_enable_margin_least_over_fingers(tmp_path, monkeypatch):
    """E2: the case's margins on the tail's three fingers at tt, EN = 1, A = 1 (every other state of the tail
    500 mV), as given and reversed: the reported margin is the least finger's."""
    e = entry(MARGIN_WHERE)
    for n, ms in enumerate(both(e["inputs_mv"])):
        fing = dict(zip(("x0a", "x0b", "x0c"), ms))

        def margins(name, corner, en, a):
            return fing[name] if (name in fing and (corner, en, a) == ("tt", 1, 1)) else 500.0
        out = _check_enable(tmp_path / str(n), monkeypatch, margins)
        assert out["ok"], out["fails"]
        assert _margin_column(out, "tail") == f"{e['expected_mv']:.0f}", ms


def test_case_enable_margin_least_over_corners_and_enable(tmp_path, monkeypatch):
    """E3: the case's margins as the tail's (every finger equal) at tt EN=1, ss EN=1 and tt EN=0 (ss EN=0 at
    400 mV, above all; A = 0 at 500 mV), as given and reversed: the reported margin is the least state's."""
    e = entry(MARGIN_WHERE)
    states = [("tt", 1), ("ss", 1), ("tt", 0)]
    for n, ms in enumerate(both(e["inputs_mv"])):
        per = dict(zip(states, ms))

        def margins(name, corner, en, a):
            return 500.0 if a == 0 else per.get((corner, en), 400.0)
        out = _check_enable(tmp_path / str(n), monkeypatch, margins)
        assert out["ok"], out["fails"]
        assert _margin_column(out, "tail") == f"{e['expected_mv']:.0f}", ms


@pytest.mark.parametrize("low,ok", [(None, False), (1.171, True), (1.169, False)])
def test_case_enable_disabled_outputs_lower_one_judged(tmp_path, monkeypatch, low, ok):
    """E4: at tt (VDD 1.2 V, 300 mV swing: the limit 1.17 V) the case's disabled outputs (ZP, ZN) = (1.19, 0.95)
    as given and reversed, for A = 1 and A = 0 (ss at its VDD): the lower one (0.95 V) is judged and fails.
    The lower one just inside the limit (1.171 V) passes, just past it (1.169 V) fails, in both orders."""
    e = entry(DISABLED_WHERE)
    given = list(e["inputs_v"])
    if low is not None:
        given[given.index(min(given))] = low
    else:
        assert e["expected_verdict"] == "fail"
    want = e["expected_v"] if low is None else low
    for n, (zp, zn) in enumerate(both(given)):
        def disabled(corner, a):
            return (zp, zn) if corner == "tt" else (1.08, 1.08)
        out = _check_enable(tmp_path / str(n), monkeypatch, disabled=disabled)
        assert out["ok"] is ok, ((zp, zn), out["fails"])
        bad = [f"tt A={a}: disabled outputs not both high (min {want:.3f} V, VDD 1.2 V)" for a in (1, 0)]
        assert out["fails"] == ([] if ok else bad), out["fails"]
