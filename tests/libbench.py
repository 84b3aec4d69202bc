"""A Liberty bench written apart from the characterisation (uxel/char.py, its deck template and uxel/pex.py): its own
decks, sources, bias mirror, settling test, energy integral and reading of the .lib; its crossings are
tests/indep.py's. It shares with the library only paths (uxel.tech: the kit's models, ngspice, build/) and takes
every condition from the .lib under test: the kit corner named in its header, the supply and temperature, units,
thresholds, slew derating, the table index points and the CML input swing written in each cell's comment. What it
reads of a cell is its raw Magic extraction (build/<cell>/pex/<cell>.pex.spice, not the characterisation's sorted
and merged copy) and its pins as the .lib lists them; which input states sensitise an arc, which way each output
moves and the cell's logic are found by simulation here, not taken from the Verilog model.

measure(lib, cell, points) simulates; compare(lib, cell, figures) sets every entry of the cell in the .lib against
the figures and returns the rows it checked, each with its verdict. Entry types compared: cell_rise/cell_fall,
rise/fall_transition and rise/fall_power at the given index points (the worst, i.e. largest, over the input
states in which the arc moves the pin), timing_sense, the set of arcs, function, leakage_power per state,
cell_leakage_power (the mean of the states), capacitance/rise_capacitance/fall_capacitance of every input pin
(the largest over states) and the bias pin's capacitance (an AC analysis, not a step)."""
import math
import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from itertools import product
from pathlib import Path

import numpy as np

from indep import crossings      # tests/indep.py: linear crossings with their sense, no library code
from uxel import tech

TOL = 0.10            # every entry within 10 % of the bench's figure (the case's limit)
# Energies are compared to within 10 % or 1.2 fJ, whichever is larger. The characterisation reads an edge's energy
# over its window (the slowest ramp plus 1 or 2 ns); at ss some cells' supply current still settles after it, and over
# a 6 ns window the committed entries of a few fJ were up to 1.14 fJ off (README; test_energy_window). A factor of 2
# on an energy under 1.2 fJ in size is therefore not caught (make unmet: liberty_small_energies).
ENERGY_FLOOR_PJ = 0.0012
IREF = 50e-6          # the bias mirror stated in the .lib header: 50 uA into a diode sg13_lv_nmos 1.8/0.5 um
T_START = 0.3e-9      # the input's first ramp starts here
SETTLE_CML, SETTLE_CMOS = 1.5e-9, 2.5e-9   # after the ramp, before the next edge (judged: settled())
AC_HZ = 1e8           # the bias pin's capacitance: imag(Y) / 2 pi f at 100 MHz


class BenchError(AssertionError):
    """The bench could not decide (a file, a header line, a wave it could not read): a failure, never a pass."""


# ---- the .lib ---------------------------------------------------------------------------------------------

def _s(x):
    return str(x).strip().strip('"')


def _floats(s):
    return np.array([float(v) for v in _s(s).split(",")])


def read_lib(path):
    """What the bench needs of a .lib: header (corner, supply, units, thresholds) and per cell its pins, arcs, tables,
    powers, leakage and capacitances. Raises BenchError naming the file and what is missing."""
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: no such Liberty file")
    text = path.read_text()
    try:
        L = parse_liberty(text)
    except Exception as e:
        raise BenchError(f"{path}: not readable as Liberty ({type(e).__name__}: {str(e)[:120]})")
    m = re.search(r"Corner \w+: (mos_\w+), (res_\w+), VDD ([0-9.]+) V, (-?[0-9.]+) C", text)
    if not m:
        raise BenchError(f"{path}: the header does not name the kit corner "
                         f"('Corner x: mos_.., res_.., VDD .. V, .. C')")

    def need(key, group=L):
        v = group[key]
        if v is None:
            raise BenchError(f"{path}: no '{key}' in the library header")
        return v
    head = {"mos": m.group(1), "res": m.group(2), "vdd": float(need("nom_voltage")),
            "temp": float(need("nom_temperature"))}
    if abs(head["vdd"] - float(m.group(3))) > 1e-9 or abs(head["temp"] - float(m.group(4))) > 1e-9:
        raise BenchError(f"{path}: nom_voltage/nom_temperature disagree with the header comment")
    units = {"time_unit": {"1ns": 1e-9, "1ps": 1e-12}, "leakage_power_unit": {"1nW": 1e-9, "1uW": 1e-6, "1pW": 1e-12,
                                                                              "1mW": 1e-3}}
    for key, table in units.items():
        u = _s(need(key))
        if u not in table:
            raise BenchError(f"{path}: {key} {u} not understood")
        head[key] = table[u]
    cap = need("capacitive_load_unit")
    scale = {"pf": 1e-12, "ff": 1e-15}.get(str(cap[1]).lower())
    if scale is None:
        raise BenchError(f"{path}: capacitive_load_unit {cap} not understood")
    head["cap_unit"] = float(cap[0]) * scale
    if _s(need("voltage_unit")) != "1V":
        raise BenchError(f"{path}: voltage_unit {need('voltage_unit')} not understood")
    head["energy_unit"] = head["cap_unit"]          # internal power tables: capacitive_load_unit x (1 V)^2
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        head[k] = float(need(k))
    if head["slew_derate_from_library"] != 1.0:
        raise BenchError(f"{path}: slew_derate_from_library {head['slew_derate_from_library']}: only 1 is handled")
    swings = dict(re.findall(r"/\* (\S+) \(cml\):.*?CML input swing (\d+) mV", text))
    cells = {}
    for cg in L.get_groups("cell"):
        name = _s(cg.args[0])
        c = {"name": name, "swing": float(swings[name]) * 1e-3 if name in swings else None,
             "leakage": [(_s(g["when"]), float(g["value"]) * head["leakage_power_unit"])
                         for g in cg.get_groups("leakage_power")],
             "cell_leakage": (float(cg["cell_leakage_power"]) * head["leakage_power_unit"]
                              if cg["cell_leakage_power"] is not None else None),
             "pins": {}}
        for pg in cg.get_groups("pin"):
            p = {"direction": _s(pg["direction"]), "function": _s(pg["function"]) if pg["function"] else None,
                 "timing": {}, "power": {}}
            for k, unit in (("max_transition", head["time_unit"]), ("max_capacitance", head["cap_unit"])):
                p[k] = float(pg[k]) * unit if pg[k] is not None else None
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                p[k] = float(pg[k]) * head["cap_unit"] if pg[k] is not None else None
            for tg in pg.get_groups("timing"):
                rel = _s(tg["related_pin"])
                arc = {"sense": _s(tg["timing_sense"]), "tables": {}}
                for t in tg.groups:
                    arc["tables"][t.group_name] = (_floats(t["index_1"][0]), _floats(t["index_2"][0]),
                                                   np.array(t.get_array("values"), dtype=float))
                p["timing"][rel] = arc
            for ig in pg.get_groups("internal_power"):
                p["power"][_s(ig["related_pin"])] = {t.group_name: (_floats(t["index_1"][0]), _floats(t["index_2"][0]),
                                                                    np.array(t.get_array("values"), dtype=float))
                                                     for t in ig.groups}
            c["pins"][_s(pg.args[0])] = p
        cells[name] = c
    head["default_max_transition"] = float(need("default_max_transition")) * head["time_unit"]
    return {"path": path, "head": head, "cells": cells}


