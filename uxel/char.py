"""Step: Liberty characterisation of every cell from its extracted netlist with ngspice, at tt, ss and ff.

  python3 -m uxel.char [CELL ...] [--jobs N]   characterise, write lib/uxel_{typ,slow,fast}_*.lib and
                                               lib/between.json (the tables between their index points)
  python3 -m uxel.char --check                 regenerate into build/char/check/ and compare with lib/
  python3 -m uxel.char --verify [CELL ...]     re-simulate one arc per CML cell (default: every one) between
                                               index points, fingers one by one, against lib/ and
                                               lib/between.json; a cell without arcs named here fails

How a cell is characterised (all of it stated in each .lib header, see NOTES):
  * the extracted netlist build/<cell>/pex/<cell>.pex.spice (Magic, C); it is rebuilt (schematic, layout,
    extraction, without touching status.json) when missing or older than the cell's sources;
  * the bias pin from the ideal reference mirror of uxel/sim.py (50 uA into a diode sg13_lv_nmos 1.8/0.5 um),
    one mirror per copy of the cell;
  * inputs are ideal linear ramps: CMOS 0 <-> VDD, CML pairs XP/XN in antiphase between VDD - S and VDD
    (S = [bench] input_diff_mv, else [swing] min_diff_mv, else 300 mV, the sim bench's rule); a ramp of
    full length T has a 20-80 % slew of 0.6 T;
  * every output pin loaded by one capacitor of the table's load value (each pin of a CML pair alike);
  * one ngspice run per (input, sensitising state of the other inputs, slew index, corner) holding one copy
    of the cell per load (runs spread over all cores); the sensitising states come from the cell's Verilog
    model (Icarus truth table); each table is the worst (largest) value over the sensitising states; each
    edge's window is the slowest ramp plus 1 ns (CML outputs) or 2 ns (CMOS outputs), doubled until every
    output has settled (within 1 % of its swing over the window's last fifth);
  * the extraction is copied with its devices and capacitors sorted (Magic's order varies between runs),
    so the same layout gives the same .lib byte for byte (numbers at 5 significant digits), and with its
    identical parallel fingers as one device with m (uxel.pex.merge_parallel: the same circuit, each model
    evaluated once; every entry within 0.01 % of the finger-by-finger tables, at about half the CPU for the
    converters). The re-simulation (--verify) simulates the fingers one by one;
  * CML arcs: delay from the input pair's differential zero crossing to the output pair's differential zero
    crossing, slew 20-80 % of the differential swing (settled levels); a CML output pin that switches without
    its partner (an enable) is timed at the midpoint of its own settled swing. CMOS pins: 50 % VDD, 20-80 % VDD.
    A wave that passes a threshold more than once is read at its widest (the delay to the last crossing of the
    middle level, the transition from the first crossing of the near slew threshold to the last of the far
    one), and each such point is listed in lib/between.json;
  * between index points: the same runs at the centre of every square of index points (geometric means),
    every delay and transition table read there bilinearly (as a timing tool reads it) against the
    simulation; lib/between.json lists each figure off by more than targets.toml liberty_between allows, and
    the cell's comment in the .lib says so;
  * internal energy: supply energy of the edge above the settled supply current, less C*VDD^2 for a rising
    CMOS output, shared equally between the output pins that switch; leakage: supply power per input state
    (the reference mirror's 50 uA is outside the cell and not counted);
  * pin capacitance: charge drawn from the input source over the edge / voltage step (slew index 2, the
    smallest load); the bias pin: charge for a 20 mV step on top of the mirror voltage.
"""
import argparse
import itertools
import json
import math
import os
import re
import resource
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import jinja2
import numpy as np

from uxel import spec as specmod
from uxel import tech
from uxel.proc import run as run_tool
from uxel.pex import canonical as canonical_pex
from uxel.pex import merge_parallel
from uxel.schematic import subckt_pins
from uxel.sim import ngspice_failed, run_verilog
from uxel.tech import FlowError

# ---- corners (kit names) and library files -------------------------------------------------------------
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "vdd": 1.20, "temp": 25},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "vdd": 1.08, "temp": 125},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "vdd": 1.32, "temp": -40},
}
LIBS = {"tt": "uxel_typ_1p20V_25C", "ss": "uxel_slow_1p08V_125C", "ff": "uxel_fast_1p32V_m40C"}
LIB_DIR = tech.ROOT / "lib"
BETWEEN = "between.json"      # the tables read between their index points against a simulation there
WORK = tech.BUILD / "char"
TEMPLATES = Path(__file__).resolve().parent / "templates"

# ---- table indices (ns for slews, pF for loads) --------------------------------------------------------
SLEW = {"cml": [0.010, 0.030, 0.070, 0.150, 0.300],     # a Uxel CML output gives about 20-300 ps
        "cmos": [0.010, 0.030, 0.080, 0.200, 0.500]}
LOAD = {"cml": [0.001, 0.003, 0.008, 0.020, 0.050],      # per pin: a Uxel CML input is about 5-20 fF
        "cmos": [0.001, 0.004, 0.012, 0.035, 0.100]}
CAP_SLEW_I, CAP_LOAD_I = 1, 0       # the copy whose input charge gives the pin capacitance

IREF_UA = 50.0
T0 = 0.1e-9          # first edge starts here
SETTLE = {"cml": 1.0e-9, "cmos": 2.0e-9}   # after the slowest ramp, for the outputs to settle (checked)
TSTEP = "2p"         # ngspice maximum step (2 ps keeps crossings within 0.05 ps of a 1 ps run)
BIAS_STEP = 0.02     # V, for the bias pin capacitance


def _jinja():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), trim_blocks=True,
                              lstrip_blocks=True, keep_trailing_newline=True, undefined=jinja2.StrictUndefined)


def fmt(x):
    """Numbers in the .lib: 5 significant digits, no exponent surprises, -0 written as 0."""
    s = f"{float(x):.5g}"
    return "0" if s in ("-0", "0") else s


# ---- what a cell is, from its spec, extraction and Verilog model -------------------------------------

def in_swing(spec):
    b = spec.get("bench", {})
    return b.get("input_diff_mv", spec.get("swing", {}).get("min_diff_mv", 300)) / 1000.0


def truth_table(cell, spec, model, run_dir):
    """All input combinations through the Verilog model in Icarus: {state tuple: {out pin: 0/1/None}}.
    CML inputs are driven complementary; every output pin (both pins of a CML pair) is read."""
    p = spec["pins"]
    logical = p["cml_in"] + p["cmos_in"]
    ins, outs = specmod.ports(spec)
    states = list(itertools.product((0, 1), repeat=len(logical)))
    body = []
    for st in states:
        for name, v in zip(logical, st):
            if name in p["cml_in"]:
                body.append(f"    {name}P = 1'b{v}; {name}N = 1'b{1 - v};")
            else:
                body.append(f"    {name} = 1'b{v};")
        fmt_ = " ".join("%b" for _ in outs)
        body.append(f'    #1 $display("T {fmt_}", {", ".join(outs)});')
    decl = "\n".join(f"  reg {x};" for x in ins) + "\n" + "\n".join(f"  wire {x};" for x in outs)
    conn = ", ".join(f".{x}({x})" for x in ins + outs)
    tb = (f"`timescale 1ns/1ps\nmodule tb;\n{decl}\n  {cell} dut({conn});\n"
          f"  initial begin\n{chr(10).join(body)}\n    $finish;\n  end\nendmodule\n")
    rows = [ln.split()[1:] for ln in run_verilog(tb, [model], run_dir, cell=cell) if ln.startswith("T ")]
    if len(rows) != len(states):
        raise FlowError(cell, Path(run_dir) / "vvp.log", f"truth table has {len(rows)} rows, expected {len(states)}")
    return {st: {o: (int(v) if v in "01" else None) for o, v in zip(outs, r)} for st, r in zip(states, rows)}


def make_plan(cell, merge=True):
    """Everything the workers need about a cell, as plain data (picklable). merge: simulate identical
    parallel fingers as one device with m (uxel.pex.merge_parallel); False: finger by finger."""
    from uxel.datasheet import size
    spec = specmod.load(cell)
    d = tech.BUILD / cell
    pex = d / "pex" / f"{cell}.pex.spice"
    gds = d / f"{cell}.gds"
    p = spec["pins"]
    ins, outs = specmod.ports(spec)
    if not gds.exists():
        raise FlowError(cell, gds, "no layout (build the cell first)")
    w, h = size(gds)
    area = round(w * h, 4)
    plan = {"cell": cell, "kind": spec["kind"], "function": spec.get("function", ""), "area": area,
            "pex": str(pex.resolve()), "bias": p.get("bias"), "cml_in": p["cml_in"], "cmos_in": p["cmos_in"],
            "cml_out": p["cml_out"], "cmos_out": p["cmos_out"], "ins": ins, "outs": outs,
            "logical": p["cml_in"] + p["cmos_in"], "swing": in_swing(spec), "bias_out": p.get("bias_out", False)}
    if spec["kind"] in ("fill",):
        plan["ports"] = []
        return plan
    src = pex if pex.exists() else d / f"{cell}.spice"
    if not src.exists():
        raise FlowError(cell, pex, "no extracted netlist (run the flow's pex step)")
    plan["ports"] = subckt_pins(src, cell)
    if spec["kind"] == "cml":
        if not pex.exists():
            raise FlowError(cell, pex, "no extracted netlist (run the flow's pex step)")
        # a snapshot, so that every corner sees the same extraction even if the flow rewrites it meanwhile
        snap = WORK / cell / f"{cell}.{'pex' if merge else 'fingers'}.spice"
        snap.parent.mkdir(parents=True, exist_ok=True)
        text = pex.read_text()
        if ".ends" not in text:
            raise FlowError(cell, pex, "extracted netlist incomplete (being rewritten?)")
        text = canonical_pex(text)
        snap.write_text(merge_parallel(text) if merge else text)
        plan["pex"] = str(snap.resolve())
        plan["ports"] = subckt_pins(snap, cell)
        model = tech.CELLS / cell / f"{cell}.v"
        # merged (the characterisation) and finger by finger (verify) in folders of their own: the two may run
        # side by side on one cell
        tt = truth_table(cell, spec, model, WORK / cell / ("verilog" if merge else "verilog_fingers"))
        plan["truth"] = [[list(k), v] for k, v in tt.items()]
    return plan


