"""The extracted-netlist check's bench (uxel/sim.py) on waves made here: a CML buffer Z = A whose output edges
cross zero at stated delays and settle at stated differential levels, and sim.check run on them with the
simulation and the Verilog model replaced (as tests/test_silent_steps.py's _check). Used by
tests/test_minmax_sim.py and tests/test_gate_limits.py."""
from pathlib import Path

import numpy as np

from uxel import sim

BUF = {"pins": {"cml_in": ["A"], "cml_out": ["Z"], "cmos_in": [], "cmos_out": []}, "swing": {"min_diff_mv": 200},
       "delay": {"max_ps": 50}}
SEQ = [(0,), (1,), (0,), (1,)]          # three input edges, three output edges


def diff(t, bit, edge, signs, lvls_mv, delays_ps):
    """A differential output (V) on times t: vector i settles at signs[i] * lvls_mv[i]; at an edge where the sign
    flips it crosses zero exactly delays_ps[i - 1] after the input edge's middle (i * bit + edge / 2), on one
    straight line of 30 mV/ps (so unequal levels either side do not move the crossing); where the sign holds,
    the level moves straight within 10 ps either side of that time, without a crossing."""
    lv = [sg * x * 1e-3 for sg, x in zip(signs, lvls_mv)]
    d = np.full_like(t, lv[0])
    slope = 3e10
    for i in range(1, len(lv)):
        a, b = lv[i - 1], lv[i]
        t_out = i * bit + edge / 2 + delays_ps[i - 1] * 1e-12
        if a * b < 0:
            new = np.sign(b) * np.clip(slope * (t - t_out), -abs(a), abs(b))
        else:
            f = np.clip((t - t_out) / 20e-12 + 0.5, 0, 1)
            new = f * b + (1 - f) * a
        d = np.where(t >= i * bit, new, d)
    return d


def buf_wave(seq, delays_ps, swings_mv, start_mv=300.0):
    """A buffer's waves at 1 ps (Z follows A, diff): output edge k (at vector k + 1) crosses zero delays_ps[k]
    after the input edge's middle; the differential level after it is swings_mv[k] (start_mv before the first)."""
    t = np.arange(0, len(seq) * sim.BIT + 0.5e-12, 1e-12)
    d = diff(t, sim.BIT, sim.EDGE, [1 if v[0] else -1 for v in seq], [start_mv] + list(swings_mv), delays_ps)
    return {"time": t, "v(zp)": 0.9 + d / 2, "v(zn)": 0.9 - d / 2, "i(vdut)": -1e-4 + 0 * t}


def check(tmp_path, monkeypatch, w, spec, seq=SEQ, corner="tt"):
    """sim.check on the waves w: the simulation replaced by sim.measure on w, the Verilog model by Z = A."""
    Path(tmp_path).mkdir(parents=True, exist_ok=True)        # as sim.simulate makes its run folder
    monkeypatch.setattr(sim, "simulate", lambda cell, spec, pex, corner, run_dir, load_pex=None:
                        sim.measure(cell, spec, corner, w, seq))
    monkeypatch.setattr(sim, "verilog_outputs", lambda cell, spec, model, s, run_dir:
                        {"Z": "".join(str(v[0]) for v in s)})
    return sim.check("uxel_x", spec, "x.pex.spice", corner, tmp_path, model=tmp_path / "x.v")


def spec_of(delay_ps=100, swing_mv=200):
    return {"pins": BUF["pins"], "swing": {"min_diff_mv": swing_mv}, "delay": {"max_ps": delay_ps}}