def pin_roles(cell):
    """(inputs, outputs, bias): inputs as {logical: [(pin, +1/-1)]} (a pair XP/XN of input pins is one CML input X,
    XN with -1), outputs as {pin: partner or None} (ZP/ZN of output pins are a CML pair), bias the pin VBN."""
    pins = cell["pins"]
    ins = [p for p, d in pins.items() if d["direction"] == "input" and p != "VBN"]
    outs = [p for p, d in pins.items() if d["direction"] == "output"]
    logical = {}
    for p in ins:
        if p.endswith("P") and p[:-1] + "N" in ins:
            logical[p[:-1]] = [(p, 1), (p[:-1] + "N", -1)]
        elif not (p.endswith("N") and p[:-1] + "P" in ins):
            logical[p] = [(p, 1)]
    partner = {}
    for p in outs:
        q = p[:-1] + ("N" if p.endswith("P") else "P") if p[-1] in "PN" else None
        partner[p] = q if q in outs else None
    return logical, partner, ("VBN" if "VBN" in pins else None)


def points_of(lib, cell, where):
    """The index points (slew s, load F) at table positions where [(i, j)], from the cell's first timing table."""
    for p in lib["cells"][cell]["pins"].values():
        for arc in p["timing"].values():
            i1, i2, _ = next(iter(arc["tables"].values()))
            return [(i1[i] * lib["head"]["time_unit"], i2[j] * lib["head"]["cap_unit"]) for i, j in where]
    raise BenchError(f"{lib['path']}: {cell} has no timing table")


# ---- decks ------------------------------------------------------------------------------------------------

