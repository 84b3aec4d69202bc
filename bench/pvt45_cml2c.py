"""45-corner sweep of the CML-to-CMOS converters (a script, not a CI test).

  PDK=ihp-sg13g2 python3 bench/pvt45_cml2c.py [CELL ...] [--jobs 4] [--input-mv 300] [--netlist FILE]

Each cell's extraction (build/<cell>/pex/<cell>.pex.spice: run `python3 -m uxel.flow check <cell>` first), or with
--netlist any netlist that holds `.subckt CELL` (a schematic netlist with lumped capacitors, for a study before
layout), is simulated at tt/ss/ff/sf/fs x 1.08/1.20/1.32 V x -40/25/125 C, the resistor corner following the MOS
corner (RES_OF: the NMOS letter, s -> res_wcs, t -> res_typ, f -> res_bcs), at 5 Gb/s into 20 fF on every output.
Input: each pin between VDD - S and VDD (S = --input-mv, 300 mV by default: the flow bench's common mode), 50 ps
edges, VBN from the 50 uA reference. Bits: 8 settling bits of 1010, one whole PRBS-7 period (127 bits, every 7-bit
word but 0000000, so Z and ZN, which sees the complement, meet the same runs), then 32 bits of 1010.
A corner passes when, on every output:
  * every input edge gives exactly one output edge of the right direction (ZN: the opposite one), within 2 ns;
  * every bit after the settling bits is decoded right: sampled at the bit's centre plus the median delay, a one
    is above VDD/2 and a zero below;
  * every run of equal bits after the settling bits reaches 90 % of VDD (ones) or 10 % of VDD (zeros) between
    the output edges that start and end it;
  * the duty cycle of the final 1010, read in periodic steady state, is within 50 +/- 5 %: the mean over the whole
    periods of the tail's second half (its last 16 bits; from half a bit before the output of its first edge to
    half a bit after its last bit's, both at the median delay: 7 periods), read only when each period's own duty
    lies within cml2c.SETTLE_DUTY_PCT (0.5) points of every other's there (the tail follows a PRBS, and a
    converter takes some periods to settle from it); a tail still settling there, or with fewer than
    cml2c.MIN_PERIODS whole periods, fails the corner.
A kit buffer named as a cell (sg13g2_buf_1, _2, _4) is driven rail to rail by the same bits and edges and judged
the same way: the reference for what an output stage of that size does at this load and rate.
Prints one line per corner and a summary; exit code 1 if a corner fails.

--report docs/pvt45.json writes the run's figures (per cell and corner: pass, the reasons, and per output the
median and worst delay, the worst run levels and the duty) and, beside it, docs/pvt45.md rendered from that JSON
alone (`--render` renders it again; the tests check the committed page equal to it). The unmet list
(`make unmet`) reads the JSON; neither file is edited by hand.
"""
import argparse
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from uxel import cml2c, tech, unmet  # noqa: E402
from uxel.schematic import subckt_pins  # noqa: E402

BIT = 200e-12
LOAD_FF = 20
AMP_MV = 300
EDGE = 50e-12          # input edges (0-100 %)
DUTY_TOL = 5.0
RUN_PCT = (10, 90)     # every run of zeros reaches 10 % of VDD, every run of ones 90 %
RES_OF = {"t": "res_typ", "s": "res_wcs", "f": "res_bcs"}
# 8 settling bits, one whole PRBS-7 period (x^7 + x^6 + 1, 127 bits), then 32 bits of 1010 for the duty cycle.
# A whole period holds every 7-bit word but 0000000, so Z and ZN (which sees the complement) meet the same runs.
_p, PRBS = 0x7F, []
for _ in range(127):
    b = ((_p >> 6) ^ (_p >> 5)) & 1
    _p = ((_p << 1) | b) & 0x7F
    PRBS.append(b)
SETTLE = [0, 1] * 4
TAIL = [1, 0] * 16
BITS = SETTLE + PRBS + TAIL
TSTOP = (len(BITS) + 2) * BIT


def corner(cor_t):
    """The bench's corner: MOS corner, VDD and temperature, the resistor corner following the NMOS letter."""
    return dict(cml2c.corner(cor_t), res=RES_OF[cor_t[0][0]])


def _tag(cor_t):
    return "_".join(str(v).replace(".", "p").replace("-", "m") for v in cor_t)


def simulate(cell, cor_t, netlist, amp_mv, run_dir):
    """One corner of one cell (its netlist or extraction): the waves and VDD."""
    res, vdd = cml2c.run_copies(cell, netlist, corner(cor_t), [{"tag": "p", "amp_mv": amp_mv, "bits": BITS,
                                                                "bit": BIT, "cload_ff": LOAD_FF, "edge": EDGE}],
                                TSTOP, run_dir, step=2e-12)
    return res["p"], vdd


