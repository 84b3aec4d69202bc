"""The 45-corner bench's criterion (bench/pvt45_cml2c.py, judge): each term just past its limit fails and just inside
passes, on both sides; one bad run among many fails the corner; the worst run level is the least peak of the ones
and the greatest trough of the zeros, whichever order they come in; ZN is judged on the complement; a wave that is
missing or garbled never passes. The waves are made here (piecewise linear), so the limits are exact."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

import benches
import indep

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
DELAY = 100e-12
RAMP = 40e-12


def _bench():
    return benches.load("pvt45_cml2c")


B = _bench()


def _pwl(pts, t):
    ts, vs = zip(*pts)
    return np.interp(t, ts, vs)


def waves(bits=None, level=None, late=None, duty_shift=0.0, zn=False, drop_edge=None, extra_edge=False,
          tail_fall=None):
    """Input difference and output for bits: the output follows each input edge after DELAY with a RAMP-long
    ramp; level {run index: its plateau in V}; late {edge index: extra delay (s)}; duty_shift moves every
    falling output edge of the final 1010 later by that much (s); tail_fall(k) moves the k-th falling output edge
    of the final 1010 (k from 0) later by that much more (s); zn inverts the output; drop_edge leaves one output
    edge out; extra_edge adds a glitch-free surplus toggle after the last bit."""
    bits = bits or B.BITS
    bit, e = B.BIT, B.EDGE
    t = np.arange(0, (len(bits) + 2) * bit, 1e-12)
    pin = [(0.0, 1.0 if bits[0] else -1.0)]
    out = [(0.0, VDD if bits[0] else 0.0)]
    level = level or {}
    run, k, kf = 0, 0, 0
    tail_from = (len(bits) - len(B.TAIL)) * bit
    for i in range(1, len(bits)):
        if bits[i] == bits[i - 1]:
            continue
        t0 = i * bit
        pin += [(t0, 1.0 if bits[i - 1] else -1.0), (t0 + e, 1.0 if bits[i] else -1.0)]
        run += 1
        if drop_edge == k:
            k += 1
            continue
        d = DELAY + (late or {}).get(k, 0.0)
        if t0 >= tail_from and not bits[i]:
            d += duty_shift + (tail_fall(kf) if tail_fall else 0.0)
            kf += 1
        prev = out[-1][1]
        new = level.get(run, VDD if bits[i] else 0.0)
        out += [(t0 + e / 2 + d - RAMP / 2, prev), (t0 + e / 2 + d + RAMP / 2, new)]
        k += 1
    if extra_edge:
        tl = len(bits) * bit + 0.5 * bit
        v = out[-1][1]
        out += [(tl, v), (tl + RAMP, VDD - v)]
    z = _pwl(out, t)
    w = {"t": t, "d": _pwl(pin, t) * 0.15, "z": VDD - z if zn else z}
    if zn:
        w["zn"] = w.pop("z")
    return w


def _runs():
    """(index of each run of equal bits, its value) over BITS, runs counted from 1 at the first edge."""
    out, run = [], 0
    for i in range(1, len(B.BITS)):
        if B.BITS[i] != B.BITS[i - 1]:
            run += 1
            out.append((run, B.BITS[i]))
    return out


def _judge(w, outs=("z",)):
    return B.judge(w, VDD, list(outs))


def test_a_clean_output_passes_with_its_figures():
    ok, why, figs = _judge(waves())
    assert ok, why
    z = figs["Z"]
    assert math.isclose(z["median_delay_ps"], (DELAY + B.EDGE / 2 - B.EDGE / 2) * 1e12, abs_tol=1.0), z
    assert z["bits_wrong"] == 0 and math.isclose(z["duty_pct"], 50.0, abs_tol=0.3), z
    assert math.isclose(z["duty_spread_pts"], 0.0, abs_tol=1e-3), z


def _isolated(value):
    """The index of an isolated bit (a run of one) of the given value after the settling bits."""
    first = len(B.SETTLE)
    run = 0
    for i in range(1, len(B.BITS) - 1):
        if B.BITS[i] != B.BITS[i - 1]:
            run += 1
            if i > first and B.BITS[i] == value and B.BITS[i + 1] != value:
                return run
    raise AssertionError("no isolated bit")


@pytest.mark.parametrize("bit,frac,ok", [(1, 0.899, False), (1, 0.901, True), (0, 0.101, False), (0, 0.099, True)])
def test_every_run_must_reach_90_or_10_percent(bit, frac, ok):
    """An isolated one must peak at 90 % of VDD, an isolated zero bottom at 10 %."""
    got = _judge(waves(level={_isolated(bit): frac * VDD}))
    assert got[0] is ok, got[1]
    if not ok:
        assert ("a run of ones peaks at" if bit else "a run of zeros bottoms at") in got[1]


def test_one_bad_run_among_many_fails_and_the_worst_is_reported():
    """Two short runs of ones, one at 95 % and one at 85 %, in both orders: the figure is the 85 % one."""
    ones = [r for r, v in _runs() if v == 1][5:7]
    for a, b in ((0.95, 0.85), (0.85, 0.95)):
        ok, why, figs = _judge(waves(level={ones[0]: a * VDD, ones[1]: b * VDD}))
        assert not ok and math.isclose(figs["Z"]["ones_reach_v"], 0.85 * VDD, abs_tol=1e-3), figs


def test_worst_levels_in_both_orders():
    assert B.worst([1.10, 1.00], "ones") == 1.00 and B.worst([1.00, 1.10], "ones") == 1.00
    assert B.worst([0.05, 0.15], "zeros") == 0.15 and B.worst([0.15, 0.05], "zeros") == 0.15
    assert B.worst([], "ones") is None


def test_settling_bits_are_not_judged_for_level():
    """A low first run (inside the settling bits) does not fail the corner; the same level after them does."""
    assert _judge(waves(level={1: 0.7 * VDD}))[0]
    assert not _judge(waves(level={_isolated(1): 0.7 * VDD}))[0]


@pytest.mark.parametrize("shift_ps,ok", [(19.8, True), (20.2, False), (-19.8, True), (-20.2, False)])
def test_duty_cycle_on_both_sides(shift_ps, ok):
    """Falling edges of the final 1010 moved by shift: duty = 50 + shift / 400 ps x 100 %, so the limit (5 %) lies
    at 20.0 ps; the output is piecewise linear, so its crossings are exact."""
    got = _judge(waves(duty_shift=shift_ps * 1e-12))
    assert got[0] is ok, got[1]
    d = got[2]["Z"]["duty_pct"]
    assert math.isclose(d, 50 + shift_ps / 4, abs_tol=0.051), d  # the report rounds to 0.1 %
    if not ok:
        assert "duty" in got[1]


# The tail (32 bits of 1010) has 16 falling output edges, k = 0..15. The duty is read over the whole periods of its
# second half: the 7 periods from the rising edge of its 17th bit to that of its 31st, which hold falling edges
# k = 8..14 (k = 15 ends the run, in no whole period). Each period's duty is 50 + (its falling edge's shift) / 4
# ps x 100 %, so a spread of 2.0 ps across k = 8..14 is the 0.5-point settling tolerance.
READ = range(8, 15)


def _drift(amount, k0, k1, growing):
    """tail_fall: the falling edges k0..k1 moved by a shift that runs linearly from 0 to amount (growing) or from
    amount to 0 (shrinking), the edges before k0 and after k1 kept at its end values."""
    def f(k):
        x = min(max((k - k0) / (k1 - k0), 0.0), 1.0)
        return amount * (x if growing else 1.0 - x)
    return f


def test_the_read_window_holds_the_tails_second_half():
    """A shift of one falling edge moves that period's duty only when it lies in k = 8..14: 1 ps on one edge,
    a 0.25-point spread, is seen in the read window's spread exactly there."""
    for k in range(16):
        got = _judge(waves(tail_fall=lambda j, k=k: 1e-12 if j == k else 0.0))
        assert got[0], got[1]
        assert math.isclose(got[2]["Z"]["duty_spread_pts"], 0.25 if k in READ else 0.0, abs_tol=1e-3), (k, got[2])