def _spiceinit(run):
    k = tech.kit_tech() / "ngspice" / "osdi"
    (run / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi '{k / f}'\n" for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))


def _ports(netlist, cell):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise BenchError(f"{netlist}: no .subckt {cell}")
    return m.group(1).split()


def _spice(run, deck):
    run.mkdir(parents=True, exist_ok=True)
    for f in run.glob("*.dat"):
        f.unlink()
    (run / "bench.cir").write_text("\n".join(deck) + "\n")
    _spiceinit(run)
    try:
        r = subprocess.run([str(tech.tool("ngspice")), "-b", "bench.cir"], cwd=run, capture_output=True, text=True,
                           timeout=3600, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise BenchError(f"{run / 'bench.cir'}: ngspice hung (an hour)")
    said = r.stdout + r.stderr
    (run / "ngspice.out").write_text(said)
    if r.returncode != 0 or re.search(r"^(Error|ERROR)\b|simulation\(s\) aborted|no such vector", said, re.M | re.I):
        raise BenchError(f"{run / 'bench.cir'}: ngspice failed (exit {r.returncode}): {said.strip()[-300:]}")
    return said


def _read(path, names, tstop=None):
    """wrdata's columns (set wr_vecnames, wr_singlescale): time (transient) then one per name, in order."""
    if not path.exists():
        raise BenchError(f"{path}: ngspice wrote no data")
    lines = path.read_text().split("\n")
    want = ["scale"] + names
    head = lines[0].split()
    if len(head) != len(want):
        raise BenchError(f"{path}: {len(head)} columns named, {len(want)} asked for")
    try:
        a = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as e:
        raise BenchError(f"{path}: garbled ({e})")
    if a.shape[0] < 1 or a.shape[1] != len(want) or not np.isfinite(a).all():
        raise BenchError(f"{path}: garbled ({a.shape})")
    if tstop is not None and a[-1, 0] < tstop * (1 - 1e-7):     # wrdata prints 9 significant digits
        raise BenchError(f"{path}: ends at {a[-1, 0]:.4g} s before {tstop:.4g} s")
    return {("time" if i == 0 else w.lower()): a[:, i] for i, w in enumerate(want)}


def _head(lib, cell, netlist):
    h = lib["head"]
    m = tech.kit_tech() / "ngspice" / "models"
    return [f"* Liberty bench for {cell} at {lib['path'].name}", f".lib {m / 'cornerMOSlv.lib'} {h['mos']}",
            f".lib {m / 'cornerRES.lib'} {h['res']}", f".include {netlist}", f".temp {h['temp']:g}"]


def _copy(lib, cell, k, ports, levels, ramps, load, ac_bias=False):
    """Lines of one copy k of the cell: its own supply and bias mirror, inputs at levels {pin: volts} or ramps
    {pin: [(t, v)]}, every output pin loaded by load farads."""
    vdd = lib["head"]["vdd"]
    _, partner, bias = pin_roles(lib["cells"][cell])
    node = {"VDD": f"s{k}", "VSS": "0"}
    lines = [f"Vdd{k} s{k} 0 {vdd:g}"]
    for p in levels:
        node[p] = f"{p.lower()}_{k}"
        lines.append(f"Vin{p.lower()}{k} {node[p]} 0 DC {levels[p]:.6g}")
    for p, pts in ramps.items():
        node[p] = f"{p.lower()}_{k}"
        lines.append(f"Vin{p.lower()}{k} {node[p]} 0 PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")")
    if bias:
        node[bias] = f"b{k}"
        lines += [f"Ib{k} 0 m{k} {IREF:g}", f"Xm{k} m{k} m{k} 0 0 sg13_lv_nmos w=1.8u l=0.5u ng=1 m=1",
                  f"Vbm{k} m{k} b{k} DC 0" + (" AC 1" if ac_bias else "")]
    for o in partner:
        node[o] = f"{o.lower()}_{k}"
        if load:
            lines.append(f"Cl{o.lower()}{k} {node[o]} 0 {load:.6g}")
    miss = [p for p in ports if p not in node]
    if miss:
        raise BenchError(f"{cell}: extraction pins {miss} are not pins of the .lib")
    lines.append(f"Xc{k} {' '.join(node[p] for p in ports)} {cell}")
    return lines


def _level(lib, cell, pin, pol, bit):
    """Input pin level for a logical bit: a CMOS pin 0 or VDD; a pin of a CML pair VDD - S or VDD (S: the swing in
    the cell's comment)."""
    vdd = lib["head"]["vdd"]
    b = bit if pol > 0 else 1 - bit
    logical = pin_roles(lib["cells"][cell])[0]
    if not any(len(v) == 2 and pin in [q for q, _ in v] for v in logical.values()):
        return vdd if b else 0.0
    S = lib["cells"][cell]["swing"]
    if S is None:
        raise BenchError(f"{lib['path']}: {cell} has CML inputs and its comment states no input swing")
    return vdd if b else vdd - S


# ---- measurements -----------------------------------------------------------------------------------------

def _settled(t, y, t_end, span, tol):
    m = (t >= t_end - span) & (t <= t_end)
    return float(np.ptp(y[m])) <= tol


def static(lib, cell, netlist, run):
    """Every full input state at DC: supply power (W) and each output pin's voltage; the bias pin's capacitance
    from an AC analysis. {"states": {state: {"power", "v": {pin: V}}}, "bias_cap"}"""
    logical, partner, bias = pin_roles(lib["cells"][cell])
    ports = _ports(netlist, cell)
    names = list(logical)
    states = list(product((0, 1), repeat=len(names)))
    deck = _head(lib, cell, netlist)
    for k, st in enumerate(states):
        lv = {p: _level(lib, cell, p, pol, b) for n, b in zip(names, st) for p, pol in logical[n]}
        deck += _copy(lib, cell, k, ports, lv, {}, 0.0, ac_bias=False)
    kb = len(states)
    if bias:
        lv = {p: _level(lib, cell, p, pol, 0) for n in names for p, pol in logical[n]}
        deck += _copy(lib, cell, kb, ports, lv, {}, 0.0, ac_bias=True)
    op_vec = [f"i(vdd{k})" for k in range(len(states))] + [f"v({o.lower()}_{k})" for k in range(len(states))
                                                            for o in partner]
    deck += [".control", "set wr_vecnames", "set wr_singlescale", "op", f"wrdata op.dat {' '.join(op_vec)}"]
    if bias:
        deck += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"let yb = i(vbm{kb}) / v(b{kb})", "let cb = imag(yb)",
                 "wrdata ac.dat cb"]
    deck += ["quit", ".endc", ".end"]
    _spice(run, deck)
    d = _read(run / "op.dat", op_vec)
    vdd = lib["head"]["vdd"]
    out = {"states": {}}
    for k, st in enumerate(states):
        out["states"][st] = {"power": -float(d[f"i(vdd{k})"][0]) * vdd,
                             "v": {o: float(d[f"v({o.lower()}_{k})"][0]) for o in partner}}
    out["bias_cap"] = None
    if bias:
        c = _read(run / "ac.dat", ["cb"])["cb"]
        if c.shape != (1,):
            raise BenchError(f"{run / 'ac.dat'}: {c.shape[0]} AC points, one asked for")
        out["bias_cap"] = float(c[0]) / (2 * math.pi * AC_HZ)
    out["names"] = names
    return out


def edges(lib, cell, netlist, inp, points, run, settle=None, energy=True):
    """Input inp ramps up then down (0-100 % time slew / (upper - lower threshold)) with every other input held at
    each of its states; one copy per (state, point); each edge's window is the ramp plus settle (default SETTLE_CML,
    or SETTLE_CMOS with a CMOS output); energy=False measures no energy (and does not judge the supply current
    settled). Returns a list of edges: {"state": {name: bit}, "point",
    "in": "rise"/"fall", "outs": {pin: {"dir", "delay", "trans", "energy", "mode"}}, "charge": {pin: C}}."""
    h = lib["head"]
    vdd = h["vdd"]
    cellv = lib["cells"][cell]
    logical, partner, _ = pin_roles(cellv)
    ports = _ports(netlist, cell)
    others = [n for n in logical if n != inp]
    frac = (h["slew_upper_threshold_pct_rise"] - h["slew_lower_threshold_pct_rise"]) / 100.0
    frac_f = (h["slew_upper_threshold_pct_fall"] - h["slew_lower_threshold_pct_fall"]) / 100.0
    if abs(frac - frac_f) > 1e-12:
        raise BenchError(f"{lib['path']}: rise and fall slew thresholds differ: not handled")
    ramp = max(s for s, _ in points) / frac
    cmos_out = any(partner[o] is None for o in partner)
    W = ramp + (settle or (SETTLE_CMOS if cmos_out else SETTLE_CML))
    t1, t2 = T_START, T_START + W
    tstop = float(f"{t2 + W:.6e}")      # as the deck states it
    copies, deck = [], _head(lib, cell, netlist)
    for st in product((0, 1), repeat=len(others)):
        for pt in points:
            k = len(copies)
            T = pt[0] / frac
            lv = {p: _level(lib, cell, p, pol, b) for n, b in zip(others, st) for p, pol in logical[n]}
            rp = {}
            for p, pol in logical[inp]:
                lo, hi = _level(lib, cell, p, pol, 0), _level(lib, cell, p, pol, 1)
                rp[p] = [(0, lo), (t1, lo), (t1 + T, hi), (t2, hi), (t2 + T, lo)]
            deck += _copy(lib, cell, k, ports, lv, rp, pt[1])
            copies.append((dict(zip(others, st)), pt, T))
    vec = []
    for k in range(len(copies)):
        vec += [f"i(vdd{k})"] + [f"v({p.lower()}_{k})" for p, _ in logical[inp]] + \
               [f"i(vin{p.lower()}{k})" for p, _ in logical[inp]] + [f"v({o.lower()}_{k})" for o in partner]
    deck += [f".tran 1p {tstop:.6e} 0 2p", ".control", "set wr_vecnames", "set wr_singlescale", "run",
             f"wrdata tran.dat {' '.join(vec)}", "quit", ".endc", ".end"]
    _spice(run, deck)
    w = _read(run / "tran.dat", vec, tstop)
    t = w["time"]
    res = []
    for k, (st, pt, T) in enumerate(copies):
        isup = -w[f"i(vdd{k})"]
        pins = logical[inp]
        x = w[f"v({pins[0][0].lower()}_{k})"] - (w[f"v({pins[1][0].lower()}_{k})"] if len(pins) == 2 else 0)
        for rising, te in ((True, t1), (False, t2)):
            end = te + W - 2e-12
            x0, x1 = float(np.interp(te - 1e-12, t, x)), float(np.interp(end, t, x))
            pct = h["input_threshold_pct_rise" if rising else "input_threshold_pct_fall"] / 100.0
            lo, hi = (x0, x1) if rising else (x1, x0)
            xin = [c for c in crossings(t, x, lo + pct * (hi - lo)) if te - 1e-12 <= c[0] <= end]
            if len(xin) != 1:
                raise BenchError(f"{run}: copy {k}: the input crosses its threshold {len(xin)} times in one edge")
            t_in = xin[0][0]
            outs = {}
            lv0 = {o: float(np.interp(te - 1e-12, t, w[f"v({o.lower()}_{k})"])) for o in partner}
            lv1 = {o: float(np.interp(end, t, w[f"v({o.lower()}_{k})"])) for o in partner}
            moved = {o for o in partner if abs(lv1[o] - lv0[o]) > (0.5 * vdd if partner[o] is None else 0.05)}
            for o in sorted(moved):
                v = w[f"v({o.lower()}_{k})"]
                if partner[o] is None:
                    if abs(lv1[o] - lv0[o]) < 0.9 * vdd:
                        raise BenchError(f"{run}: copy {k}: CMOS output {o} swings {abs(lv1[o] - lv0[o]):.3f} V, "
                                         f"not rail to rail: its thresholds (% of VDD) do not apply")
                    sig, mode, a, b = v, "cmos", (0.0 if lv1[o] > lv0[o] else vdd), (vdd if lv1[o] > lv0[o] else 0.0)
                elif partner[o] in moved:
                    sig = v - w[f"v({partner[o].lower()}_{k})"]
                    mode = "differential"
                    a, b = float(np.interp(te - 1e-12, t, sig)), float(np.interp(end, t, sig))
                else:
                    sig, mode, a, b = v, "single-ended", lv0[o], lv1[o]
                if not _settled(t, sig, end, 0.1 * W, max(0.002, 0.005 * abs(b - a))):
                    raise BenchError(f"{run}: copy {k}: {o} has not settled {W * 1e9:.2f} ns after the "
                                     f"{'rise' if rising else 'fall'} of {inp}")
                up = b > a
                d = "rise" if up else "fall"
                op = h[f"output_threshold_pct_{d}"] / 100.0
                slo, shi = h[f"slew_lower_threshold_pct_{d}"] / 100.0, h[f"slew_upper_threshold_pct_{d}"] / 100.0
                low, high = min(a, b), max(a, b)
                lvl = {q: low + f * (high - low) for q, f in (("d", op), ("lo", slo), ("hi", shi))}
                cs = {q: [c[0] for c in crossings(t, sig, L) if te - 1e-12 <= c[0] <= end] for q, L in lvl.items()}
                if any(not c for c in cs.values()):
                    raise BenchError(f"{run}: copy {k}: {o} does not cross its thresholds")
                # as the .lib header states it: a wave that passes a threshold more than once is read at its
                # widest, the delay to the last crossing of the output threshold (where the pin stays on its new
                # side), the transition from the first crossing of the threshold it meets first to the last
                # crossing of the other
                near, far = ("lo", "hi") if up else ("hi", "lo")
                tr = cs[far][-1] - cs[near][0]
                outs[o] = {"dir": d, "delay": cs["d"][-1] - t_in, "trans": tr, "mode": mode,
                           "crossings": max(len(c) for c in cs.values())}
            if outs and energy:
                if not _settled(t, isup, end, 0.1 * W, max(1e-7, 0.002 * abs(float(np.mean(isup))))):
                    raise BenchError(f"{run}: copy {k}: the supply current has not settled after the "
                                     f"{'rise' if rising else 'fall'} of {inp}")
                m = (t >= end - 0.1 * W) & (t <= end)
                base = float(np.mean(isup[m]))
                mm = (t >= te) & (t <= end)
                e = vdd * float(np.sum(np.diff(t[mm]) * (isup[mm][1:] + isup[mm][:-1] - 2 * base) / 2))
                e -= sum(pt[1] * vdd * vdd for o in outs if partner[o] is None and outs[o]["dir"] == "rise")
                for o in outs:
                    outs[o]["energy"] = e / len(outs)
            charge = {}
            for p, pol in pins:
                i_src = w[f"i(vin{p.lower()}{k})"]
                mm = (t >= te) & (t <= end)
                q = -float(np.sum(np.diff(t[mm]) * (i_src[mm][1:] + i_src[mm][:-1]) / 2))
                dv = abs(_level(lib, cell, p, pol, 1) - _level(lib, cell, p, pol, 0))
                pin_up = rising == (pol > 0)
                charge[p] = {"dir": "rise" if pin_up else "fall", "cap": abs(q) / dv}
            res.append({"state": st, "point": pt, "in": "rise" if rising else "fall", "outs": outs,
                        "charge": charge})
    return res


def _task(args):
    lib_path, cell, what, points, run, build, settle, energy = args
    lib = read_lib(lib_path)
    netlist = Path(build) / cell / "pex" / f"{cell}.pex.spice"
    if not netlist.exists():
        raise BenchError(f"{netlist}: no extraction of {cell} (build the cell first)")
    if what == "static":
        return static(lib, cell, netlist, Path(run))
    return edges(lib, cell, netlist, what, points, Path(run), settle, energy)


def measure(libs_cells, where=((1, 3), (3, 1)), jobs=None, root=None, extra=None, build=None, static=True,
            settle=None, energy=True):
    """libs_cells: [(lib path, cell)]; where: table positions (i, j) simulated; extra: {(lib name, cell): [(slew s,
    load F)]} added points. Returns {(lib name, cell): {"static", "edges": {input: [...]}, "points"}}; one ngspice run
    per task, jobs at once (default UXEL_JOBS or the cores), each in its own folder under root; the extractions are
    read from build (default build/). static=False leaves out the static run (leakage, function, bias pin): the
    figures then serve compare_between only. settle: each edge's window after its ramp (edges(); default SETTLE_CML
    or SETTLE_CMOS). energy=False leaves out each edge's energy and the settling of the supply current it needs
    (whose trapezoidal ringing, about 0.2 uA from one time point to the next, can exceed that test's 0.2 % on a
    short window): the figures then serve compare_between only."""
    root = Path(root or tech.BUILD / "libbench")
    build = str(build or tech.BUILD)
    tasks, keys = [], []
    plans = {}
    for lib_path, cell in libs_cells:
        lib = read_lib(lib_path)
        if cell not in lib["cells"]:
            raise BenchError(f"{lib_path}: no cell {cell}")
        pts = points_of(lib, cell, where) + list((extra or {}).get((Path(lib_path).stem, cell), []))
        key = (Path(lib_path).stem, cell)
        plans[key] = pts
        base = root / key[0] / cell
        if static:
            tasks.append((str(lib_path), cell, "static", pts, str(base / "static"), build, settle, energy))
            keys.append((key, "static"))
        for inp in pin_roles(lib["cells"][cell])[0]:
            tasks.append((str(lib_path), cell, inp, pts, str(base / f"edge_{inp}"), build, settle, energy))
            keys.append((key, inp))
    jobs = jobs or int(os.environ.get("UXEL_JOBS", tech.cores()))
    out = {k: {"edges": {}, "points": plans[k]} for k in plans}
    with ProcessPoolExecutor(max(1, min(jobs, len(tasks)))) as ex:
        for (key, what), r in zip(keys, ex.map(_task, tasks)):
            if what == "static":
                out[key]["static"] = r
            else:
                out[key]["edges"][what] = r
    return out


# ---- judging a .lib against the figures -------------------------------------------------------------------

def worst(values):
    """The worst (largest) of the figures over states; an empty list is no figure."""
    if not values:
        raise BenchError("no figure to take the worst of")
    return max(values)


def evaluate(expr, values):
    """A Liberty boolean expression (& | ! and parentheses, pin names) at {pin: 0/1}."""
    if not re.fullmatch(r"[A-Za-z0-9_&|!() ]+", expr):
        raise BenchError(f"function '{expr}' not understood")
    py = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: f"v[{m.group(0)!r}]", expr)
    py = py.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    try:
        return int(bool(eval(py, {"__builtins__": {}}, {"v": values})))
    except KeyError as e:
        raise BenchError(f"function '{expr}' names a pin {e} the cell has not")