def _truth(plan):
    return {tuple(k): v for k, v in plan["truth"]}


def sensitising(plan):
    """{input: [side states]}: states of the other inputs in which toggling the input moves some output."""
    tt = _truth(plan)
    n = len(plan["logical"])
    res = {}
    for i, name in enumerate(plan["logical"]):
        sts = []
        for side in itertools.product((0, 1), repeat=n - 1):
            s0 = side[:i] + (0,) + side[i:]
            s1 = side[:i] + (1,) + side[i:]
            if any(tt[s0][o] is not None and tt[s1][o] is not None and tt[s0][o] != tt[s1][o]
                   for o in plan["outs"]):
                sts.append(side)
        if sts:
            res[name] = sts
    return res


def in_kind(plan, name):
    return "cml" if name in plan["cml_in"] else "cmos"


def out_kind(plan, pin):
    return "cml" if pin in _cml_out_pins(plan) else "cmos"


def _cml_out_pins(plan):
    return {x + s: x for x in plan["cml_out"] for s in "PN"}


# ---- decks ----------------------------------------------------------------------------------------------

def _pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


class NotSettled(FlowError):
    pass


def window(plan, inp, scale=1):
    """Length of each edge's window: the slowest ramp plus the settling time (x scale when a run did not
    settle: the run is repeated with 2x, then 4x)."""
    return max(SLEW[in_kind(plan, inp)]) * 1e-9 / 0.6 + scale * SETTLE[_out_axis(plan)]


def _settling(fn):
    """fn(W) with the shortest window in which every output settles."""
    err = None
    for scale in (1, 2, 4):
        try:
            return fn(scale)
        except NotSettled as e:
            err = e
    raise err


def _copy(plan, corner, k, inp, state, slew_ns, load_pf, W, note, bias_step=False):
    """One copy of the cell: sources, nodes, loads. inp is None for a static copy (state = full state)."""
    c = CORNERS[corner]
    vdd, S = c["vdd"], plan["swing"]
    nodes = {"VDD": f"vdd{k}", "VSS": "0"}
    sources = []
    full = dict(zip([x for x in plan["logical"] if x != inp], state)) if inp else \
        dict(zip(plan["logical"], state))
    T = slew_ns * 1e-9 / 0.6 if inp else 0.0

    def level(v, kind, pol):   # pol: +1 for XP / CMOS, -1 for XN
        b = v if pol > 0 else 1 - v
        return (vdd if b else 0.0) if kind == "cmos" else (vdd if b else vdd - S)

    for name in plan["logical"]:
        kind = in_kind(plan, name)
        pins = [(name + "P", 1), (name + "N", -1)] if kind == "cml" else [(name, 1)]
        for pin, pol in pins:
            node = f"{pin.lower()}{k}"
            nodes[pin] = node
            if name == inp:
                lo, hi = level(0, kind, pol), level(1, kind, pol)
                wave = _pwl([(0, lo), (T0, lo), (T0 + T, hi), (T0 + W, hi), (T0 + W + T, lo)])
            else:
                wave = f"DC {level(full[name], kind, pol):.6g}"
            sources.append({"name": f"{pin.lower()}{k}", "node": node, "wave": wave})
    mirror = None
    if plan["bias"]:
        nodes[plan["bias"]] = f"vbn{k}"
        wave = _pwl([(0, 0), (T0, 0), (T0 + 50e-12, BIAS_STEP)]) if bias_step else "DC 0"
        mirror = {"name": f"bs{k}", "node": f"vbn{k}", "wave": wave}
    loads = []
    for o in plan["outs"]:
        nodes[o] = f"{o.lower()}{k}"
        if load_pf:
            loads.append({"name": f"{o.lower()}{k}", "node": nodes[o], "c": f"{load_pf:.6g}p"})
    missing = [q for q in plan["ports"] if q not in nodes]
    if missing:
        raise FlowError(plan["cell"], plan["pex"], f"no characterisation node for pins {missing}")
    return {"k": k, "note": note, "sources": sources, "mirror": mirror, "loads": loads,
            "nodes": [nodes[q] for q in plan["ports"]]}


def arc_deck(plan, corner, inp, states, points, W, raw="arc.raw"):
    """points: [(slew_ns, load_pf)]; one copy per (state, point); W: window per edge. Returns (text, meta)."""
    copies, meta = [], []
    for si, st in enumerate(states):
        for pi, (sl, ld) in enumerate(points):
            k = len(copies)
            copies.append(_copy(plan, corner, k, inp, st, sl, ld, W,
                                f"{inp} toggles, others {st}, slew {sl} ns, load {ld} pF"))
            meta.append((si, pi))
    vec = []
    for cp in copies:
        k = cp["k"]
        vec.append(f"i(vdd{k})")
        vec += [f"v({o.lower()}{k})" for o in plan["outs"]]
        vec += [f"i(v{s['name']})" for s in cp["sources"] if s["wave"].startswith("PWL")]
    tstop = T0 + 2 * W
    text = _jinja().get_template("arc.cir.j2").render(
        cell=plan["cell"], title=f"arcs from {inp}", corner=corner, c=CORNERS[corner],
        models=tech.kit_tech() / "ngspice" / "models", pex=plan["pex"], iref=f"{IREF_UA:g}u", copies=copies,
        analyses=[{"cmd": f"tran {TSTEP} {tstop:.6g}", "raw": raw, "vectors": vec}])
    return text, meta


def static_deck(plan, corner):
    n = len(plan["logical"])
    states = list(itertools.product((0, 1), repeat=n))
    copies = [_copy(plan, corner, k, None, st, 0, 0, 0, f"static state {st}") for k, st in enumerate(states)]
    analyses = [{"cmd": "op", "raw": "op.raw", "vectors": [f"i(vdd{k})" for k in range(len(copies))]}]
    if plan["bias"]:
        k = len(copies)
        copies.append(_copy(plan, corner, k, None, states[0], 0, 0, 0, "bias pin step", bias_step=True))
        analyses.append({"cmd": f"tran {TSTEP} {T0 + 2e-9:.6g}", "raw": "bias.raw", "vectors": [f"i(vbs{k})"]})
    text = _jinja().get_template("arc.cir.j2").render(
        cell=plan["cell"], title="static supply and bias pin", corner=corner, c=CORNERS[corner],
        models=tech.kit_tech() / "ngspice" / "models", pex=plan["pex"], iref=f"{IREF_UA:g}u", copies=copies,
        analyses=analyses)
    return text, states


# ---- ngspice runs and measurements ----------------------------------------------------------------------

def spiceinit(run_dir):
    from uxel import sim
    sim.spiceinit(run_dir)