def one(args):
    cell, cor_t, netlist, amp_mv, outs = args
    src = Path(netlist) if netlist else tech.BUILD / cell / "pex" / f"{cell}.pex.spice"
    run_dir = (Path(netlist).parent / "pvt45" / f"{cell}_{amp_mv}" if netlist else
               tech.BUILD / cell / "pvt45" / str(amp_mv)) / _tag(cor_t)
    try:
        w, vdd = simulate(cell, cor_t, src, amp_mv, run_dir)
    except Exception as e:  # report, keep going
        return cell, cor_t, False, f"simulation failed: {e}", {}
    return (cell, cor_t) + judge(w, vdd, outs)


def worst(values, kind):
    """The worst of values for a run level: 'ones' -> the least peak, 'zeros' -> the greatest trough."""
    if not values:
        return None
    return min(values) if kind == "ones" else max(values)


def run_levels(w, vdd, o, e, bits=BITS, bit=BIT, first=len(SETTLE)):
    """Per run of equal output levels after the settling bits, the level it reaches between the output edges
    that start and end it: ([peaks of the runs of ones], [troughs of the runs of zeros]). e is edges()'s list,
    every entry paired (no None)."""
    import numpy as np
    t, v = w["t"], w[o]
    ones, zeros = [], []
    for j, (t_in, t_out, s) in enumerate(e):
        t_next_in = e[j + 1][0] if j + 1 < len(e) else t[-1]
        if t_next_in < first * bit:      # the run ends inside the settling bits
            continue
        t_end = e[j + 1][1] if j + 1 < len(e) else t[-1]
        m = (t >= t_out) & (t <= t_end)
        if not m.any():
            m = np.abs(t - t_out) == np.abs(t - t_out).min()
        high = (s > 0) == (o != "zn")
        (ones if high else zeros).append(float(v[m].max() if high else v[m].min()))
    return ones, zeros