def _at(table, pt, head):
    """A table's value at the index point pt (slew s, load F): the point must be one of the table's own."""
    i1, i2, v = table
    i = np.nonzero(np.isclose(i1 * head["time_unit"], pt[0], rtol=1e-6, atol=0))[0]
    j = np.nonzero(np.isclose(i2 * head["cap_unit"], pt[1], rtol=1e-6, atol=0))[0]
    if len(i) != 1 or len(j) != 1:
        raise BenchError(f"point {pt} is not an index point of the table")
    return float(v[i[0], j[0]])


def on_grid(points, table, head):
    """The points (slew s, load F) that are index points of table; compare() judges those, compare_between() the
    others."""
    i1, i2, _ = table
    return [pt for pt in points if np.isclose(i1 * head["time_unit"], pt[0], rtol=1e-6, atol=0).any()
            and np.isclose(i2 * head["cap_unit"], pt[1], rtol=1e-6, atol=0).any()]


def bilinear(table, pt, head):
    """A table's value at (slew s, load F) between its index points, read as a timing tool reads it: linear in
    each index between the two index points around the point. A point outside the table is refused."""
    i1, i2, v = table
    x, y = pt[0] / head["time_unit"], pt[1] / head["cap_unit"]
    if not (i1[0] <= x <= i1[-1] and i2[0] <= y <= i2[-1]):
        raise BenchError(f"point {pt} lies outside the table ({i1[0]}-{i1[-1]} x {i2[0]}-{i2[-1]})")
    a = min(int(np.searchsorted(i1, x, side="right")) - 1, len(i1) - 2)
    b = min(int(np.searchsorted(i2, y, side="right")) - 1, len(i2) - 2)
    u = (x - i1[a]) / (i1[a + 1] - i1[a])
    w = (y - i2[b]) / (i2[b + 1] - i2[b])
    lo = v[a, b] + w * (v[a, b + 1] - v[a, b])
    hi = v[a + 1, b] + w * (v[a + 1, b + 1] - v[a + 1, b])
    return float(lo + u * (hi - lo))


