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

--report docs/pvt45.json writes the run's figures (per cell and corner: pass, the reason, and per output the
median and worst delay, the eye and the duty) and, beside it, docs/pvt45.md rendered from that JSON alone
(`--render` renders it again; the tests check the committed page equal to it). The unmet list
(`make unmet`) reads the JSON; neither file is edited by hand.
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
        return cell, cor_t, False, f"simulation failed: {e}", {}
    return (cell, cor_t) + judge(res["p"], vdd, [x.lower() for x in cml2c.outputs(cell)])


def judge(w, vdd, outs):
    """The pass criterion on one run's waves: (ok, message, figures per output)."""
    import numpy as np
    why, worst, figs = [], {}, {}
    for o in outs:
        e = cml2c.edges(w, vdd, o)
        bad = sum(1 for x in e if x is None)
        if bad or not e:
            why.append(f"{o.upper()}: {bad} of {len(e)} edges missed or wrong")
            figs[o.upper()] = {"edges": len(e), "edges_wrong": bad}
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
        figs[o.upper()] = {"edges": len(e), "edges_wrong": 0, "median_delay_ps": round(d * 1e12, 1),
                           "worst_delay_ps": round(worst[o], 1), "eye_lo_v": round(lo, 3), "eye_hi_v": round(hi, 3),
                           "duty_pct": None if duty is None else round(duty, 1)}
    ok = not why
    info = ", ".join(f"{k.upper()} {'duty ' if 'duty' in k else 'delay '}{v:.1f}{' %' if 'duty' in k else ' ps'}"
                     for k, v in worst.items())
    return ok, (info if ok else "; ".join(why)), figs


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
        return kit_cell, cor_t, False, f"simulation failed: {e}", {}
    return (kit_cell, cor_t) + judge(w, cor["vdd"], ["z"])


EDGE_MID = cml2c.EDGE / 2
KIT = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4")


def one_any(args):
    return one_kit(args) if args[0] in KIT else one(args)


def corner_name(cor_t):
    m, v, t = cor_t
    return f"{m} {v:.2f} V {t} C"


def results(cells, got):
    """The run as the JSON report holds it: the bench's conditions, then per cell the count and per corner the
    verdict, its reasons and the figures of each output."""
    import subprocess
    import time
    head = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], capture_output=True, text=True,
                          cwd=Path(__file__).resolve().parent).stdout.strip()
    n = len(cml2c.PVT45)
    return {"written_by": "bench/pvt45_cml2c.py --report", "date": time.strftime("%Y-%m-%d"), "commit": head,
            "rate_gbps": round(1e-9 / BIT, 3), "input_mv": AMP_MV, "load_ff": LOAD_FF, "duty_tol_pct": DUTY_TOL,
            "eye_pct": [25, 75], "bits": len(BITS), "corners": n,
            "cells": {c: {"kit": c in KIT, "passing": sum(got[c, t][0] for t in cml2c.PVT45),
                          "runs": [{"corner": corner_name(t), "ok": got[c, t][0],
                                    "why": "" if got[c, t][0] else got[c, t][1], "outputs": got[c, t][2]}
                                   for t in cml2c.PVT45]}
                      for c in cells}}


def render(data, source="pvt45.json"):
    """Markdown from the JSON report alone: the summary, then one row per corner (pass, or the first reason)."""
    cells = list(data["cells"])
    n = data["corners"]
    out = ["# 45-corner sweep of the CML-to-CMOS converters", "",
           f"Written by `{data['written_by']}` on {data['date']} (commit {data['commit']}) from `{source}` beside it; "
           f"do not edit. {data['rate_gbps']:g} Gb/s, {data['input_mv']} mV peak differential, {data['load_ff']} fF, "
           f"{data['bits']} bits (1010, then one whole PRBS-7 period), eye within {data['eye_pct'][0]}/"
           f"{data['eye_pct'][1]} % of VDD, duty 50 +/- {data['duty_tol_pct']:g} % (criterion in the script's "
           "docstring). Kit buffers are driven rail to rail with the same bits, as the reference for their output "
           "stage.", "",
           "| cell | corners passing | Z delay at tt 1.20 V 25 C, median / worst (ps) |", "|---|---|---|"]
    for c in cells:
        tt = next(r for r in data["cells"][c]["runs"] if r["corner"] == "tt 1.20 V 25 C")
        z = tt["outputs"].get("Z", {})
        d = (f"{z['median_delay_ps']:.1f} / {z['worst_delay_ps']:.1f}" if "worst_delay_ps" in z else "n/a")
        out.append(f"| {c} | {data['cells'][c]['passing']} of {n} | {d} |")
    out += ["", "| corner | " + " | ".join(cells) + " |", "|---|" + "---|" * len(cells)]
    for i, r0 in enumerate(data["cells"][cells[0]]["runs"]):
        cols = []
        for c in cells:
            r = data["cells"][c]["runs"][i]
            cols.append("pass" if r["ok"] else "FAIL: " + r["why"].split(";")[0])
        out.append(f"| {r0['corner']} | " + " | ".join(cols) + " |")
    return "\n".join(out) + "\n"


def dumps(data):
    """The JSON report, one line per run (a corner of a cell), so that a new run's diff reads corner by corner."""
    import json
    head = {k: v for k, v in data.items() if k != "cells"}
    out = ["{" + json.dumps(head)[1:-1] + ', "cells": {']
    for i, (c, d) in enumerate(data["cells"].items()):
        out.append(f' {json.dumps(c)}: {{"kit": {json.dumps(d["kit"])}, "passing": {d["passing"]}, "runs": [')
        out += ["  " + json.dumps(r) + ("," if j < len(d["runs"]) - 1 else "") for j, r in enumerate(d["runs"])]
        out.append(" ]}" + ("," if i < len(data["cells"]) - 1 else ""))
    return "\n".join(out) + "\n}}\n"


def write_report(path, data):
    """path.json (the figures) and path.md (rendered from them)."""
    path = Path(path).with_suffix(".json")
    path.write_text(dumps(data))
    path.with_suffix(".md").write_text(render(data, path.name))
    return path, path.with_suffix(".md")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*", default=["uxel_cml2c_1", "uxel_cml2c_2", "uxel_cml2c_4", "uxel_cml2c_cmp_1"])
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--report", help="also write PATH.json (the figures) and PATH.md (rendered from them)")
    ap.add_argument("--render", metavar="JSON", help="only render JSON's markdown page beside it, and stop")
    a = ap.parse_args(argv)
    if a.render:
        import json
        src = Path(a.render)
        src.with_suffix(".md").write_text(render(json.loads(src.read_text()), src.name))
        print(f"wrote {src.with_suffix('.md')}")
        return 0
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
        for cell, cor_t, ok, msg, figs in ex.map(one_any, jobs):
            m, v, t = cor_t
            print(f"{cell:18s} {m} {v:.2f} V {t:4d} C  {'pass' if ok else 'FAIL'}  {msg}", flush=True)
            fails[cell] += not ok
            got[cell, cor_t] = (ok, msg, figs)
    if a.report:
        for f in write_report(a.report, results(a.cells, got)):
            print(f"wrote {f}")
    print(f"5 Gb/s, {AMP_MV} mV, {LOAD_FF} fF:")
    for c in a.cells:
        print(f"  {c}: {len(cml2c.PVT45) - fails[c]} of {len(cml2c.PVT45)} corners pass")
    return 1 if any(fails.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