def duty_window(d, bits=BITS, bit=BIT, tail=len(TAIL)):
    """(t_from, t_to) of the output that the tail's duty cycle is read over: its second half (the last tail // 2
    bits), from half a bit before the output of its first edge to half a bit after the output of its last bit's end,
    the output taken at the median delay d. A period starts at a rising crossing, so an output edge a little off
    the median stays in, and the edges of the tail's first half, a bit and more earlier, stay out."""
    return (len(bits) - tail // 2 - 0.5) * bit + d, (len(bits) + 0.5) * bit + d


def judge(w, vdd, outs, bits=BITS, bit=BIT, first=len(SETTLE), tail=len(TAIL), edge=EDGE):
    """The pass criterion on one run's waves: (ok, message, figures per output). The duty cycle is read in
    periodic steady state over duty_window() (cml2c.steady_duty): a tail still settling there, or with too few
    whole periods, fails with its own reason and no duty."""
    import numpy as np
    why, worst_d, figs = [], {}, {}
    if not outs:
        why.append("no output to judge")
    for o in outs:
        e = cml2c.edges(w, vdd, o)
        bad = sum(1 for x in e if x is None)
        n_in = sum(1 for i in range(1, len(bits)) if bits[i] != bits[i - 1])
        if bad or len(e) != n_in:
            why.append(f"{o.upper()}: {bad + abs(n_in - len(e))} of {n_in} edges missed or wrong")
            figs[o.upper()] = {"edges": n_in, "edges_wrong": bad + abs(n_in - len(e))}
            continue
        d = statistics.median(x[1] - x[0] for x in e)
        worst_d[o] = max(x[1] - x[0] for x in e) * 1e12
        ones, zeros = run_levels(w, vdd, o, e, bits, bit, first)
        hi, lo = worst(ones, "ones"), worst(zeros, "zeros")
        if hi is None or hi < RUN_PCT[1] / 100 * vdd:
            why.append(f"{o.upper()}: a run of ones peaks at {hi if hi is None else round(hi, 3)} V "
                       f"(< {RUN_PCT[1]} % of {vdd:.2f} V)")
        if lo is None or lo > RUN_PCT[0] / 100 * vdd:
            why.append(f"{o.upper()}: a run of zeros bottoms at {lo if lo is None else round(lo, 3)} V "
                       f"(> {RUN_PCT[0]} % of {vdd:.2f} V)")
        want = bits if o != "zn" else [1 - b for b in bits]
        ts = [(i + 0.5) * bit + edge / 2 + d for i in range(first, len(bits))]
        vals = np.interp(ts, w["t"], w[o]) if ts[-1] <= w["t"][-1] else None
        wrong = (len(ts) if vals is None else
                 sum(1 for v, b in zip(vals, want[first:]) if (v > vdd / 2) != bool(b)))
        if wrong:
            why.append(f"{o.upper()}: {wrong} of {len(ts)} bits decoded wrong")
        t0, t1 = duty_window(d, bits, bit, tail)
        got = cml2c.steady_duty(w, vdd, o, t0, t1)
        duty = spread = None
        if got is None:
            why.append(f"{o.upper()}: duty not read: fewer than {cml2c.MIN_PERIODS} whole periods from "
                       f"{t0 * 1e9:.3f} ns to {t1 * 1e9:.3f} ns")
        else:
            duty, spread, settled = got
            if not settled:          # a window still settling gives no figure
                duty = None
                why.append(f"{o.upper()}: duty still settling from {t0 * 1e9:.3f} ns to {t1 * 1e9:.3f} ns (its "
                           f"periods spread {spread:.3f} points > {cml2c.SETTLE_DUTY_PCT} points)")
            elif abs(duty - 50) > DUTY_TOL:
                why.append(f"{o.upper()}: duty {round(duty, 1)} %")
        figs[o.upper()] = {"edges": len(e), "edges_wrong": 0, "median_delay_ps": round(d * 1e12, 1),
                           "worst_delay_ps": round(worst_d[o], 1), "ones_reach_v": None if hi is None else round(hi, 3),
                           "zeros_reach_v": None if lo is None else round(lo, 3), "bits_wrong": wrong,
                           "duty_pct": None if duty is None else round(duty, 1),
                           "duty_spread_pts": None if spread is None else round(spread, 3)}
    ok = not why
    info = ", ".join(f"{k.upper()} delay {v:.1f} ps" for k, v in worst_d.items())
    return ok, (info if ok else "; ".join(why)), figs


def one_kit(args):
    """The same criterion on a kit buffer driven rail to rail with the same bits and edges: the reference for
    what an output stage of that size can do at 20 fF and 5 Gb/s."""
    kit_cell, cor_t, _netlist, _amp, _outs = args
    try:
        w = cml2c.kit_waves(kit_cell, corner(cor_t), LOAD_FF, tech.BUILD / "pvt45_kit" / kit_cell / _tag(cor_t), BITS,
                            BIT, TSTOP, edge=EDGE)
    except Exception as e:  # report, keep going
        return kit_cell, cor_t, False, f"simulation failed: {e}", {}
    return (kit_cell, cor_t) + judge(w, cor_t[1], ["z"])


KIT = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4")


def one_any(args):
    return one_kit(args) if args[0] in KIT else one(args)


def corner_name(cor_t):
    m, v, t = cor_t
    return f"{m} {v:.2f} V {t} C"


def run(cells, amp_mv=AMP_MV, netlist=None, jobs=4, outs=None, quiet=False, corners=None):
    """Every corner of every cell: {(cell, corner): (ok, message, figures)}, printing one line per corner."""
    corners = corners or cml2c.PVT45
    todo = [(c, t, netlist, amp_mv, outs or [x.lower() for x in (cml2c.outputs(c) if c in cml2c.CELLS else ["Z"])])
            for c in cells for t in corners]
    got = {}
    with ProcessPoolExecutor(jobs) as ex:
        for cell, cor_t, ok, msg, figs in ex.map(one_any, todo):
            if not quiet:
                m, v, t = cor_t
                print(f"{cell:18s} {m} {v:.2f} V {t:4d} C  {'pass' if ok else 'FAIL'}  {msg}", flush=True)
            got[cell, cor_t] = (ok, msg, figs)
    return got


def criterion():
    """The criterion as the JSON report states it."""
    return {"settle_bits": len(SETTLE), "prbs7_bits": len(PRBS), "tail_1010_bits": len(TAIL),
            "edge_ps": round(EDGE * 1e12), "run_pct": list(RUN_PCT), "duty_tol_pct": DUTY_TOL,
            "duty_read": (f"periodic steady state: the mean over the whole periods of the tail's second half (its last "
                          f"{len(TAIL) // 2} bits, from half a bit before to half a bit after, at the median delay), "
                          f"each period's duty within {cml2c.SETTLE_DUTY_PCT} points of the others', at least "
                          f"{cml2c.MIN_PERIODS} periods; else the corner fails"),
            "decode": "every bit after the settling bits, at its centre plus the median delay, against VDD/2",
            "res_of_mos": RES_OF}


def commit():
    """The checkout's commit, read when a run starts, with -dirty when a file that the run reads has changes: any
    tracked or new file but the reports that the benches write (docs/, bench/cml2c_frontend/)."""
    import subprocess
    here = Path(__file__).resolve().parent
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True, cwd=here).stdout.strip()
    if not head:
        raise SystemExit(f"FAIL {here}: not a git checkout (a report names the commit it ran on)")
    st = subprocess.run(["git", "status", "--porcelain", "--", ":/", ":!/docs", ":!/bench/cml2c_frontend"],
                        capture_output=True, text=True, cwd=here)
    if st.returncode != 0:      # no answer is not a clean tree
        raise SystemExit(f"FAIL {here}: git status failed (exit {st.returncode}): {st.stderr.strip()[:200]}")
    return head + ("-dirty" if st.stdout.strip() else "")