def between_limit(root):
    """(pct, ps) from targets.toml's row liberty_between (max_pct, max_ps), read here with tomllib."""
    import tomllib
    path = Path(root) / "targets.toml"
    rows = [t for t in tomllib.loads(path.read_text()).get("target", []) if t.get("id") == "liberty_between"]
    if len(rows) != 1 or not all(isinstance(rows[0].get(k), (int, float)) for k in ("max_pct", "max_ps")):
        raise BenchError(f"{path}: no liberty_between row with max_pct and max_ps")
    return float(rows[0]["max_pct"]), float(rows[0]["max_ps"])


def compare_between(lib, cell, fig, limit):
    """The cell's delay and transition tables read bilinearly at every point of fig that is not an index point,
    against the bench's figure there (the worst over states): a row fails when the table is further from it than
    limit[0] % of the bench's figure and than limit[1] ps. Energies are not judged between index points. Also
    returns a row per point where an output wave passes a threshold more than once ("crossings")."""
    head = lib["head"]
    c = lib["cells"].get(cell)
    if c is None:
        raise BenchError(f"{lib['path']}: no cell {cell}")
    logical, partner, _ = pin_roles(c)
    rows, name = [], lib["path"].name
    unit = head["time_unit"]
    for inp, es in fig["edges"].items():
        for o in partner:
            moving = [e for e in es if o in e["outs"]]
            for p, _ in logical[inp] if moving else []:
                arc = c["pins"][o]["timing"].get(p)
                if arc is None:
                    raise BenchError(f"{name}: {cell}: no arc {p} -> {o}, and {o} moves when {inp} toggles")
                for d in ("rise", "fall"):
                    sel = [e for e in moving if e["outs"][o]["dir"] == d]
                    for kind, q in ((f"cell_{d}", "delay"), (f"{d}_transition", "trans")):
                        if not sel:
                            continue
                        if kind not in arc["tables"]:
                            raise BenchError(f"{name}: {cell}: {p} -> {o} has no {kind}, and {o} {d}s")
                        t = arc["tables"][kind]
                        grid = on_grid(fig["points"], t, head)
                        for pt in [x for x in fig["points"] if x not in grid]:
                            at = [e for e in sel if e["point"] == pt]
                            sim_v = worst([e["outs"][o][q] for e in at]) * 1e12
                            lib_v = bilinear(t, pt, head) * unit * 1e12
                            err = abs(lib_v - sim_v)
                            rows.append({"ok": not (err > limit[0] / 100 * abs(sim_v) and err > limit[1]),
                                         "what": kind, "where": f"{name} {cell} {p} -> {o} at {pt[0] * 1e12:g} ps, "
                                         f"{pt[1] * 1e15:g} fF (between index points)", "lib": lib_v, "sim": sim_v,
                                         "err_pct": 100.0 * (lib_v - sim_v) / abs(sim_v),
                                         "crossings": max(e["outs"][o]["crossings"] for e in at), "point": pt,
                                         "cell": cell, "lib_name": name, "arc": f"{p} -> {o}"})
    return rows


