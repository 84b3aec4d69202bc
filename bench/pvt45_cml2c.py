#!/usr/bin/env python3
"""45-corner sweep of the CML-to-CMOS converters (a script, not a CI test).

  PDK=ihp-sg13g2 python3 bench/pvt45_cml2c.py [CELL ...] [--jobs 4]

Each cell's extraction (build/<cell>/pex/<cell>.pex.spice: run `python3 -m uxel.flow check <cell>` first) is
simulated at tt/ss/ff/sf/fs x 1.08/1.20/1.32 V x -40/25/125 C with a 5 Gb/s input of 300 mV peak
differential (the flow bench's common mode: high = VDD, low = VDD - 300 mV, 30 ps edges, VBN from the 50 uA
reference) into 20 fF on every output: 12 bits of 1010, then one whole PRBS-7 period. A corner passes when
  * every input edge gives exactly one output edge of the right direction (ZN: the opposite one),
  * every bit sampled at the centre of the output eye (input bit centre + the median delay) is right,
    with at least 75 % of VDD for a one and at most 25 % of VDD for a zero,
  * the duty cycle of the output for the 1010 part of the pattern is within 50 +/- 5 %.
A kit buffer named as a cell (sg13g2_buf_1, _2, _4) is driven rail to rail by the same bits and judged the
same way: the reference for what an output stage of that size does at this load and rate.
Prints one line per corner and a summary; exit code 1 if a corner fails.
"""
import argparse
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from uxel import cml2c, tech  # noqa: E402

BIT = 200e-12
LOAD_FF = 20
AMP_MV = 300
DUTY_TOL = 5.0
# 1010 for the duty cycle, then one whole PRBS-7 period (x^7 + x^6 + 1, 127 bits) for the eye. A whole period
# holds every 7-bit word but 0000000, so Z and ZN (which sees the complement) meet the same runs; a 40-bit stretch
# (before 2026-12-16, session 6) held more long runs of one polarity and judged ZN harder than Z.
_p, PRBS = 0x7F, []
for _ in range(127):
    b = ((_p >> 6) ^ (_p >> 5)) & 1
    _p = ((_p << 1) | b) & 0x7F
    PRBS.append(b)
BITS = [0, 1] * 6 + PRBS


def one(args):
    cell, cor_t = args
    cor = cml2c.corner(cor_t)
    pex = tech.BUILD / cell / "pex" / f"{cell}.pex.spice"
    tag = "_".join(str(v).replace(".", "p").replace("-", "m") for v in cor_t)
    run_dir = tech.BUILD / cell / "pvt45" / tag
    try:
        res, vdd = cml2c.run_copies(cell, pex, cor, [{"tag": "p", "amp_mv": AMP_MV, "bits": BITS, "bit": BIT,
                                                       "cload_ff": LOAD_FF}], (len(BITS) + 2) * BIT, run_dir, step=2e-12)
    except Exception as e:  # report, keep going
        return cell, cor_t, False, f"simulation failed: {e}"
    return (cell, cor_t) + judge(res["p"], vdd, [x.lower() for x in cml2c.outputs(cell)])


def judge(w, vdd, outs):
    """The pass criterion on one run's waves: (ok, message)."""
    import numpy as np
    why, worst = [], {}
    for o in outs:
        e = cml2c.edges(w, vdd, o)
        bad = sum(1 for x in e if x is None)
        if bad or not e:
            why.append(f"{o.upper()}: {bad} of {len(e)} edges missed or wrong")
            continue
        d = statistics.median(x[1] - x[0] for x in e)
        worst[o] = max(x[1] - x[0] for x in e) * 1e12
        vals = [float(np.interp((i + 0.5) * BIT + EDGE_MID + d, w["t"], w[o])) for i in range(1, len(BITS))]
        want = BITS[1:] if o == "z" else [1 - b for b in BITS[1:]]
        lo = max([v for v, b in zip(vals, want) if not b], default=0.0)
        hi = min([v for v, b in zip(vals, want) if b], default=vdd)
        if lo > 0.25 * vdd or hi < 0.75 * vdd:
            why.append(f"{o.upper()}: eye {lo:.2f}..{hi:.2f} V")
        duty = cml2c._duty({"t": w["t"][w["t"] < 12 * BIT + d], o: w[o][w["t"] < 12 * BIT + d]}, vdd, o, 2 * BIT)
        if duty is None or abs(duty - 50) > DUTY_TOL:
            why.append(f"{o.upper()}: duty {duty if duty is None else round(duty, 1)} %")
        else:
            worst[o + "_duty"] = duty
    ok = not why
    info = ", ".join(f"{k.upper()} {'duty ' if 'duty' in k else 'delay '}{v:.1f}{' %' if 'duty' in k else ' ps'}"
                     for k, v in worst.items())
    return ok, (info if ok else "; ".join(why))


