"""The duty cycle and supply currents of a repeating pattern, read in periodic steady state (uxel.cml2c.dcd_power).

  * the case tests/fixtures/c-dcd-steady/case.toml (a copy of the shared case c-dcd-steady: four converters and
    corners, each with the steady-state duty cycle a separate bench measured and the verdict it must get) against
    the DCD check of the session's run of every cell;
  * the check on a run too short to settle (the real extraction of uxel_cml2c_2 at ss, 12 bits of 5 Gb/s instead
    of cml2c.DCD_BITS): its window is still settling, so it reads no duty cycle and fails undecided;
  * each copy of a family-check deck on its own VBN reference, so that no copy disturbs another;
  * the delay benches' four edges from a DC start give the delay of the settled pattern (each converter at ss);
  * the check's duty cycle and supply currents of uxel_cml2c_2 against tests/indep.py's own deck and measurement.
The settling tolerance on both sides, one item of several unsettled, and the duty promise just past and just inside
on both sides are in tests/test_silent.py (synthetic waves)."""
import tomllib
import types
from pathlib import Path

import indep
import numpy as np
import pytest

from uxel import cml2c, flow, proc, spec, tech

CASE = Path(__file__).resolve().parent / "fixtures" / "c-dcd-steady" / "case.toml"
TOL_PCT = 0.5         # the case's stated accuracy of its steady-state duty cycle (+/- 0.5)


def _cases():
    with open(CASE, "rb") as f:
        cases = tomllib.load(f)["case"]
    assert len(cases) == 4 and all(c["expected_verdict"] in ("pass", "fail") for c in cases), cases
    return cases


@pytest.mark.parametrize("case", _cases(), ids=lambda c: f"{c['cell']}-{c['corner']}")
def test_case_dcd_steady(results, case):
    """The check's duty cycle of Z at the case's corner is the steady-state one (within 0.5 points) and its verdict
    the case's: a steady-state duty outside 50 +/- [dcd] max_pct is a promise not met (a row of the unmet list)."""
    cell, cn = case["cell"], case["corner"]
    rec = results[cell]["x_dcd_power"]
    d = rec.get("detail")
    assert isinstance(d, dict) and d.get("fails") == [], f"{cell}: the DCD check did not decide: {rec.get('error')}"
    duty = d["numbers"][cn]["duty_pct"]["z"]
    assert duty == pytest.approx(case["duty_pct_steady"], abs=TOL_PCT), \
        f"{cell} {cn}: duty {duty:.2f} %, steady state {case['duty_pct_steady']} % (in the start-up window " \
        f"{case['duty_pct_in_window']} %)"
    missed = any(m.startswith(f"{cn}: duty cycle of Z ") for m in d["misses"])
    assert missed == (case["expected_verdict"] == "fail"), (cell, cn, d["misses"])
    if missed:
        assert flow.unmet_only(rec), rec


def test_case_window_is_the_checks():
    """The case's steady window (4 to 8 ns of a 40-bit 5 Gb/s 1010) is the second half of the check's run."""
    c = [x for x in _cases() if "window_steady_ns" in x][0]
    tstop = cml2c.DCD_BITS / (max(cml2c.RATES_GBPS) * 1e9)
    assert [tstop / 2 * 1e9, tstop * 1e9] == pytest.approx(c["window_steady_ns"])


def test_short_run_is_still_settling(results, tmp_path, monkeypatch):
    """uxel_cml2c_2's extraction, 12 bits of 5 Gb/s (2.4 ns, read from 1.2 ns; the check runs tt and ss, as always):
    at ss Z's high time still grows there, so the check reads no duty cycle and fails undecided instead of giving
    a figure."""
    cell = "uxel_cml2c_2"
    assert results[cell]["pex"]["ok"], results[cell]["pex"].get("error")
    monkeypatch.setattr(cml2c, "DCD_BITS", 12)
    c = types.SimpleNamespace(name=cell, dir=tmp_path / cell, gds=None, spec=spec.load(cell),
                              pex=tech.BUILD / cell / "pex" / f"{cell}.pex.spice")
    r = cml2c.dcd_power(c)
    assert not r["ok"] and r["misses"] == [] and not flow.missed_only(r), r["why"]
    assert any(f.startswith("ss: duty cycle of Z still settling from 1.2 ns to 2.4 ns") for f in r["fails"]), r["fails"]
    assert r["numbers"]["ss"]["duty_pct"]["z"] is None