@pytest.mark.parametrize("growing", [True, False], ids=["growing", "shrinking"])
@pytest.mark.parametrize("amount_ps,ok", [(2.02, False), (1.98, True)])
def test_a_tail_still_settling_in_the_window_fails(amount_ps, ok, growing):
    """The falling edges moved by a shift that runs through the read window (0 -> amount or amount -> 0 over
    k = 8..14): a spread of amount / 4 points, just past the 0.5-point settling tolerance fails with its own
    reason and no duty figure, just inside passes with the periods' mean."""
    got = _judge(waves(tail_fall=_drift(amount_ps * 1e-12, READ[0], READ[-1], growing)))
    assert got[0] is ok, got[1]
    z = got[2]["Z"]
    assert math.isclose(z["duty_spread_pts"], amount_ps / 4, abs_tol=1e-3), z
    if ok:
        assert math.isclose(z["duty_pct"], 50 + amount_ps / 8, abs_tol=0.051), z
    else:
        assert z["duty_pct"] is None and "Z: duty still settling" in got[1], got[1]
        assert f"spread {amount_ps / 4:.3f} points > 0.5 points" in got[1], got[1]


@pytest.mark.parametrize("amount_ps,growing,duty", [(2.02, True, 50.505), (2.02, False, 50.0), (40.0, False, 50.0),
                                                    (40.0, True, 60.0)])