def _row(rows, what, where, lib_v, sim_v, floor=0.0):
    err = abs(lib_v - sim_v)
    ok = err <= TOL * abs(sim_v) or err <= floor
    rows.append({"ok": bool(ok), "what": what, "where": where, "lib": lib_v, "sim": sim_v,
                 "err_pct": 100.0 * err / abs(sim_v) if sim_v else math.inf})


def compare(lib, cell, fig):
    """Every entry of cell in lib against the bench's figures fig (measure()'s value for it). Returns the rows
    checked: {"ok", "what", "where", "lib", "sim", "err_pct"}; a row of a kind that is not a number (sense, arcs,
    function) has lib and sim as words."""
    head = lib["head"]
    c = lib["cells"].get(cell)
    if c is None:
        raise BenchError(f"{lib['path']}: no cell {cell}")
    logical, partner, bias = pin_roles(c)
    rows = []
    name = lib["path"].name
    st = fig["static"]
    names = st["names"]
    if list(names) != list(logical):
        raise BenchError(f"{cell}: figures for inputs {names}, the .lib has {list(logical)}")
    # function: each output pin's level in every state, digitised at the middle of the levels it takes
    for o in partner:
        vs = [s["v"][o] for s in st["states"].values()]
        if partner[o] is None:
            mid = head["vdd"] / 2
        else:
            if max(vs) - min(vs) < 0.05:
                raise BenchError(f"{cell}: {o} takes one level in every state")
            mid = (max(vs) + min(vs)) / 2
        fn = c["pins"][o]["function"]
        if fn is None:
            raise BenchError(f"{name}: {cell}: {o} has no function")
        bad = []
        for state, s in st["states"].items():
            vals = {}
            for n, b in zip(names, state):
                for p, pol in logical[n]:
                    vals[p] = b if pol > 0 else 1 - b
            if evaluate(fn, vals) != int(s["v"][o] > mid):
                bad.append(state)
        rows.append({"ok": not bad, "what": "function", "where": f"{name} {cell} {o}", "lib": fn,
                     "sim": "agrees" if not bad else f"differs in states {bad} of {names}", "err_pct": 0.0})
    # leakage per state and the cell's mean
    for when, val in c["leakage"]:
        match = []
        for state in st["states"]:
            vals = {}
            for n, b in zip(names, state):
                for p, pol in logical[n]:
                    vals[p] = b if pol > 0 else 1 - b
            vals.update({n: b for n, b in zip(names, state)})
            if evaluate(when, vals):
                match.append(state)
        if len(match) != 1:
            raise BenchError(f"{name}: {cell}: leakage 'when {when}' matches {len(match)} states")
        _row(rows, "leakage_power", f"{name} {cell} when {when}", val, st["states"][match[0]]["power"])
    if len(c["leakage"]) != len(st["states"]):
        rows.append({"ok": False, "what": "leakage_power", "where": f"{name} {cell}", "lib": len(c["leakage"]),
                     "sim": f"{len(st['states'])} states", "err_pct": math.inf})
    if c["cell_leakage"] is None:
        raise BenchError(f"{name}: {cell}: no cell_leakage_power")
    _row(rows, "cell_leakage_power", f"{name} {cell}", c["cell_leakage"],
         float(np.mean([s["power"] for s in st["states"].values()])))
    # the bias pin
    if bias:
        bp = c["pins"][bias]
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if bp[k] is None:
                raise BenchError(f"{name}: {cell}: {bias} has no {k}")
            _row(rows, k, f"{name} {cell} {bias} (AC at {AC_HZ / 1e6:g} MHz)", bp[k], st["bias_cap"])
    # arcs, tables, senses, input capacitances
    seen_arcs = set()
    for inp, es in fig["edges"].items():
        for p, pol in logical[inp]:
            ups = [e["charge"][p]["cap"] for e in es if e["charge"][p]["dir"] == "rise"]
            downs = [e["charge"][p]["cap"] for e in es if e["charge"][p]["dir"] == "fall"]
            pp = c["pins"][p]
            for k, sim_v in (("rise_capacitance", worst(ups)), ("fall_capacitance", worst(downs)),
                             ("capacitance", (worst(ups) + worst(downs)) / 2)):
                if pp[k] is None:
                    raise BenchError(f"{name}: {cell}: {p} has no {k}")
                _row(rows, k, f"{name} {cell} {p}", pp[k], sim_v)
        for o in partner:
            moving = [e for e in es if o in e["outs"]]
            if not moving:
                continue
            for p, pol in logical[inp]:
                seen_arcs.add((p, o))
                arc = c["pins"][o]["timing"].get(p)
                if arc is None:
                    rows.append({"ok": False, "what": "arc", "where": f"{name} {cell} {p} -> {o}", "lib": "absent",
                                 "sim": f"{o} moves when {inp} toggles", "err_pct": math.inf})
                    continue
                same = {(e["in"] == e["outs"][o]["dir"]) == (pol > 0) for e in moving}
                sense = "non_unate" if len(same) == 2 else ("positive_unate" if same.pop() else "negative_unate")
                rows.append({"ok": arc["sense"] == sense, "what": "timing_sense", "where": f"{name} {cell} {p} -> {o}",
                             "lib": arc["sense"], "sim": sense, "err_pct": 0.0 if arc["sense"] == sense else math.inf})
                pw = c["pins"][o]["power"].get(p, {})
                for d in ("rise", "fall"):
                    sel = [e for e in moving if e["outs"][o]["dir"] == d]
                    for kind, q, tables, floor, unit in (
                            (f"cell_{d}", "delay", arc["tables"], 0.0, head["time_unit"]),
                            (f"{d}_transition", "trans", arc["tables"], 0.0, head["time_unit"]),
                            (f"{d}_power", "energy", pw, ENERGY_FLOOR_PJ * 1e-12, head["energy_unit"])):
                        if not sel:
                            if kind in tables:
                                rows.append({"ok": False, "what": kind, "where": f"{name} {cell} {p} -> {o}",
                                             "lib": "a table", "sim": f"{o} never {d}s", "err_pct": math.inf})
                            continue
                        if kind not in tables:
                            rows.append({"ok": False, "what": kind, "where": f"{name} {cell} {p} -> {o}",
                                         "lib": "absent", "sim": f"{o} {d}s", "err_pct": math.inf})
                            continue
                        for pt in on_grid(fig["points"], tables[kind], head):
                            vals = [e["outs"][o][q] for e in sel if e["point"] == pt]
                            _row(rows, kind, f"{name} {cell} {p} -> {o} at {pt[0] * 1e12:g} ps, {pt[1] * 1e15:g} fF",
                                 _at(tables[kind], pt, head) * unit, worst(vals), floor)
    for o in partner:
        for p in c["pins"][o]["timing"]:
            if (p, o) not in seen_arcs:
                rows.append({"ok": False, "what": "arc", "where": f"{name} {cell} {p} -> {o}", "lib": "present",
                             "sim": f"{o} never moves when {p} toggles", "err_pct": math.inf})
    return rows