def test_each_copy_has_its_own_reference(tmp_path, monkeypatch):
    """run_copies' deck: one VBN reference mirror per copy, each copy's VBN pin on its own node."""
    class Stop(Exception):
        pass

    def no_run(*a, **k):
        raise Stop
    monkeypatch.setattr(proc, "run", no_run)
    cell = "uxel_cml2c_1"
    net = tmp_path / "dut.spice"
    net.write_text(f".subckt {cell} AP AN Z VBN VDD VSS\n.ends\n")
    copies = [{"tag": t, "amp_mv": 300, "bits": [0, 1], "bit": 1e-9, "cload_ff": 20} for t in ("a", "b", "c")]
    with pytest.raises(Stop):
        cml2c.run_copies(cell, net, cml2c.corner("tt"), copies, 2e-9, tmp_path / "run")
    deck = (tmp_path / "run" / "deck.cir").read_text().splitlines()
    dut = [ln.split() for ln in deck if ln.startswith("X") and ln.split()[-1] == cell]
    vbn = [x[4] for x in dut]                  # pin order AP AN Z VBN VDD VSS
    assert len(dut) == 3 and len(set(vbn)) == 3, dut
    for v in vbn:
        assert sum(1 for ln in deck if ln.startswith("IREF") and ln.split()[2] == v) == 1, (v, deck)
        assert sum(1 for ln in deck if ln.startswith("XMREF") and ln.split()[1:3] == [v, v]) == 1, (v, deck)


@pytest.mark.parametrize("cell", list(cml2c.CELLS))
def test_delay_benches_read_settled_edges(results, tmp_path, cell):
    """The amplitude sweep, load table and kit comparison read the worst of the four edges of SWEEP_BITS (0.5 ns
    bits) from a DC start, with no settling judged: at ss and the bench load, that worst delay is the worst of the
    fifteen edges after them within 2 ps (each output of the cell)."""
    assert results[cell]["pex"]["ok"], results[cell]["pex"].get("error")
    bits = cml2c.SWEEP_BITS[:-1] * 5
    n0 = len(cml2c.SWEEP_BITS) - 1
    cp = {"tag": "k", "amp_mv": cml2c.NOMINAL_MV, "bits": bits, "bit": cml2c.SWEEP_BIT,
          "cload_ff": spec.load(cell)["bench"]["cload_ff"]}
    res, vdd = cml2c.run_copies(cell, tech.BUILD / cell / "pex" / f"{cell}.pex.spice", cml2c.corner("ss"), [cp],
                                len(bits) * cml2c.SWEEP_BIT, tmp_path / cell, step=2e-12, tmax=cml2c.FAST_TMAX)
    for o in (x.lower() for x in cml2c.outputs(cell)):
        e = cml2c.edges(res["k"], vdd, o)
        assert len(e) == len(bits) - 1 and None not in e, (o, e)
        d = [(b - a) * 1e12 for a, b, _ in e]
        assert abs(max(d[:n0]) - max(d[n0:])) <= 2.0, (o, [round(x, 1) for x in d])


@pytest.mark.parametrize("cn", ["tt", "ss"])
def test_dcd_figures_by_an_independent_deck(results, tmp_path, cn):
    """uxel_cml2c_2's extraction in tests/indep.py's deck (its own PWL inputs, reference mirror and crossings), one
    rate per run, 8 ns of 1010 at 5 and 1 Gb/s with the check's 30 ps edges: the duty cycle of Z over the whole
    periods from 4 to 8 ns within 0.3 points of the check's, the mean supply current from 4 to 8 ns within 1 %."""
    cell = "uxel_cml2c_2"
    d = results[cell]["x_dcd_power"].get("detail")
    assert isinstance(d, dict) and d.get("fails") == [], results[cell]["x_dcd_power"].get("error")
    got = d["numbers"][cn]
    c = tech.CORNERS[cn]
    vdd = c["vdd"]
    pex = tech.BUILD / cell / "pex" / f"{cell}.pex.spice"
    trap = getattr(np, "trapezoid", None) or np.trapz

    def one(rate):          # one rate per ngspice run, each in its own folder; the two side by side
        bit = 1e-9 / rate
        run = tmp_path / f"r{rate:g}"
        run.mkdir()
        return indep.run(run, pex, cell, c["mos"], c["res"], vdd, c["temp"], cml2c.NOMINAL_MV / 1000,
                         bits=[0, 1] * int(round(4e-9 / bit)), bit=bit, edge=cml2c.EDGE)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as ex:
        waves = dict(zip((5.0, 1.0), ex.map(one, (5.0, 1.0))))
    for rate in (5.0, 1.0):
        w = waves[rate]
        t = w["t"]
        m = (t >= 4e-9) & (t <= 8e-9)
        current = trap(w["i"][m], t[m]) / (t[m][-1] - t[m][0]) * 1e6
        assert current == pytest.approx(got["rate_ua"][rate], rel=0.01), (rate, current, got["rate_ua"])
        if rate == 5.0:
            cr = [x for x in indep.crossings(t, w["z"], vdd / 2) if 4e-9 <= x[0] <= 8e-9]
            ups = [x[0] for x in cr if x[1] > 0]
            downs = [x[0] for x in cr if x[1] < 0]
            duty = [100 * (min(x for x in downs if x > a) - a) / (b - a) for a, b in zip(ups, ups[1:])]
            assert len(duty) >= 8, cr
            assert float(np.mean(duty)) == pytest.approx(got["duty_pct"]["z"], abs=0.3), (duty, got["duty_pct"])