def one_kit(args):
    """The same criterion on a kit buffer driven rail to rail (30 ps edges) with the same bits: the
    reference for what an output stage of that size can do at 20 fF and 5 Gb/s."""
    kit_cell, cor_t = args
    cor = cml2c.corner(cor_t)
    tag = "_".join(str(v).replace(".", "p").replace("-", "m") for v in cor_t)
    try:
        w = cml2c.kit_waves(kit_cell, cor, LOAD_FF, tech.BUILD / "pvt45_kit" / kit_cell / tag, BITS, BIT,
                            (len(BITS) + 2) * BIT)
    except Exception as e:  # report, keep going
        return kit_cell, cor_t, False, f"simulation failed: {e}"
    return (kit_cell, cor_t) + judge(w, cor["vdd"], ["z"])


EDGE_MID = cml2c.EDGE / 2
KIT = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4")


def one_any(args):
    return one_kit(args) if args[0] in KIT else one(args)


def report(cells, got, fails):
    """Markdown: the summary, then one row per corner (pass, or the first reason of the failure)."""
    import time
    n = len(cml2c.PVT45)
    out = ["# 45-corner sweep of the CML-to-CMOS converters", "",
           f"Written by `bench/pvt45_cml2c.py --report` on {time.strftime('%Y-%m-%d')}: 5 Gb/s, {AMP_MV} mV peak "
           f"differential, {LOAD_FF} fF, duty 50 +/- {DUTY_TOL:g} % (criterion in the script's docstring). Kit "
           "buffers are driven rail to rail with the same bits, as the reference for their output stage.", "",
           "| cell | corners passing |", "|---|---|"]
    out += [f"| {c} | {n - fails[c]} of {n} |" for c in cells]
    out += ["", "| corner | " + " | ".join(cells) + " |", "|---|" + "---|" * len(cells)]
    for cor_t in cml2c.PVT45:
        m, v, t = cor_t
        cols = []
        for c in cells:
            ok, msg = got[c, cor_t]
            cols.append("pass" if ok else "FAIL: " + msg.split(";")[0])
        out.append(f"| {m} {v:.2f} V {t} C | " + " | ".join(cols) + " |")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*", default=["uxel_cml2c_1", "uxel_cml2c_2", "uxel_cml2c_4", "uxel_cml2c_cmp_1"])
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--report", help="also write a markdown table (one row per corner, one column per cell)")
    a = ap.parse_args(argv)
    tech.kit()
    for c in a.cells:
        if c in KIT:
            continue
        if not (tech.BUILD / c / "pex" / f"{c}.pex.spice").exists():
            print(f"FAIL {c}: no extraction, run: python3 -m uxel.flow check {c}")
            return 2
    jobs = [(c, t) for c in a.cells for t in cml2c.PVT45]
    fails = {c: 0 for c in a.cells}
    got = {}
    with ProcessPoolExecutor(a.jobs) as ex:
        for cell, cor_t, ok, msg in ex.map(one_any, jobs):
            m, v, t = cor_t
            print(f"{cell:18s} {m} {v:.2f} V {t:4d} C  {'pass' if ok else 'FAIL'}  {msg}", flush=True)
            fails[cell] += not ok
            got[cell, cor_t] = (ok, msg)
    if a.report:
        Path(a.report).write_text(report(a.cells, got, fails))
        print(f"wrote {a.report}")
    print(f"5 Gb/s, {AMP_MV} mV, {LOAD_FF} fF:")
    for c in a.cells:
        print(f"  {c}: {len(cml2c.PVT45) - fails[c]} of {len(cml2c.PVT45)} corners pass")
    return 1 if any(fails.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