def limits(lib):
    """The design limits against the tables they bound (no simulation): each input pin's max_transition is the
    largest slew of the tables of its arcs, each output pin's max_capacitance the largest load of its tables, and
    the library's default_max_transition the greatest max_transition of any pin. Returns rows as compare()."""
    rows, name, h = [], lib["path"].name, lib["head"]
    pins_max = []
    for cell, c in lib["cells"].items():
        slews, loads = {}, {}
        for o, p in c["pins"].items():
            for rel, arc in p["timing"].items():
                for i1, i2, _ in arc["tables"].values():
                    slews.setdefault(rel, []).append(float(i1.max()) * h["time_unit"])
                    loads.setdefault(o, []).append(float(i2.max()) * h["cap_unit"])
        for pin, vals in slews.items():
            got = c["pins"][pin]["max_transition"]
            rows.append({"ok": got is not None and math.isclose(got, max(vals), rel_tol=1e-6), "what": "max_transition",
                         "where": f"{name} {cell} {pin}", "lib": f"{got}", "sim": f"{max(vals)} (its tables)",
                         "err_pct": 0.0})
        for pin, vals in loads.items():
            got = c["pins"][pin]["max_capacitance"]
            rows.append({"ok": got is not None and math.isclose(got, max(vals), rel_tol=1e-6),
                         "what": "max_capacitance", "where": f"{name} {cell} {pin}", "lib": f"{got}",
                         "sim": f"{max(vals)} (its tables)", "err_pct": 0.0})
        pins_max += [p["max_transition"] for p in c["pins"].values() if p["max_transition"] is not None]
    if not pins_max:
        raise BenchError(f"{name}: no pin with a max_transition")
    d = h["default_max_transition"]
    rows.append({"ok": math.isclose(d, max(pins_max), rel_tol=1e-6), "what": "default_max_transition",
                 "where": name, "lib": f"{d}", "sim": f"{max(pins_max)} (the greatest of the pins')", "err_pct": 0.0})
    return rows


def describe(r):
    if isinstance(r["lib"], str) or isinstance(r["sim"], str):
        return f"{r['what']} {r['where']}: .lib {r['lib']}, bench {r['sim']}"
    return (f"{r['what']} {r['where']}: .lib {r['lib']:.5g}, bench {r['sim']:.5g} "
            f"({r['err_pct']:.1f} %, limit {TOL * 100:.0f} %)")


def timed(lib):
    """The cells of a .lib that carry timing arcs; each must be a cell whose comment says (cml) and states its swing
    where it has CML inputs, and every (cml) cell must carry arcs."""
    out = [c for c, cv in lib["cells"].items() if any(p["timing"] for p in cv["pins"].values())]
    cml = set(re.findall(r"/\* (\S+) \(cml\)", lib["path"].read_text()))
    if set(out) != cml:
        raise BenchError(f"{lib['path']}: cells with arcs {sorted(set(out) - cml)} not marked (cml), (cml) cells "
                         f"without arcs {sorted(cml - set(out))}")
    return out