def test_a_drift_before_the_window_is_not_read(amount_ps, growing, duty):
    """The drift that fails inside the read window (2.02 ps), put over k = 0..7 before it, the window's edges all
    at its end value: the window is settled (no spread), its duty is 50 + that value / 4, and the corner passes. 40
    ps shrinking to 0 is a start-up like the converters' at ss (a first period near 60 %): its tail reads 50.0 %;
    40 ps growing ends at a settled 60 %, which fails on the duty itself, not as settling."""
    got = _judge(waves(tail_fall=_drift(amount_ps * 1e-12, 0, READ[0] - 1, growing)))
    z = got[2]["Z"]
    assert math.isclose(z["duty_spread_pts"], 0.0, abs_tol=1e-3), z
    assert math.isclose(z["duty_pct"], duty, abs_tol=0.051), z
    if abs(duty - 50) <= B.DUTY_TOL:
        assert got[0], got[1]
    else:
        assert not got[0] and "Z: duty 60.0 %" in got[1] and "settling" not in got[1], got[1]


@pytest.mark.parametrize("tail,ok", [(8, False), (12, True)])
def test_too_few_whole_periods_in_the_window_fail(tail, ok):
    """A tail of 8 bits leaves one whole period in its second half (fewer than cml2c.MIN_PERIODS = 2): the corner
    fails with its own reason; a tail of 12 bits leaves two, and passes."""
    bits = B.SETTLE + B.PRBS + [1, 0] * (tail // 2)
    got = B.judge(waves(bits=bits), VDD, ["z"], bits=bits, tail=tail)
    assert got[0] is ok, got[1]
    if not ok:
        assert "Z: duty not read: fewer than 2 whole periods" in got[1] and got[2]["Z"]["duty_pct"] is None, got


def test_a_bit_decoded_wrong_fails():
    """One edge 0.6 bit late: every edge is still followed, but that bit sampled at centre + median delay is
    wrong."""
    got = _judge(waves(late={30: 0.6 * B.BIT}))
    assert not got[0] and "bits decoded wrong" in got[1], got[1]
    assert _judge(waves(late={30: 0.2 * B.BIT}))[0]


def test_missing_and_surplus_edges_fail():
    for w in (waves(drop_edge=40), waves(extra_edge=True)):
        got = _judge(w)
        assert not got[0] and "edges missed or wrong" in got[1], got[1]


def test_zn_is_judged_on_the_complement():
    assert _judge(waves(zn=True), outs=("zn",))[0]
    w = waves()
    w["zn"] = w["z"]
    got = _judge(w, outs=("zn",))
    assert not got[0] and "ZN:" in got[1]


@pytest.mark.parametrize("garble", ["empty", "flat", "nan", "short"])
def test_a_missing_or_garbled_wave_never_passes(garble):
    w = waves()
    if garble == "empty":
        w = {k: v[:0] for k, v in w.items()}
    elif garble == "flat":
        w["z"] = np.zeros_like(w["z"])
    elif garble == "nan":
        w["z"] = np.full_like(w["z"], np.nan)
    else:
        keep = w["t"] < 0.5 * w["t"][-1]
        w = {k: v[keep] for k, v in w.items()}
    ok, why, _ = _judge(w)
    assert not ok and why


def test_the_resistor_corner_follows_the_nmos_letter():
    assert [B.corner((m, 1.2, 25))["res"] for m in ("tt", "ss", "ff", "sf", "fs")] == \
        ["res_typ", "res_wcs", "res_bcs", "res_wcs", "res_bcs"]


def test_a_netlist_without_the_cell_stops_with_one_line(tmp_path, capsys):
    bad = tmp_path / "x.spice"
    bad.write_text(".subckt other A Z\n.ends\n")
    assert B.main(["uxel_cml2c_2", "--netlist", str(bad)]) == 2
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and out[0].startswith("FAIL ") and str(bad) in out[0] and "no .subckt uxel_cml2c_2" in out[0]
    assert B.main(["uxel_cml2c_2", "--netlist", str(tmp_path / "missing.spice")]) == 2
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and "missing.spice" in out[0] and "no such netlist" in out[0]


INDEP_CORNERS = [("tt", 1.20, 25), ("tt", 1.08, -40)]


@pytest.fixture(scope="module")
def indep_runs(results, tmp_path_factory):
    """tests/indep.py's deck on uxel_cml2c_2's extraction at each corner of INDEP_CORNERS, the two ngspice runs side
    by side (each in its own folder, one thread each): {corner: measured figures}."""
    from concurrent.futures import ThreadPoolExecutor
    from uxel import tech
    cell = "uxel_cml2c_2"
    data = json.loads((ROOT / "docs" / "pvt45.json").read_text())
    pex = tech.BUILD / cell / "pex" / f"{cell}.pex.spice"

    def one(corner):
        m, vdd, t = corner
        run = tmp_path_factory.mktemp(f"indep_{m}_{vdd:g}_{t}")
        return indep.measure(indep.run(run, pex, cell, f"mos_{m}", "res_typ", vdd, t, data["input_mv"] / 1000), vdd)
    with ThreadPoolExecutor(2) as ex:
        return dict(zip(INDEP_CORNERS, ex.map(one, INDEP_CORNERS)))


@pytest.mark.parametrize("corner", INDEP_CORNERS)
def test_the_committed_report_by_an_independent_deck(indep_runs, corner):
    """uxel_cml2c_2's extraction, as the flow builds it here, at a corner the committed report passes and one it
    fails: tests/indep.py's deck and measurements give the report's worst delay within 3 %, its run levels within
    10 mV, its duty cycle within 0.5 points and its verdict."""
    cell = "uxel_cml2c_2"
    m, vdd, t = corner
    data = json.loads((ROOT / "docs" / "pvt45.json").read_text())
    run = next(r for r in data["cells"][cell]["runs"] if r["corner"] == B.corner_name(corner))
    want = run["outputs"]["Z"]
    got = indep_runs[corner]
    assert abs(got["worst_delay_ps"] - want["worst_delay_ps"]) <= 0.03 * want["worst_delay_ps"], (got, want)
    assert abs(got["ones"] - want["ones_reach_v"]) <= 0.01 and abs(got["zeros"] - want["zeros_reach_v"]) <= 0.01, (got, want)
    assert abs(got["duty"] - want["duty_pct"]) <= 0.5, (got, want)
    ok = got["ones"] >= 0.9 * vdd and got["zeros"] <= 0.1 * vdd and abs(got["duty"] - 50) <= 5
    assert ok == run["ok"], (got, run)