def ngspice(cell, text, run_dir, raws):
    """Run the deck text in a fresh run_dir; returns the raw files raws, read. ngspice exits 0 after an aborted
    analysis (and writes what it had) or a failed command: a log that says so raises FlowError naming it, and
    each raw file must hold the analysis that wrote it, a transient to its stop time (read_raw)."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    spiceinit(run_dir)
    (run_dir / "deck.cir").write_text(text)
    env = tech.kit_env()
    env["OMP_NUM_THREADS"] = "1"
    run_tool(cell, [tech.tool("ngspice"), "-b", "deck.cir"], run_dir, run_dir / "ngspice.log", timeout=1800,
             env=env, what="ngspice")
    ngspice_failed(cell, run_dir / "ngspice.log")
    written = analyses(text)
    out = []
    for r in raws:
        if r not in written:
            raise FlowError(cell, run_dir / "deck.cir", f"the deck writes no {r}")
        if not (run_dir / r).exists():
            raise FlowError(cell, run_dir / "ngspice.log", f"ngspice wrote no {r}")
        out.append(read_raw(run_dir / r, *written[r], cell=cell))
    return out


ANALYSIS = {"op": "Operating Point", "tran": "Transient Analysis"}


def analyses(text):
    """{raw file: (analysis, stop time in s or None)} of a deck's control block: each `write` after the `op` or
    `tran step stop` that made its plot."""
    got, last = {}, None
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0] in ANALYSIS:
            last = (w[0], float(w[2]) if w[0] == "tran" else None)
        elif w[:1] == ["write"] and len(w) > 1 and last:
            got[w[1]] = last
    return got


def read_raw(path, analysis=None, until=None, cell="-"):
    """ngspice binary raw file (real data) -> {vector name: array}. analysis ('op' or 'tran'): the analysis the
    file must hold, whose plot it must name; until: the time (s) a transient was to reach. A file that is
    garbled, cut, holds a value that is not a number, another analysis's plot, or a transient that ends
    before until raises FlowError naming it."""
    path = Path(path)
    data = path.read_bytes()
    i = data.find(b"Binary:\n")
    head = data[:max(i, 0)].decode(errors="replace").splitlines()
    field = {h.split(":", 1)[0]: h.split(":", 1)[1].strip() for h in head if ":" in h}
    try:
        nv, npt = int(field["No. Variables"]), int(field["No. Points"])
        vi = head.index("Variables:")
        names = [head[vi + 1 + j].split()[1].lower() for j in range(nv)]
    except (KeyError, ValueError, IndexError):
        raise FlowError(cell, path, "raw file unreadable: no header with its variables and points") from None
    if field.get("Flags") != "real" or len(data) != i + 8 + 8 * nv * npt or npt < 1:
        raise FlowError(cell, path, f"raw file holds {len(data) - i - 8} bytes of data ({field.get('Flags')}), "
                        f"not {npt} points of {nv} real variables")
    arr = np.frombuffer(data[i + 8:], dtype="<f8", count=nv * npt).reshape(npt, nv)
    if not np.isfinite(arr).all():
        raise FlowError(cell, path, "raw file holds a value that is not a number")
    w = {n: arr[:, j].copy() for j, n in enumerate(names)}
    if analysis is not None and field.get("Plotname") != ANALYSIS[analysis]:
        raise FlowError(cell, path, f"raw file holds the plot '{field.get('Plotname')}', not the {analysis}'s")
    if analysis == "op" and npt != 1:
        raise FlowError(cell, path, f"an operating point of {npt} points")
    if analysis == "tran" and (names[0] != "time" or npt < 2):
        raise FlowError(cell, path, f"a transient of {npt} points over {names[0]}")
    if until is not None and w["time"][-1] < until * (1 - 1e-9):
        raise FlowError(cell, path, f"raw file ends at {w['time'][-1] * 1e9:.4g} ns, the run was to reach "
                        f"{until * 1e9:.4g} ns")
    return w


def _crossings(t, y, level, t_from, t_to):
    """Every time in [t_from, t_to] where y passes level (either direction), linear interpolation; a sample on
    the level counts as above it, so a wave that only touches the level from below passes it twice."""
    m = (t >= t_from) & (t <= t_to)
    tt_, yy = t[m], y[m] - level
    s = np.where(yy >= 0, 1, -1)
    idx = np.nonzero(s[1:] != s[:-1])[0]
    return [float(tt_[a] - yy[a] * (tt_[a + 1] - tt_[a]) / (yy[a + 1] - yy[a])) for a in idx]


def _at(t, y, tx):
    return float(np.interp(tx, t, y))


_trapz = getattr(np, "trapezoid", None) or getattr(np, "trapz")


def _integ(t, y, t1, t2):
    m = (t >= t1) & (t <= t2)
    return float(_trapz(y[m], t[m]))


def measure_edge(plan, corner, w, k, inp, st, t_edge, T, rising_in, load_pf, W):
    """Measurements of copy k for the input edge starting at t_edge (window W): {out pin: dict}."""
    cell = plan["cell"]
    vdd = CORNERS[corner]["vdd"]
    t = w["time"]
    tt = _truth(plan)
    i = plan["logical"].index(inp)
    s0 = tuple(st[:i]) + (0,) + tuple(st[i:])
    s1 = tuple(st[:i]) + (1,) + tuple(st[i:])
    before, after = (s0, s1) if rising_in else (s1, s0)
    toggles = [o for o in plan["outs"] if tt[before][o] is not None and tt[after][o] is not None
               and tt[before][o] != tt[after][o]]
    t_in = t_edge + T / 2
    t_end = t_edge + W - 1e-12
    cmlp = _cml_out_pins(plan)
    res = {}
    for o in toggles:
        v = w[f"v({o.lower()}{k})"]
        if o in cmlp:
            x = cmlp[o]
            partner = x + ("N" if o.endswith("P") else "P")
            if partner in toggles:
                sig = v - w[f"v({partner.lower()}{k})"]
                mode = "differential"
            else:
                sig, mode = v, "single-ended"
            L0, L1 = _at(t, sig, t_edge - 1e-12), _at(t, sig, t_end)
            mid = 0.0 if mode == "differential" else (L0 + L1) / 2
            need = 0.05
        else:
            sig, mode = v, "cmos"
            L0, L1 = (0.0, vdd) if tt[after][o] else (vdd, 0.0)
            mid = vdd / 2
            need = 0.5 * vdd
            lv0, lv1 = _at(t, v, t_edge - 1e-12), _at(t, v, t_end)
            if abs(lv1 - lv0) < 0.9 * vdd:
                raise FlowError(cell, WORK / cell, f"{corner}: {o} swings only {abs(lv1 - lv0):.3f} V "
                                f"(copy {k}, {inp} edge): not rail to rail")
        swing = L1 - L0
        if abs(swing) < need or (swing > 0) != bool(tt[after][o]):
            raise FlowError(cell, WORK / cell, f"{corner}: {o} does not switch as the Verilog model says "
                            f"({inp} {'rise' if rising_in else 'fall'}, others {st}, copy {k})")
        drift = abs(_at(t, sig, t_end) - _at(t, sig, t_end - 0.2 * W))
        if drift > max(0.01 * abs(swing), 0.002):
            raise NotSettled(cell, WORK / cell, f"{corner}: {o} not settled in the {W * 1e9:.2f} ns window "
                            f"(copy {k}, load {load_pf} pF)")
        cs = [_crossings(t, sig, L, t_edge, t_end) for L in (mid, L0 + 0.2 * swing, L0 + 0.8 * swing)]
        if not all(cs):
            raise FlowError(cell, WORK / cell, f"{corner}: {o} has no threshold crossing (copy {k})")
        # A wave that passes a threshold more than once (it turns back on its way) is read at its widest: the
        # delay to the last crossing of the middle level, where the pin stays on its new side, and the
        # transition from the first crossing of the near slew threshold to the last of the far one. The
        # number of crossings is kept, so that such a point is listed, never read silently.
        res[o] = {"delay": cs[0][-1] - t_in, "trans": cs[2][-1] - cs[1][0], "dir": "rise" if swing > 0 else "fall",
                  "mode": mode, "crossings": max(len(c) for c in cs)}
    # energy of the edge above the settled supply current, less the load's C*VDD^2 on a rising CMOS output
    isup = -w[f"i(vdd{k})"]
    m_end = (t >= t_end - 0.05 * W) & (t <= t_end)
    base = float(np.mean(isup[m_end]))
    e = vdd * _integ(t, isup - base, t_edge, t_end)
    for o in toggles:
        if o not in cmlp and tt[after][o] == 1:
            e -= load_pf * 1e-12 * vdd * vdd
    for o in res:
        res[o]["energy"] = e / len(res)
    return res


def _input_charge(plan, corner, w, k, inp, t_edge, W):
    """{pin: C} from the charge drawn from each toggling input source over the edge."""
    t = w["time"]
    vdd, S = CORNERS[corner]["vdd"], plan["swing"]
    out = {}
    pins = [inp + "P", inp + "N"] if inp in plan["cml_in"] else [inp]
    for pin in pins:
        q = -_integ(t, w[f"i(v{pin.lower()}{k})"], t_edge, t_edge + W - 1e-12)
        dv = vdd if inp in plan["cmos_in"] else S
        out[pin] = abs(q) / dv
    return out


def centre(idx, a):
    """The point between index points a and a + 1 of an axis: their geometric mean (the axes are spaced about
    evenly in log)."""
    return math.sqrt(idx[a] * idx[a + 1])


def task_arc(plan, corner, inp, state, rows, between=False):
    """One ngspice run: input inp toggles (rise then fall) with the other inputs at state; one copy of the
    cell per (slew, load) for the slew indices in rows and every load. between: the one slew between index
    points rows[0] and rows[0] + 1 and the loads between each pair of load index points (the centres of the
    table's squares, where between_rows judges the tables)."""
    cell = plan["cell"]
    ik = in_kind(plan, inp)
    outk = _out_axis(plan)
    if between:
        sl, ld = SLEW[ik], LOAD[outk]
        points = [(centre(sl, rows[0]), centre(ld, b)) for b in range(len(ld) - 1)]
    else:
        points = [(SLEW[ik][a], ld) for a in rows for ld in LOAD[outk]]
    n2 = len(points) // len(rows)
    tag = f"{inp}_" + "".join(map(str, state)) if state else inp
    run_dir = WORK / cell / corner / f"{'between' if between else 'arc'}_{tag}_s{''.join(map(str, rows))}"
    r = _settling(lambda scale: _arc_run(plan, corner, inp, state, rows, points, n2, run_dir,
                                         window(plan, inp, scale), caps=not between))
    if between:
        r["between"] = True
    return r


def _arc_run(plan, corner, inp, state, rows, points, n2, run_dir, W, caps=True):
    cell = plan["cell"]
    text, meta = arc_deck(plan, corner, inp, [state], points, W)
    (w,) = ngspice(cell, text, run_dir, ["arc.raw"])
    tables, cap = {}, {}
    for k, (si, pi) in enumerate(meta):
        sl, ld = points[pi]
        T = sl * 1e-9 / 0.6
        a, b = divmod(pi, n2)
        for rising, t_edge in ((True, T0), (False, T0 + W)):
            r = measure_edge(plan, corner, w, k, inp, list(state), t_edge, T, rising, ld, W)
            for o, m in r.items():
                key = f"{o}|{'rise' if rising else 'fall'}"
                tb = tables.setdefault(key, {"out": o, "in_dir": "rise" if rising else "fall", "dir": m["dir"],
                                             "mode": m["mode"], "rows": list(rows),
                                             "delay": np.zeros((len(rows), n2)), "trans": np.zeros((len(rows), n2)),
                                             "energy": np.zeros((len(rows), n2)),
                                             "crossings": np.zeros((len(rows), n2), dtype=int)})
                tb["delay"][a, b], tb["trans"][a, b], tb["energy"][a, b] = m["delay"], m["trans"], m["energy"]
                tb["crossings"][a, b] = m["crossings"]
            if caps and rows[a] == CAP_SLEW_I and b == CAP_LOAD_I:
                for pin, cval in _input_charge(plan, corner, w, k, inp, t_edge, W).items():
                    # an XP pin rises with the logical input, an XN pin falls
                    pin_rises = rising if not (pin.endswith("N") and inp in plan["cml_in"]) else not rising
                    cap.setdefault(pin, {})["rise" if pin_rises else "fall"] = cval
    for tb in tables.values():
        for q in ("delay", "trans", "energy", "crossings"):
            tb[q] = tb[q].tolist()
    return {"input": inp, "state": list(state), "rows": list(rows), "points": [list(x) for x in points],
            "tables": list(tables.values()), "caps": cap}


def _out_axis(plan):
    axes = _load_axes(plan)
    if len(axes) != 1:
        raise FlowError(plan["cell"], plan["pex"], "a cell with both CML and CMOS outputs is not characterised yet")
    return axes.pop()


def merge_rows(arcs):
    """Task results split by slew rows -> one result per (input, state) with full tables."""
    out = {}
    for r in arcs:
        key = (r["input"], tuple(r["state"]))
        m = out.setdefault(key, {"input": r["input"], "state": r["state"], "tables": {}, "caps": {}})
        for pin, d in r["caps"].items():
            m["caps"].setdefault(pin, {}).update(d)
        for tb in r["tables"]:
            t = m["tables"].setdefault((tb["out"], tb["in_dir"]), {k: tb[k] for k in ("out", "in_dir", "dir", "mode")})
            if t["dir"] != tb["dir"]:
                raise FlowError("-", WORK, f"{tb['out']} switches both ways for one input edge")
            for q in ("delay", "trans", "energy", "crossings"):
                t.setdefault(q, {})
                for a, row in zip(tb["rows"], tb[q]):
                    t[q][a] = row
    res = []
    for key in sorted(out, key=lambda k: (k[0], k[1])):
        m = out[key]
        tbs = []
        for tk in sorted(m["tables"]):
            t = m["tables"][tk]
            for q in ("delay", "trans", "energy", "crossings"):
                t[q] = [t[q][a] for a in sorted(t[q])]
            tbs.append(t)
        res.append({"input": m["input"], "state": m["state"], "tables": tbs, "caps": m["caps"]})
    return res


def _load_axes(plan):
    return {out_kind(plan, o) for o in plan["outs"]}


def task_static(plan, corner):
    cell = plan["cell"]
    text, states = static_deck(plan, corner)
    raws = ["op.raw"] + (["bias.raw"] if plan["bias"] else [])
    ws = ngspice(cell, text, WORK / cell / corner / "static", raws)
    vdd = CORNERS[corner]["vdd"]
    leak = [[list(st), -float(ws[0][f"i(vdd{k})"][0]) * vdd] for k, st in enumerate(states)]
    res = {"leak": leak, "bias_cap": None}
    if plan["bias"]:
        w = ws[1]
        k = len(states)
        q = -_integ(w["time"], w[f"i(vbs{k})"], T0, T0 + 2e-9)
        res["bias_cap"] = abs(q) / BIAS_STEP
    return res


def _cpu():
    """CPU seconds of this worker process and the ngspice runs it waited for (one task per worker at a time)."""
    s, r = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + r.ru_utime + r.ru_stime


def _run_task(plan, corner, what, arg):
    t0, c0 = time.time(), _cpu()
    try:
        r = task_static(plan, corner) if what == "static" else \
            task_arc(plan, corner, arg[0], tuple(arg[1]), arg[2], between=what == "between")
        return {"ok": True, "result": r, "seconds": time.time() - t0, "cpu": _cpu() - c0}
    except FlowError as e:
        return {"ok": False, "error": str(e), "seconds": time.time() - t0, "cpu": _cpu() - c0}
    except Exception as e:  # a bug of ours: say where, keep the others going
        import traceback
        tb = traceback.extract_tb(e.__traceback__)[-1]
        return {"ok": False, "error": f"{plan['cell']}: {tb.filename}:{tb.lineno}: {type(e).__name__}: {e}",
                "seconds": time.time() - t0, "cpu": _cpu() - c0}


# ---- building the extraction when it is missing ----------------------------------------------------------

def _stale(cell):
    d = tech.BUILD / cell
    need = [d / f"{cell}.gds"]
    kind = specmod.load(cell)["kind"]
    if kind != "fill":
        need.append(d / "pex" / f"{cell}.pex.spice")
    if any(not p.exists() for p in need):
        return True
    src = max(p.stat().st_mtime for p in (tech.CELLS / cell).iterdir() if p.is_file())
    return any(p.stat().st_mtime < src for p in need)


def ensure_extracted(cell):
    """Layout and extraction for a cell whose build is missing or older than its sources (status.json is
    not touched: this is not a sign-off)."""
    from uxel import flow, pex
    c, ok = flow.build_cell(cell)
    if not ok:
        bad = [s.get("error") for s in c.status.values() if not s.get("ok")]
        raise FlowError(cell, tech.CELLS / cell, f"does not build: {bad[0]}")
    if c.spec["kind"] != "fill":
        pex.extract(cell, c.gds, c.dir / "pex")
    return cell


# ---- the Liberty model -----------------------------------------------------------------------------------

def _qm(n, ones, dcs):
    """Quine-McCluskey: minimal-ish sum of products as [(value, mask)] (mask bit 1 = variable present)."""
    full = (1 << n) - 1
    terms = {(m, full) for m in ones | dcs}
    primes = set()
    while terms:
        nxt, used = set(), set()
        tl = sorted(terms)
        for a in range(len(tl)):
            for b in range(a + 1, len(tl)):
                (v1, m1), (v2, m2) = tl[a], tl[b]
                if m1 != m2:
                    continue
                d = (v1 ^ v2) & m1
                if d and not d & (d - 1):
                    nxt.add((v1 & ~d & m1, m1 & ~d))
                    used |= {tl[a], tl[b]}
        primes |= terms - used
        terms = nxt

    def covers(p, m):
        return (m & p[1]) == p[0]

    left, cover = set(ones), []
    for m in sorted(ones):       # essential primes first
        ps = [p for p in primes if covers(p, m)]
        if len(ps) == 1 and ps[0] not in cover:
            cover.append(ps[0])
    for p in cover:
        left -= {m for m in left if covers(p, m)}
    while left:
        p = max(sorted(primes), key=lambda p: (len([m for m in left if covers(p, m)]), -bin(p[1]).count("1")))
        cover.append(p)
        left -= {m for m in left if covers(p, m)}
    return sorted(cover, key=lambda p: (-p[1], p[0]))


def _literal(plan, name, positive):
    if name in plan["cml_in"]:
        return f"({name}P&!{name}N)" if positive else f"(!{name}P|{name}N)"
    return name if positive else f"!{name}"


def function(plan, out):
    """The output's Liberty function from the Verilog truth table; a logical CML input A is written
    (AP&!AN) (true) or (!AP|AN) (false), so the function is positive in AP, negative in AN."""
    tt = _truth(plan)
    names = plan["logical"]
    n = len(names)

    def idx(st):
        return sum(b << (n - 1 - j) for j, b in enumerate(st))
    ones = {idx(st) for st, o in tt.items() if o[out] == 1}
    dcs = {idx(st) for st, o in tt.items() if o[out] is None}
    if not ones:
        return "0"
    cover = _qm(n, ones, dcs)
    terms = []
    for v, m in cover:
        lits = [_literal(plan, names[j], bool(v >> (n - 1 - j) & 1)) for j in range(n) if m >> (n - 1 - j) & 1]
        terms.append("&".join(lits) if lits else "1")
    if "1" in terms:
        return "1"
    return " | ".join(f"({t})" if len(terms) > 1 and "&" in t else t for t in terms)


def _pins_of(plan, name):
    """Input pins of a logical input and their polarity."""
    return [(name + "P", 1), (name + "N", -1)] if name in plan["cml_in"] else [(name, 1)]


def _row(vals, scale):
    return ", ".join(fmt(v * scale) for v in vals)


def _table(kind, template, idx1, idx2, arr, scale):
    return {"kind": kind, "template": template, "index_1": ", ".join(fmt(x) for x in idx1),
            "index_2": ", ".join(fmt(x) for x in idx2), "rows": [_row(r, scale) for r in arr]}


def _worst(tbs, q):
    return np.max(np.array([tb[q] for tb in tbs]), axis=0)


def cell_model(plan, corner, results):
    """plan + the task results of one corner -> the template's cell dict."""
    vdd = CORNERS[corner]["vdd"]
    cell = {"name": plan["cell"], "kind": plan["kind"], "area": fmt(plan["area"]), "fill": plan["kind"] == "fill",
            "leakage": [], "cell_leakage": None, "pins": [], "note": ""}
    pin_dir = {}
    for q in plan["ins"]:
        pin_dir[q] = "input"
    for q in plan["outs"]:
        pin_dir[q] = "output"
    if plan["bias"]:
        pin_dir[plan["bias"]] = "output" if plan["bias_out"] else "input"     # as the LEF (uxel/lef.py)
    order = [q for q in plan["ports"] if q not in ("VDD", "VSS")]
    for q in order:
        pin_dir.setdefault(q, "inout")
    if plan["kind"] == "fill":
        cell["note"] = "fill: area and supplies only"
        return cell
    if plan["kind"] == "analog":
        cell["note"] = "analog: pins and area, no timing arcs"
        for q in order:
            cell["pins"].append({"name": q, "direction": pin_dir[q], "capacitance": None, "function": None,
                                 "max_capacitance": None, "max_transition": None, "timings": [], "powers": []})
        return cell
    cell["note"] = (f"CML pairs at the differential zero crossing; CML input swing {plan['swing'] * 1000:.0f} mV "
                    f"differential amplitude")
    arcs = merge_rows([r for r in results if "tables" in r and not r.get("between")])
    static = next(r for r in results if "leak" in r)
    # leakage per input state
    names = plan["logical"]
    for st, pw in static["leak"]:
        when = "&".join((f"{n}P&!{n}N" if v else f"!{n}P&{n}N") if n in plan["cml_in"] else
                        (n if v else f"!{n}") for n, v in zip(names, st))
        cell["leakage"].append({"when": when, "value": fmt(pw * 1e9)})
    cell["cell_leakage"] = fmt(np.mean([pw for _, pw in static["leak"]]) * 1e9)
    # input pin capacitances: the largest over the runs
    caps = {}
    for r in arcs:
        for pin, d in r["caps"].items():
            for e, v in d.items():
                caps.setdefault(pin, {}).setdefault(e, []).append(v)
    pins = {}
    for q in order:
        pins[q] = {"name": q, "direction": pin_dir[q], "capacitance": None, "function": None,
                   "max_capacitance": None, "max_transition": None, "timings": [], "powers": []}
    for pin, d in caps.items():
        rc = max(d.get("rise", d.get("fall")))
        fc = max(d.get("fall", d.get("rise")))
        pins[pin].update(capacitance=fmt((rc + fc) / 2 * 1e12), rise_capacitance=fmt(rc * 1e12),
                         fall_capacitance=fmt(fc * 1e12))
        ik = "cmos" if pin in plan["cmos_in"] else "cml"
        pins[pin]["max_transition"] = fmt(SLEW[ik][-1])
    if plan["bias"] and static["bias_cap"] is not None:
        b = fmt(static["bias_cap"] * 1e12)
        pins[plan["bias"]].update(capacitance=b, rise_capacitance=b, fall_capacitance=b)
    # timing and power per (output pin, input pin)
    for o in plan["outs"]:
        ok_ = out_kind(plan, o)
        pins[o]["function"] = function(plan, o)
        pins[o]["max_capacitance"] = fmt(LOAD[ok_][-1])
        for name in names:
            tbs = [tb for r in arcs if r["input"] == name for tb in r["tables"] if tb["out"] == o]
            if not tbs:
                continue
            ik = in_kind(plan, name)
            tmpl, ptmpl = f"delay_{ik}_{ok_}", f"energy_{ik}_{ok_}"
            for pin, pol in _pins_of(plan, name):
                senses = {(tb["in_dir"] == tb["dir"]) == (pol > 0) for tb in tbs}
                sense = "non_unate" if len(senses) == 2 else ("positive_unate" if senses.pop() else
                                                               "negative_unate")
                tables, ptables = [], []
                for od in ("rise", "fall"):
                    sel = [tb for tb in tbs if tb["dir"] == od]
                    if not sel:
                        continue
                    tables.append(_table(f"cell_{od}", tmpl, SLEW[ik], LOAD[ok_], _worst(sel, "delay"), 1e9))
                    tables.append(_table(f"{od}_transition", tmpl, SLEW[ik], LOAD[ok_], _worst(sel, "trans"), 1e9))
                    ptables.append(_table(f"{od}_power", ptmpl, SLEW[ik], LOAD[ok_], _worst(sel, "energy"), 1e12))
                tables.sort(key=lambda t: ["cell_rise", "rise_transition", "cell_fall", "fall_transition"].index(t["kind"]))
                pins[o]["timings"].append({"related": pin, "sense": sense, "tables": tables})
                pins[o]["powers"].append({"related": pin, "tables": ptables})
    cell["pins"] = [pins[q] for q in order]
    return cell


# ---- the tables between their index points -------------------------------------------------------------

KINDS = (("cell_rise", "delay", "rise"), ("rise_transition", "trans", "rise"), ("cell_fall", "delay", "fall"),
         ("fall_transition", "trans", "fall"))
BETWEEN_ID = "liberty_between"      # the targets.toml row that states the limit


def between_limit(root=None):
    """(pct, ps): a table read between its index points must lie within pct % or ps of a simulation there,
    whichever is larger; from targets.toml's row liberty_between (max_pct, max_ps). FlowError naming the file
    when the row or a number is missing."""
    path = Path(root or tech.ROOT) / "targets.toml"
    rows = specmod.read_toml(path, "targets").get("target") or []
    t = next((r for r in rows if isinstance(r, dict) and r.get("id") == BETWEEN_ID), None)
    if t is None:
        raise FlowError("targets", path, f"no [[target]] '{BETWEEN_ID}': the limit between index points")
    out = []
    for k in ("max_pct", "max_ps"):
        v = t.get(k)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
            raise FlowError(BETWEEN_ID, path, f"'{k}' must be a positive number, got {v!r}")
        out.append(float(v))
    return tuple(out)


def worst_of(figures):
    """The worst (largest) of one table's figures over the input states at one point, as the tables take it."""
    if not figures:
        raise FlowError("-", WORK, "no figure to take the worst of")
    return max(figures)


def off_limit(table_ps, sim_ps, limit):
    """True when a table's figure is further from the simulation's than limit (pct, ps) allows: more than
    pct % of the simulated figure and more than ps."""
    err = abs(table_ps - sim_ps)
    return err > limit[0] / 100.0 * abs(sim_ps) and err > limit[1]


def between_rows(plan, corner, results, limit):
    """The cell's delay and transition tables at one corner (as written, 5 digits) read bilinearly at the
    centre of every square of index points, against the simulation there (the worst over the input states
    that sensitise the arc, as the tables are). results: the corner's task results, index runs and between
    runs. Returns {"cell", "corner", "compared", "worst", "off": [...], "multi": [...]}: off lists every
    figure further than limit from the simulation; multi every point, on the grid or between it, where an
    output wave passes a threshold more than once (its figure is read at its widest)."""
    arcs = merge_rows([r for r in results if "tables" in r and not r.get("between")])
    mids = merge_rows([r for r in results if r.get("between")])
    outk = _out_axis(plan)
    ld = LOAD[outk]
    rep = {"cell": plan["cell"], "corner": corner, "compared": 0, "worst": None, "off": [], "multi": []}
    worst = -1.0
    for o in plan["outs"]:
        for name in plan["logical"]:
            ik = in_kind(plan, name)
            sl = SLEW[ik]
            arc = f"{'/'.join(p for p, _ in _pins_of(plan, name))} -> {o}"
            tbs = [tb for r in arcs if r["input"] == name for tb in r["tables"] if tb["out"] == o]
            mbs = [tb for r in mids if r["input"] == name for tb in r["tables"] if tb["out"] == o]
            for od in ("rise", "fall"):
                sel = [tb for tb in tbs if tb["dir"] == od]
                msel = [tb for tb in mbs if tb["dir"] == od]
                if not sel and not msel:
                    continue
                if not sel or not msel:
                    raise FlowError(plan["cell"], WORK / plan["cell"] / corner,
                                    f"{arc} {od}s on the grid or between it, not both")
                for where, group, xs, ys in (("index", sel, sl, ld),
                                             ("between", msel, [centre(sl, a) for a in range(len(sl) - 1)],
                                              [centre(ld, b) for b in range(len(ld) - 1)])):
                    n = np.max(np.array([tb["crossings"] for tb in group]), axis=0)
                    dl, tr = _worst(group, "delay"), _worst(group, "trans")
                    for a, b in zip(*np.nonzero(n > 1)):
                        rep["multi"].append({"arc": arc, "edge": od, "where": where, "slew_ps": round(xs[a] * 1e3, 2),
                                             "load_ff": round(ys[b] * 1e3, 3), "crossings": int(n[a, b]),
                                             "delay_ps": round(float(dl[a, b]) * 1e12, 2),
                                             "trans_ps": round(float(tr[a, b]) * 1e12, 2)})
                for kind, q, d in KINDS:
                    if d != od:
                        continue
                    tab = np.array([[float(fmt(v * 1e9)) for v in row] for row in _worst(sel, q)])
                    sim = _worst(msel, q) * 1e12
                    for a in range(len(sl) - 1):
                        for b in range(len(ld) - 1):
                            x, y = centre(sl, a), centre(ld, b)
                            t_ps = round(interp2(np.array(sl), np.array(ld), tab, x, y) * 1e3, 2)
                            s_ps = round(float(sim[a, b]), 2)
                            err = (t_ps - s_ps) / abs(s_ps) * 100 if s_ps else math.inf
                            row = {"arc": arc, "kind": kind, "slew_ps": round(x * 1e3, 2), "load_ff": round(y * 1e3, 3),
                                   "sim_ps": s_ps, "table_ps": t_ps, "err_pct": round(err, 1)}
                            rep["compared"] += 1
                            if abs(err) > worst:
                                worst, rep["worst"] = abs(err), row
                            if off_limit(t_ps, s_ps, limit):
                                rep["off"].append(row)
    return rep


def between_words(rep):
    """One line on a (cell, corner) entry of the report that does not hold, for the .lib cell comment."""
    words = []
    if rep["off"]:
        w = max(rep["off"], key=lambda r: abs(r["err_pct"]))
        kinds = sorted({r["kind"] for r in rep["off"]}, key=[k for k, _, _ in KINDS].index)
        words.append(f"between index points {len(rep['off'])} of {rep['compared']} table figures are off the "
                     f"limit of targets.toml {BETWEEN_ID} ({', '.join(kinds)}), the worst {w['kind']} of "
                     f"{w['arc']} by {w['err_pct']:+.0f} % at {w['slew_ps']:g} ps, {w['load_ff']:g} fF")
    if rep["multi"]:
        words.append(f"at {len(rep['multi'])} points an output wave passes a threshold more than once (read at "
                     f"its widest)")
    return "; ".join(words) + f" (lib/{BETWEEN})"


def between_report(reports, limit):
    """The text of lib/between.json: the limit and one entry per (cell, corner), each figure on a line of its own."""
    one = lambda x: json.dumps(x, separators=(", ", ": "))    # noqa: E731
    ents = []
    for r in sorted(reports, key=lambda r: (r["cell"], list(CORNERS).index(r["corner"]))):
        rows = {k: "[" + ",".join(f"\n   {one(x)}" for x in r[k]) + ("\n  ]" if r[k] else "]")
                for k in ("off", "multi")}
        ents.append(f'  {{"cell": {one(r["cell"])}, "corner": {one(r["corner"])}, "compared": {r["compared"]},\n'
                    f'   "worst": {one(r["worst"])},\n  "off": {rows["off"]},\n  "multi": {rows["multi"]}}}')
    what = ("Liberty delay and transition tables read between index points (the centre of every square of index "
            "points, geometric means) against a simulation there")
    lim = one({"pct": limit[0], "ps": limit[1], "from": f"targets.toml {BETWEEN_ID}"})
    return f'{{"what": {one(what)},\n "limit": {lim},\n "cells": [\n' + ",\n".join(ents) + "\n]}\n"


NOTES = """\
Modelling of CML pins (OpenSTA ignores complementary_pin; thresholds are per library):
 a CML pair X is two single-ended pins XP and XN, each with its own arcs. Every arc from a CML input is
 given from both XP and XN with the same tables (XN with the opposite timing_sense), so a path is timed
 whichever pin of the pair it arrives on, and a function is positive in XP and negative in XN
 (logical X = XP&!XN). This library's thresholds (input/output 50 %, slew 20/80 %) are read for a CML pin
 as percentages of the differential signal V(XP)-V(XN) between its settled levels -S and +S: 50 % is the
 zero crossing of the symmetric pair, the slew is the 20-80 % time of the differential swing. A CML
 output pin that switches without its partner (an enable) is timed at the midpoint of its own swing.
 CMOS pins: percentages of VDD. OpenSTA sums the tables' numbers, so CML-to-CML, CMOS-to-CML and
 CML-to-CMOS paths add up at the zero crossing without threshold conversion.
Characterisation: extracted netlists (Magic 8.3.629, C; it overestimates sidewall C, so delays lean slow;
 identical parallel fingers simulated as one device with m);
 ideal linear input ramps (slew = 0.6 x ramp); CML inputs swing between VDD-S and VDD per pin;
 every output pin loaded by the load value; bias pin from an ideal 50 uA reference mirror (diode
 sg13_lv_nmos 1.8/0.5 um), whose current is not in the leakage; tables are the worst case over the
 input states that sensitise the arc. Internal energy: supply energy above the settled current,
 less C*VDD^2 on rising CMOS outputs, shared between the output pins that switch. Leakage power
 is the static supply power (for CML cells mostly the tail current). The energy is read over each
 edge's window (the slowest ramp of the table plus 1 ns, CML outputs, or 2 ns, CMOS outputs, longer
 where an output had not settled); where the supply current still settles after it (at ss, by up to
 1.1 fJ on entries of a few fJ), the figure is that window's. An output wave that passes a threshold more
 than once is read at its widest: the delay to its last crossing of the output threshold, the transition
 from its first crossing of the slew threshold it meets first to its last crossing of the other.
Between index points: lib/between.json reads every delay and transition table at the centre of each square
 of index points against a simulation there (limit: targets.toml liberty_between); a cell's comment says
 where its tables are off by more, or a wave passes a threshold more than once."""


def datasheet_text(cell=None):
    """Short text for datasheets: how the Liberty models CML pins, with the thresholds."""
    s = ("Liberty (lib/uxel_typ_1p20V_25C.lib, uxel_slow_1p08V_125C.lib, uxel_fast_1p32V_m40C.lib; "
         "mos_tt/res_typ 1.2 V 25 C, mos_ss/res_wcs 1.08 V 125 C, mos_ff/res_bcs 1.32 V -40 C): each CML pair "
         "XP/XN is two pins with their own arcs; arcs from a CML input are given from both XP and XN (XN with "
         "the opposite sense, same tables). Thresholds 50 % (delay) and 20/80 % (slew): for a CML pin they are "
         "percentages of the differential signal V(XP)-V(XN) between -S and +S, so 50 % is the differential "
         "zero crossing (a CML output pin that switches without its partner, as on an enable, is timed at the "
         "midpoint of its own swing); for a CMOS pin, of VDD. Tables are 5 x 5 (slew x load) from the extracted "
         "netlist, worst case over the input states that sensitise each arc; an output wave that passes a "
         "threshold more than once is read at its widest. Read between index points, a table is judged against "
         "a simulation at the centre of every square of index points (the section above).")
    if cell:
        try:
            sp = specmod.load(cell)
            if sp["kind"] == "cml" and sp["pins"]["cml_in"]:
                s += f" {cell} is characterised with a CML input swing S = {in_swing(sp) * 1000:.0f} mV."
            elif sp["kind"] != "cml":
                s += f" {cell} ({sp['kind']}) carries pins and area, no arcs."
        except FlowError:
            pass
    return s


def render_lib(corner, cells):
    c = dict(CORNERS[corner], name=corner)
    name = LIBS[corner]
    templates = []
    for ik in ("cml", "cmos"):
        for ok_ in ("cml", "cmos"):
            i1, i2 = ", ".join(fmt(x) for x in SLEW[ik]), ", ".join(fmt(x) for x in LOAD[ok_])
            templates.append({"group": "lu_table_template", "name": f"delay_{ik}_{ok_}",
                              "var1": "input_net_transition", "index_1": i1, "index_2": i2})
            templates.append({"group": "power_lut_template", "name": f"energy_{ik}_{ok_}",
                              "var1": "input_transition_time", "index_1": i1, "index_2": i2})
    return _jinja().get_template("lib.j2").render(
        name=name, c=c, notes=NOTES.splitlines(), templates=templates, cells=cells,
        max_transition=fmt(max(SLEW["cmos"][-1], SLEW["cml"][-1])))


# ---- the step --------------------------------------------------------------------------------------------

def jobs_default():
    return int(os.environ.get("UXEL_JOBS", tech.cores()))


def run(cells=None, jobs=None, out_dir=None):
    """Characterise cells (default: every cell) at tt, ss and ff, in parallel; write the three .lib files
    into out_dir (default lib/). Returns {"ok", "failed": {cell: error}, "seconds": {cell: {corner: s}},
    "libs": [paths]}. A cell that fails is left out of the libraries and named."""
    names = sorted(cells or tech.cell_names())
    jobs = jobs or jobs_default()
    out_dir = Path(out_dir or LIB_DIR)
    limit = between_limit()
    t_start = time.time()
    failed, plans = {}, {}
    with ProcessPoolExecutor(max(1, min(jobs, len(names)))) as ex:
        futs = {ex.submit(_prepare, n): n for n in names}
        for f in as_completed(futs):
            n = futs[f]
            r = f.result()
            if "error" in r:
                failed[n] = r["error"]
            else:
                plans[n] = r["plan"]
    tasks = []
    for n, plan in plans.items():
        if plan["kind"] != "cml":
            continue
        sens = sensitising(plan)
        if not sens:
            failed[n] = f"{n}: {plan['pex']}: a CML cell none of whose inputs moves an output (Verilog model): no arcs"
            continue
        for corner in CORNERS:
            for inp, states in sens.items():
                for st in states:
                    for a in range(len(SLEW[in_kind(plan, inp)])):
                        tasks.append((n, corner, "arc", (inp, list(st), [a])))
                    for a in range(len(SLEW[in_kind(plan, inp)]) - 1):
                        tasks.append((n, corner, "between", (inp, list(st), [a])))
            tasks.append((n, corner, "static", None))
    results, seconds, cpu = {}, {}, {}
    with ProcessPoolExecutor(max(1, min(jobs, len(tasks) or 1))) as ex:
        futs = {ex.submit(_run_task, plans[n], corner, what, arg): (n, corner) for n, corner, what, arg in tasks}
        for f in as_completed(futs):
            n, corner = futs[f]
            r = f.result()
            seconds.setdefault(n, {}).setdefault(corner, 0.0)
            seconds[n][corner] += r["seconds"]
            cpu.setdefault(n, {}).setdefault(corner, 0.0)
            cpu[n][corner] += r["cpu"]
            if not r["ok"]:
                failed.setdefault(n, r["error"])
                continue
            results.setdefault((n, corner), []).append(r["result"])
    good = [n for n in names if n in plans and n not in failed]
    reports = []
    for n in good:
        if plans[n]["kind"] == "cml":
            for corner in CORNERS:
                try:
                    reports.append(between_rows(plans[n], corner, _ordered(results.get((n, corner), [])), limit))
                except FlowError as e:
                    failed[n] = str(e)
    good = [n for n in good if n not in failed]
    reports = [r for r in reports if r["cell"] in good]
    out_dir.mkdir(parents=True, exist_ok=True)
    libs = []
    for corner in CORNERS:
        models = [cell_model(plans[n], corner, _ordered(results.get((n, corner), []))) for n in good]
        for m in models:
            rep = next((r for r in reports if r["cell"] == m["name"] and r["corner"] == corner), None)
            if rep and (rep["off"] or rep["multi"]):
                m["note"] += "; " + between_words(rep)
        path = out_dir / f"{LIBS[corner]}.lib"
        path.write_text(render_lib(corner, models))
        libs.append(path)
    (out_dir / BETWEEN).write_text(between_report(reports, limit))
    wall = time.time() - t_start
    WORK.mkdir(parents=True, exist_ok=True)     # the last run's cost, for bench/cost.py
    (WORK / "cost.json").write_text(json.dumps({"cpu": cpu, "seconds": seconds, "wall": round(wall, 2),
                                                "jobs": jobs, "tasks": len(tasks)}, indent=1))
    return {"ok": not failed, "failed": failed, "seconds": seconds, "cpu": cpu, "libs": libs, "wall": wall,
            "cells": good, "jobs": jobs}


def _ordered(results):
    """Task results in a fixed order (inputs, states, rows), whatever order the pool finished them in."""
    return sorted(results, key=lambda r: json.dumps([r.get("input", ""), r.get("state", []), r.get("rows", []),
                                                     r.get("between", False)]))


def _prepare(name):
    try:
        if _stale(name):
            ensure_extracted(name)
        return {"plan": make_plan(name)}
    except FlowError as e:
        return {"error": str(e)}
    except Exception as e:
        return {"error": f"{name}: {type(e).__name__}: {e}"}


# ---- honesty checks ---------------------------------------------------------------------------------------

def _blocks(text):
    """A .lib text split into its header and one block per cell (each starts at the cell's comment)."""
    parts = re.split(r"(?m)^(?=  /\* (\S+) \()", text)
    head, blocks = parts[0], {}
    for i in range(1, len(parts), 2):
        blocks[parts[i]] = parts[i + 1]
    return head, blocks


def compare_libs(a_dir, b_dir):
    """Byte-for-byte comparison of the three .lib files and between.json (a: committed, b: regenerated). A
    difference is named by cell (missing, extra, or the first differing line). Returns {"ok", "why", "diffs"}."""
    diffs = []
    for corner in CORNERS:
        fa, fb = Path(a_dir) / f"{LIBS[corner]}.lib", Path(b_dir) / f"{LIBS[corner]}.lib"
        if not fa.exists() or not fb.exists():
            diffs.append(f"{fa if not fa.exists() else fb}: missing")
            continue
        ta, tb = fa.read_text(), fb.read_text()
        if ta == tb:
            continue
        before = len(diffs)
        (ha, ba), (hb, bb) = _blocks(ta), _blocks(tb)
        if ha != hb:
            diffs.append(f"{fa.name}: header differs")
        for n in sorted(set(ba) | set(bb)):
            if n not in ba:
                diffs.append(f"{fa.name}: {n} only in the regenerated library")
            elif n not in bb:
                diffs.append(f"{fa.name}: {n} only in the committed library")
            elif ba[n] != bb[n]:
                la, lb = ba[n].splitlines(), bb[n].splitlines()
                k = next((i for i, (x, y) in enumerate(zip(la, lb)) if x != y), min(len(la), len(lb)))
                line = ta.splitlines().index(la[0]) + k + 1
                diffs.append(f"{fa.name}: {n}: line {line} differs: "
                             f"{la[k].strip() if k < len(la) else '<end>'!r} vs {lb[k].strip() if k < len(lb) else '<end>'!r}")
        if len(diffs) == before:
            diffs.append(f"{fa.name}: differs (layout of the file)")
    fa, fb = Path(a_dir) / BETWEEN, Path(b_dir) / BETWEEN
    if not fa.exists() or not fb.exists():
        diffs.append(f"{fa if not fa.exists() else fb}: missing")
    elif fa.read_text() != fb.read_text():
        la, lb = fa.read_text().splitlines(), fb.read_text().splitlines()
        k = next((i for i, (x, y) in enumerate(zip(la, lb)) if x != y), min(len(la), len(lb)))
        diffs.append(f"{BETWEEN}: line {k + 1} differs: {la[k].strip() if k < len(la) else '<end>'!r} vs "
                     f"{lb[k].strip() if k < len(lb) else '<end>'!r}")
    return {"ok": not diffs, "diffs": diffs,
            "why": "Liberty equals regenerated" if not diffs else
            f"Liberty differs from regenerated ({len(diffs)} differences): " + "; ".join(diffs[:4])}


def check(jobs=None, out_dir=None):
    """Regenerate every .lib and between.json into build/char/check/ and compare byte for byte with lib/."""
    out_dir = Path(out_dir or WORK / "check")
    r = run(jobs=jobs, out_dir=out_dir)
    c = compare_libs(LIB_DIR, out_dir)
    c["failed"] = r["failed"]
    c["ok"] = c["ok"] and r["ok"]
    return c


def read_lib_table(lib, cell, out_pin, related=None, kind="cell_rise"):
    """(index_1, index_2, values, related pin) of one table of a .lib, with liberty-parser."""
    from liberty.parser import parse_liberty
    L = parse_liberty(Path(lib).read_text())
    cg = next((g for g in L.get_groups("cell") if str(g.args[0]).strip('"') == cell), None)
    if cg is None:
        raise FlowError(cell, lib, "cell not in the library")
    pg = next((g for g in cg.get_groups("pin") if str(g.args[0]).strip('"') == out_pin), None)
    if pg is None:
        raise FlowError(cell, lib, f"pin {out_pin} not in the library")
    for tg in pg.get_groups("timing"):
        rp = str(tg["related_pin"]).strip('"')
        if related is None or rp == related:
            ts = tg.get_groups(kind)
            if len(ts) != 1:
                raise FlowError(cell, lib, f"{len(ts)} {kind} tables in the arc {rp} -> {out_pin}")
            t = ts[0]
            i1 = np.array([float(x) for x in str(t["index_1"][0]).strip('"').split(",")])
            i2 = np.array([float(x) for x in str(t["index_2"][0]).strip('"').split(",")])
            return i1, i2, np.array(t.get_array("values"), dtype=float), rp
    raise FlowError(cell, lib, f"no timing arc to {out_pin}" + (f" from {related}" if related else ""))


def timing_groups(lib):
    """{cell: number of timing() groups over its pins} of a .lib, with liberty-parser."""
    from liberty.parser import parse_liberty
    L = parse_liberty(Path(lib).read_text())
    return {str(cg.args[0]).strip('"'): sum(len(pg.get_groups("timing")) for pg in cg.get_groups("pin"))
            for cg in L.get_groups("cell")}


def timed_cells(names=None):
    """(timed, untimed): the CML cells among names (default: every cell), which verify re-simulates, and the
    others, which have no arcs. Raises FlowError when a Liberty file of lib/ is missing or gives an untimed
    cell a timing arc (verify would never see it)."""
    names = list(names or tech.cell_names())
    kinds = {n: specmod.load(n)["kind"] for n in names}
    untimed = [n for n in names if kinds[n] != "cml"]
    for corner in CORNERS:
        lib = LIB_DIR / f"{LIBS[corner]}.lib"
        if not lib.exists():
            raise FlowError("-", lib, "Liberty file missing (python3 -m uxel.char)")
        groups = timing_groups(lib)
        arcs = [n for n in untimed if groups.get(n)]
        if arcs:
            raise FlowError(arcs[0], lib, f"timing arcs in a {kinds[arcs[0]]} cell, which verify cannot "
                            f"re-simulate (cells with arcs and no CML kind: {', '.join(arcs)})")
    return [n for n in names if kinds[n] == "cml"], untimed


def interp2(i1, i2, v, x, y):
    """Bilinear interpolation inside the table (as OpenSTA does between index points)."""
    a = int(np.clip(np.searchsorted(i1, x) - 1, 0, len(i1) - 2))
    b = int(np.clip(np.searchsorted(i2, y) - 1, 0, len(i2) - 2))
    fx = (x - i1[a]) / (i1[a + 1] - i1[a])
    fy = (y - i2[b]) / (i2[b + 1] - i2[b])
    return float((1 - fx) * (1 - fy) * v[a, b] + fx * (1 - fy) * v[a + 1, b] + (1 - fx) * fy * v[a, b + 1]
                 + fx * fy * v[a + 1, b + 1])


def read_between(path=None):
    """lib/between.json (or path) read: {(cell, corner): entry}. FlowError naming the file when it is missing or
    garbled."""
    path = Path(path or LIB_DIR / BETWEEN)
    if not path.exists():
        raise FlowError("-", path, "no report of the tables between index points (python3 -m uxel.char)")
    try:
        d = json.loads(path.read_text())
        out = {}
        for r in d["cells"]:
            for k in ("compared", "off", "multi", "worst"):
                r[k]
            out[(r["cell"], r["corner"])] = r
        limit = (float(d["limit"]["pct"]), float(d["limit"]["ps"]))
    except (ValueError, KeyError, TypeError) as e:
        raise FlowError("-", path, f"report garbled ({type(e).__name__}: {e})") from None
    return {"limit": limit, "cells": out}


def verify(cell, corner="tt", lib=None):
    """Re-simulate one arc of a cell in ngspice after extraction, finger by finger (the tables and lib/between.json
    come from merged fingers), at one point between index points: the centre of the square of slew index points
    2-3 and load index points 3-4. Its four tables (cell_rise, rise_transition, cell_fall, fall_transition) are
    read there and judged against this simulation with the limit of targets.toml liberty_between; each verdict
    must be the one lib/between.json gives the same point, table and corner. It builds its deck with arc_deck
    and measures with measure_edge, as the characterisation does: it checks the interpolation, the merging of
    fingers and the report, not the deck or the measurement (tests/libbench.py, which shares neither, does).
    Returns {"ok", "why", "rows": [...]}: ok when every verdict agrees with the report (a figure off the limit
    and listed there is a fault the report states, and `make unmet` lists). Only a CML cell has arcs to
    re-simulate: any other cell (fill, analog) is refused with a FlowError (timed_cells and the tests make sure
    that no such cell has a timing arc in lib/), and so is a CML cell none of whose inputs moves an output."""
    lib = Path(lib or LIB_DIR / f"{LIBS[corner]}.lib")
    kind = specmod.load(cell)["kind"]
    if kind != "cml":
        raise FlowError(cell, tech.CELLS / cell / "spec.toml",
                        f"a {kind} cell has no timing arcs: nothing to re-simulate against {lib.name}")
    limit = between_limit()
    report = read_between()
    if report["limit"] != limit:
        raise FlowError(cell, LIB_DIR / BETWEEN, f"judged at {report['limit']}, targets.toml states {limit}")
    entry = report["cells"].get((cell, corner))
    if entry is None:
        raise FlowError(cell, LIB_DIR / BETWEEN, f"no entry for {cell} at {corner}")
    plan = make_plan(cell, merge=False)
    sens = sensitising(plan)
    inp = next((n for n in plan["logical"] if n in sens), None)
    if inp is None:
        raise FlowError(cell, tech.CELLS / cell / f"{cell}.v", "no input moves an output (Verilog model): no arc")
    tt = _truth(plan)
    i = plan["logical"].index(inp)

    def moves(o, side):
        a, b = tt[side[:i] + (0,) + side[i:]][o], tt[side[:i] + (1,) + side[i:]][o]
        return a is not None and b is not None and a != b
    out = next(o for o in plan["outs"] if any(moves(o, tuple(s)) for s in sens[inp]))
    related = inp + "P" if inp in plan["cml_in"] else inp
    arc = f"{'/'.join(p for p, _ in _pins_of(plan, inp))} -> {out}"
    tables = {k: read_lib_table(lib, cell, out, related, k) for k, _, _ in KINDS}
    i1, i2 = tables["cell_rise"][0], tables["cell_rise"][1]
    x, y = centre(i1, 1), centre(i2, 2)
    run_dir = WORK / cell / corner / "verify"
    T = x * 1e-9 / 0.6

    def sim(scale):
        W = window(plan, inp, scale)
        text, meta = arc_deck(plan, corner, inp, [tuple(s) for s in sens[inp]], [(x, y)], W)
        (w,) = ngspice(cell, text, run_dir, ["arc.raw"])
        got = {}
        for k, (si, _) in enumerate(meta):
            for rising, t_edge in ((True, T0), (False, T0 + W)):
                r = measure_edge(plan, corner, w, k, inp, list(sens[inp][si]), t_edge, T, rising, y, W)
                if out in r:
                    for kd, q, d in KINDS:
                        if r[out]["dir"] == d:
                            got.setdefault(kd, []).append(r[out][q])
        return got
    sims = _settling(sim)
    listed = {(r["arc"], r["kind"], r["slew_ps"], r["load_ff"]) for r in entry["off"]}
    pt = (round(x * 1e3, 2), round(y * 1e3, 3))
    rows, bad = [], []
    for kd, _, _ in KINDS:
        if kd not in sims:
            raise FlowError(cell, run_dir, f"{out} never gives a {kd} when {inp} toggles")
        a1, a2, vals, _ = tables[kd]
        s_ps = round(worst_of(sims[kd]) * 1e12, 2)
        t_ps = round(interp2(a1, a2, vals, x, y) * 1e3, 2)
        off = off_limit(t_ps, s_ps, limit)
        said = (arc, kd, *pt) in listed
        rows.append({"kind": kd, "sim_ps": s_ps, "lib_ps": t_ps, "off": off, "listed": said})
        if off != said:
            bad.append(f"{kd} ngspice {s_ps:.2f} ps, {lib.name} {t_ps:.2f} ps: "
                       f"{'off' if off else 'within'} the limit, lib/{BETWEEN} says {'off' if said else 'within'}")
    head = (f"{cell} {corner}: {arc} at slew {x * 1e3:.1f} ps, load {y * 1e3:.2f} fF, fingers one by one "
            f"(limit {limit[0]:g} % or {limit[1]:g} ps), deck {run_dir / 'deck.cir'}: ")
    text = "; ".join(f"{r['kind']} {r['sim_ps']:.2f}/{r['lib_ps']:.2f} ps{' OFF, listed' if r['off'] else ''}"
                     for r in rows)
    return {"ok": not bad, "cell": cell, "corner": corner, "arc": f"{related} -> {out}", "slew_ns": x,
            "load_pf": y, "rows": rows, "why": head + ("; ".join(bad) if bad else text)}


# ---- CLI ---------------------------------------------------------------------------------------------------

def print_bench(r):
    """Seconds per cell per corner: CPU time of the tasks and their ngspice runs (independent of other load on
    the machine) and the tasks' wall time in brackets; then the wall time of the whole run."""
    cols = list(CORNERS)
    print(f"{'cell':24s}" + "".join(f"{c + ' cpu (wall)':>18s}" for c in cols) + f"{'cpu sum':>10s}")
    for n in sorted(r["seconds"]):
        s, c = r["seconds"][n], r["cpu"][n]
        print(f"{n:24s}" + "".join(f"{c.get(k, 0):10.1f} ({s.get(k, 0):5.1f})" for k in cols)
              + f"{sum(c.values()):10.1f}")
    tot = sum(sum(c.values()) for c in r["cpu"].values())
    print(f"wall time {r['wall']:.1f} s on {r['jobs']} processes for {len(r['cells'])} cells; "
          f"{tot:.0f} CPU-s in all")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="uxel.char")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--check", action="store_true", help="regenerate into build/char/check and compare with lib/")
    ap.add_argument("--verify", action="store_true",
                    help="re-simulate one arc per CML cell between index points against lib/ and lib/between.json")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--out", default=None, help="output folder for the .lib files (default lib/)")
    a = ap.parse_args(argv)
    try:
        tech.kit()
    except FlowError as e:
        print(f"FAIL {e}")
        return 2
    if a.check:
        c = check(jobs=a.jobs)
        print(("ok   " if c["ok"] else "FAIL ") + c["why"] + "".join(f"\nFAIL {e}" for e in c["failed"].values()))
        return 0 if c["ok"] else 1
    if a.verify:
        if a.cells:
            names = a.cells          # a cell named here that has no arcs fails (verify refuses it)
        else:
            try:
                names, untimed = timed_cells()
            except FlowError as e:
                print(f"FAIL {e}")
                return 1
            print(f"no arcs, not re-simulated ({len(untimed)} cells, none has a timing arc in lib/): "
                  + " ".join(untimed))
        bad = 0
        for n in names:
            try:
                v = verify(n)
            except FlowError as e:
                v = {"ok": False, "why": str(e)}
            bad += not v["ok"]
            print(("ok   " if v["ok"] else "FAIL ") + v["why"])
        print(f"verify: {len(names) - bad} of {len(names)} cells agree with lib/{BETWEEN}")
        return 1 if bad else 0
    r = run(a.cells or None, jobs=a.jobs, out_dir=a.out)
    print_bench(r)
    for p in r["libs"]:
        print(f"wrote {p}")
    for n in sorted(r["failed"]):
        print(f"FAIL {r['failed'][n]} (left out of the libraries)")
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