def results(cells, got, amp_mv=AMP_MV, netlist=None, head=None):
    """The run as the JSON report holds it: the bench's conditions, then per cell the count and per corner the
    verdict, its reasons and the figures of each output. head: the commit the run started on."""
    import time
    n = len(cml2c.PVT45)
    return {"written_by": "bench/pvt45_cml2c.py --report", "date": time.strftime("%Y-%m-%d"), "commit": head,
            "rate_gbps": round(1e-9 / BIT, 3), "input_mv": amp_mv, "load_ff": LOAD_FF,
            "source": netlist or unmet.PVT45_SOURCE,
            "criterion": criterion(), "bits": len(BITS), "corners": n,
            "cells": {c: {"kit": c in KIT, "passing": sum(got[c, t][0] for t in cml2c.PVT45),
                          "runs": [{"corner": corner_name(t), "ok": got[c, t][0],
                                    "why": "" if got[c, t][0] else got[c, t][1], "outputs": got[c, t][2]}
                                   for t in cml2c.PVT45]}
                      for c in cells}}


def render(data, source="pvt45.json"):
    """Markdown from the JSON report alone: the summary, then one row per corner (pass, or the first reason)."""
    cells = list(data["cells"])
    n = data["corners"]
    k = data["criterion"]
    out = ["# 45-corner sweep of the CML-to-CMOS converters", "",
           f"Written by `{data['written_by']}` on {data['date']} (commit {data['commit']}) from `{source}` beside it; "
           f"do not edit. Simulated: {data['source']}. {data['rate_gbps']:g} Gb/s, each input pin between VDD - "
           f"{data['input_mv']} mV and VDD ({k['edge_ps']} ps edges), {data['load_ff']} fF, {data['bits']} bits "
           f"({k['settle_bits']} settling bits of 1010, one whole PRBS-7 period, {k['tail_1010_bits']} bits of 1010). "
           f"A corner passes when every edge is followed, every bit is decoded right, every run of equal bits "
           f"reaches {k['run_pct'][1]} % of VDD (ones) and {k['run_pct'][0]} % (zeros), and the final 1010's duty "
           f"cycle is 50 +/- {k['duty_tol_pct']:g} % (criterion in the script's docstring; resistor corner: "
           + ", ".join(f"{m} -> {r}" for m, r in k["res_of_mos"].items()) + " by the NMOS letter). "
           + (f"Duty cycle read in {k['duty_read']}. " if "duty_read" in k else "")
           + "Kit buffers are driven rail to rail with the same bits, as the reference for their output stage.", "",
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
    ap.add_argument("--input-mv", type=int, default=AMP_MV, help="S: each input pin between VDD - S and VDD")
    ap.add_argument("--netlist", help="simulate this netlist (it holds .subckt CELL) instead of the extraction")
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
        src = Path(a.netlist) if a.netlist else tech.BUILD / c / "pex" / f"{c}.pex.spice"
        if not src.exists():
            print(f"FAIL {c}: {src}: no such netlist" + ("" if a.netlist else
                                                         f", run: python3 -m uxel.flow check {c}"))
            return 2
        try:
            subckt_pins(src, c)
        except tech.FlowError as e:
            print(f"FAIL {e}")
            return 2
    head = commit()
    got = run(a.cells, a.input_mv, a.netlist, a.jobs)
    if a.report:
        for f in write_report(a.report, results(a.cells, got, a.input_mv, a.netlist, head)):
            print(f"wrote {f}")
    n = len(cml2c.PVT45)
    print(f"5 Gb/s, {a.input_mv} mV, {LOAD_FF} fF:")
    for c in a.cells:
        print(f"  {c}: {sum(got[c, t][0] for t in cml2c.PVT45)} of {n} corners pass")
    return 1 if not all(v[0] for v in got.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
