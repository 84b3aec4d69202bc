#!/usr/bin/env python3
"""Front ends for the CML-to-CMOS converters, studied on schematic netlists before layout (a script, not a CI test).

  PDK=ihp-sg13g2 python3 bench/cml2c_study.py caps                  the lumped capacitors, from the extraction
  PDK=ihp-sg13g2 python3 bench/cml2c_study.py vth                   |VGS| at 10 and 50 uA/um per corner (saved)
  PDK=ihp-sg13g2 python3 bench/cml2c_study.py search CAND [--runs N] the seeded sizing search of one candidate
  PDK=ihp-sg13g2 python3 bench/cml2c_study.py full CAND [--sizes JSON] [--label L]
                                                                     the full criterion on one sizing
  PDK=ihp-sg13g2 python3 bench/cml2c_study.py winner                the winner's schematic and netlist
  python3 bench/cml2c_study.py render                                the page block from docs/cml2c_study.json

Every candidate is judged by bench/pvt45_cml2c.py's criterion (its `judge`, on its 45 corners, bits, edges and load),
on a schematic netlist: the candidate's devices (the kit's sg13_lv_nmos/pmos and rppd, whose models compute their
own junction areas) plus one lumped capacitor to VSS on every internal node. A node's capacitor is the wiring
capacitance of the node with the same role in today's Magic extraction of uxel_cml2c_2 (`caps`: every capacitor
that touches the net, to ground or to another net, summed; of two symmetric nets the larger), at x1 and x1.5.

`search` draws RUNS sizings (the candidate's hand-picked base, uniform draws in each size's range up to two thirds of
RUNS, then steps that each nudge two sizes of the best so far; all from a random.Random seeded with the candidate's
SEEDS entry), runs each on the SCREEN corners at S = 150 mV and caps x1.5, and keeps the best by corners passed,
then by the mean margin (`margin`). `full` runs one sizing at all 45 corners at S = 150 and 300 mV, caps x1 and x1.5,
and records corners passed, the tt delay (worst of all edges, tt 1.20 V 25 C), the supply current at 5 Gb/s (tt,
the cell's own VDD source averaged after the settling bits), the device count and the area estimate. The winner is
the fully run sizing that `rank` puts first. Results go to docs/cml2c_study.json; the block between the markers in
docs/cml2c_sizing.md is rendered from it alone. Run folders: build/study/<candidate>/<label>/.
"""
import argparse
import json
import random
import re
import sys
import time
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import pvt45_cml2c as pvt  # noqa: E402

from uxel import cml2c, tech  # noqa: E402

# each candidate's search seed, as its search ran (docs/cml2c_study.json records it beside the rows)
SEEDS = {"rcml_pmos": 17, "rcml_ota": 17, "shift_cda": 18, "shift_ota": 19, "fd_latch": 20, "rcml_cda": 20,
         "shift_tia": 21, "rcml_fd": 22}
REPORT = tech.ROOT / "docs" / "cml2c_study.json"
RUNS = 24
SCALES = (1.0, 1.5)
AMPS = (150, 300)
# the corners a search run is judged on (S = 150 mV, caps x1.5): the low-VDD and skewed corners where the
# committed converters and the kit's buf_1 fail, the fast hot corner, and tt for the delay
SCREEN = [("ss", 1.08, -40), ("ss", 1.08, 125), ("sf", 1.08, -40), ("fs", 1.08, 125), ("fs", 1.08, -40),
          ("sf", 1.32, 125), ("ff", 1.32, 125), ("tt", 1.20, 25)]
TT = ("tt", 1.20, 25)
# the output stage of every candidate: one inverter sized like sg13g2_buf_2's output stage (as uxel_cml2c_2)
OUT = (0.37, 0.56, 4)
UNIT_UA = 50.0 * 0.55 / 1.8   # one 0.55/0.5 um tail finger on VBN (the bench's 50 uA into 1.8/0.5 um)

# ---- lumped capacitors from the extraction ---------------------------------------------------------------
ROLES = {"drain": ("X", "Y"), "gate": ("W", "WB"), "out": ("O", "OB"), "tail": ("T",), "inv": ("O1", "O1B"),
         "z": ("Z",)}
ROLE_TEXT = {"drain": "a pair's drain / diode-load node (X, Y)", "gate": "an NMOS mirror's gate node (W, WB)",
             "out": "a high-impedance node driving a first inverter (O, OB)", "tail": "a tail node (T)",
             "inv": "between two inverters (O1, O1B)", "z": "the output pin (Z)"}


def _parse(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    devs, caps, pins = [], defaultdict(float), None
    for ln in text.splitlines():
        f = ln.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            pins = [p for p in f[2:] if "=" not in p]
        elif f[0][0] in "XxMm" and len(f) >= 6 and "mos" in f[5]:
            kv = dict(w.split("=", 1) for w in f[6:] if "=" in w)
            devs.append((f[5], f[1], f[2], f[3], str(round(float(kv["l"].rstrip("u")), 3))))
        elif f[0][0] in "Cc" and len(f) >= 4:
            v = f[3].lower()
            if v == "0":
                continue
            if not re.fullmatch(r"[0-9.e+-]+f", v):
                raise ValueError(f"{path}: capacitor {f[0]} in unexpected units: {f[3]}")
            v = float(v[:-1])
            caps[f[1]] += v
            caps[f[2]] += v
    if pins is None:
        raise ValueError(f"{path}: no .subckt line")
    return devs, caps, pins


def _labels(devs, pins, rounds=8):
    """Net labels refined by their devices' neighbours (pins keep their names): equal labels, same net."""
    nets = {n for _, d, g, s, _l in devs for n in (d, g, s)}
    lab = {n: (n if n in pins else "") for n in nets}
    for _ in range(rounds):
        new = {}
        for n in nets:
            sig = set()
            for m, d, g, s, l in devs:
                if n in (d, s):
                    sig.add((m, "ds", l, lab[g], tuple(sorted(lab[x] for x in (d, s)))))
                if n == g:
                    sig.add((m, "g", l, "", tuple(sorted((lab[d], lab[s])))))
            new[n] = (n if n in pins else "") + repr(hash((lab[n], tuple(sorted(sig)))))
        lab = new
    return lab


def node_caps(pex, sch):
    """{schematic net: fF}: every capacitor of the extraction that touches the net, summed, with the extraction's
    nets named by matching them to the schematic's through their devices."""
    pd, pc, pp = _parse(pex)
    sd, _, sp = _parse(sch)
    lp, ls = _labels(pd, pp), _labels(sd, sp)
    by = defaultdict(list)
    for n, lab in lp.items():
        by[lab].append(n)
    out = {}
    for n, lab in ls.items():
        if len(by.get(lab, [])) != 1:
            raise ValueError(f"{pex}: net {n} of {sch} matches {by.get(lab, [])}, not one net")
        out[n] = round(pc[by[lab][0]], 3)
    return out


def role_caps(caps):
    return {r: max(caps[n] for n in nets) for r, nets in ROLES.items()}


def extraction_caps(cell="uxel_cml2c_2"):
    pex = tech.BUILD / cell / "pex" / f"{cell}.pex.spice"
    sch = tech.BUILD / cell / f"{cell}.spice"
    for p in (pex, sch):
        if not p.exists():
            raise SystemExit(f"FAIL {p}: missing; run: python3 -m uxel.flow check --steps pex {cell}")
    caps = node_caps(pex, sch)
    return caps, role_caps(caps)


# ---- candidates --------------------------------------------------------------------------------------------
# a device: (name, kind, d, g, s, b, finger width um, l um, fingers); kind n / p (sg13_lv_*), r (rppd: d, g = its
# two ends, s = its body, w, l; fingers = 1)
def _n(nm, d, g, s, w, f, l=0.13):
    return (nm, "n", d, g, s, "VSS", w, l, int(f))


def _p(nm, d, g, s, w, f, l=0.13):
    return (nm, "p", d, g, s, "VDD", w, l, int(f))


def _inv(nm, a, z, wn, wp, f):
    return [_n(nm + "N", z, a, "VSS", wn, f), _p(nm + "P", z, a, "VDD", wp, f)]


def _tail(nm, d, k):
    return _n(nm, d, "VBN", "VSS", 0.55, k, 0.5)


def _rppd(nm, a, b, l):
    return (nm, "r", a, b, "VSS", "VSS", 0.5, round(l, 2), 1)


def _gain(p, rc, tail="tail", pair="pair", t="T1", tn="T", m=("M1", "M2")):
    """The rppd-loaded CML gain stage: pair m on tail t (node tn), loads R1/R2 from VDD, or with rc from node M that
    one shared resistor RC puts I x RC below VDD. Outputs QN (low when AP is high) and QP."""
    top = "M" if rc else "VDD"
    return ([_tail(t, tn, p[tail]), _n(m[0], "QN", "AP", tn, 0.55, p[pair]), _n(m[1], "QP", "AN", tn, 0.55, p[pair])]
            + ([_rppd("RC", "VDD", "M", p["rc"])] if rc else [])
            + [_rppd("R1", top, "QN", p["rl"]), _rppd("R2", top, "QP", p["rl"])])


def _followers(p):
    """NMOS source followers F1 (AP -> SP) and F2 (AN -> SN) with their VBN sinks S1/S2."""
    return [_n("F1", "VDD", "AP", "SP", round(p["wf"], 2), 2), _n("F2", "VDD", "AN", "SN", round(p["wf"], 2), 2),
            _tail("S1", "SP", p["sink"]), _tail("S2", "SN", p["sink"])]


def _out(p, a="O"):
    """The first inverter I1 (a -> O1) and the output stage I2 (O1 -> Z)."""
    return _inv("I1", a, "O1", round(p["i1n"], 2), round(p["i1p"], 2), 2) + _inv("I2", "O1", "Z", *OUT)


def cand_rpmos(p):
    """A: a resistor-loaded CML gain stage (the library's pair and rppd loads, straight from VDD) whose outputs
    QP/QN swing between VDD - I x R and VDD; a PMOS stage with its sources at VDD is biased by that lower level:
    P2 (gate QN) pulls O up, P1 (gate QP) feeds the NMOS diode N1 whose mirror N2 (k times N1) pulls O down. No
    device stack but the first pair's carries both a VGS and a VSG. Then two inverters."""
    return (_gain(p, rc=False)
            + [_p("P1", "W", "QP", "VDD", 1.0, p["pf"]), _p("P2", "O", "QN", "VDD", 1.0, p["pf"]),
               _n("N1", "W", "W", "VSS", round(p["wn"], 2), 2), _n("N2", "O", "W", "VSS", round(p["wn"] * p["k"], 2), 2)]
            + _out(p))


def cand_rcml(p):
    """A': a resistor-loaded CML gain stage (the library's pair and rppd loads) whose loads hang from a node M one
    shared resistor RC below VDD: its outputs QP/QN swing between M - I x R and M, M = VDD - I x RC with I the tail
    current, a level shift that follows no supply. The second stage, an NMOS pair with a PMOS mirror load (diode P1
    on X, mirror P2 on O), is biased for that lower common mode: its tail node and its drains keep their headroom at
    1.08 V. Then two inverters."""
    return (_gain(p, rc=True)
            + [_tail("T2", "T2", p["tail2"]), _n("K1", "X", "QP", "T2", 0.55, p["pair2"]),
               _n("K2", "O", "QN", "T2", 0.55, p["pair2"]),
               _p("P1", "X", "X", "VDD", round(p["wp"], 2), 2), _p("P2", "O", "X", "VDD", round(p["wp"], 2), 2)]
            + _out(p))


def _cda(p, a, b):
    """A complementary self-biased differential amplifier on inputs a (to B's side) and b (to O's side): NMOS
    pair A1/A2 on tail TA, PMOS pair B1/B2 on tail TB, both tails' gates on the B node."""
    return [_n("A1", "B", a, "TN", round(p["wan"], 2), 2), _n("A2", "O", b, "TN", round(p["wan"], 2), 2),
            _p("B1", "B", a, "TP", round(p["wap"], 2), 2), _p("B2", "O", b, "TP", round(p["wap"], 2), 2),
            _n("TA", "TN", "B", "VSS", round(p["wtn"], 2), 2), _p("TB", "TP", "B", "VDD", round(p["wtp"], 2), 2)]


def cand_rcda(p):
    """E: the resistor-loaded CML gain stage of A (loads under the shared resistor RC, outputs QP/QN a fixed
    I x RC below VDD) drives the complementary self-biased amplifier of B directly: the gain stage both shifts
    and amplifies, so the amplifier sees a large swing; then two inverters."""
    return _gain(p, rc=True) + _cda(p, "QP", "QN") + _out(p)


def cand_shift(p):
    """B: NMOS source followers shift each input down by their VGS, which follows no supply; a complementary
    self-biased differential amplifier (NMOS and PMOS pairs on the shifted inputs, both tails biased from its own
    B node) converts around mid-rail; then two inverters."""
    return _followers(p) + _cda(p, "SP", "SN") + _out(p)


def cand_ota(p):
    """D: NMOS source followers shift each input down by their VGS (no supply in it); a PMOS pair takes the
    shifted inputs, its tail PT mirrored from a PMOS diode PB that an NMOS on VBN feeds. Its tail keeps
    VGS(follower) + S/2 - VSG(pair) of headroom, which the NMOS and PMOS thresholds set, not VDD. The pair's NMOS
    mirror load (diode N1 on the SP side, N2 on O) gives one rail-to-rail node O; then two inverters."""
    return (_followers(p)
            + [_tail("BN", "VBP", p["bias"]), _p("PB", "VBP", "VBP", "VDD", 1.0, 2),
             _p("PT", "TP", "VBP", "VDD", 1.0, 2 * p["tail"]),
             _p("Q1", "W", "SP", "TP", round(p["wq"], 2), p["pair"]), _p("Q2", "O", "SN", "TP", round(p["wq"], 2), p["pair"]),
               _n("N1", "W", "W", "VSS", round(p["wn"], 2), 2), _n("N2", "O", "W", "VSS", round(p["wn"], 2), 2)]
            + _out(p))


def cand_tia(p):
    """F: NMOS source followers shift the inputs down by their VGS; a PMOS pair (tail PT mirrored from PB, fed by
    BN on VBN) steers its tail current into the inputs of two shunt-feedback inverters (G1/G2, each with an rppd
    RF from output to input), whose inputs sit at the inverter's own switching point; sinks K1/K2 (VBN) take half
    the tail from each input, so each output swings I x RF / 2 either side of that point; the next inverter, of
    the same kind, switches at that same point at every corner. Then two inverters from E1."""
    half = max(1, int(p["tail"] * p["split"]))
    return (_followers(p)
            + [_tail("BN", "VBP", 2), _p("PB", "VBP", "VBP", "VDD", 1.0, 2),
             _p("PT", "TP", "VBP", "VDD", 1.0, p["tail"]),
             _p("Q1", "D1", "SP", "TP", round(p["wq"], 2), p["pair"]), _p("Q2", "D2", "SN", "TP", round(p["wq"], 2), p["pair"]),
             _tail("K1", "D1", half), _tail("K2", "D2", half),
             _rppd("RF1", "E1", "D1", p["rf"]), _rppd("RF2", "E2", "D2", p["rf"])]
            + _inv("G1", "D1", "E1", round(p["gn"], 2), round(p["gp"], 2), 2)
            + _inv("G2", "D2", "E2", round(p["gn"], 2), round(p["gp"], 2), 2)
            + _out(p, "E1"))


def cand_rfd(p):
    """A2: the resistor-loaded CML gain stage of A (outputs QP/QN a fixed I x RC below VDD), then C's fully
    differential core on QP/QN: its pair, biased for that lower common mode, keeps its headroom at 1.08 V, and it
    sees the gain stage's larger swing; latch and inverters as C."""
    ren = {"AP": "QP", "AN": "QN"}
    return (_gain(p, rc=True, tail="tail0", pair="pair0", t="T0", tn="T0", m=("M3", "M4"))
            + [(nm, k, d, ren.get(g, g), s_, b, w, l, f) for nm, k, d, g, s_, b, w, l, f in cand_fd(p)])


def cand_fd(p):
    """C: today's fully differential core (PMOS diode loads X/Y, each mirrored to a pull-up of one output and, via
    an NMOS mirror, the pull-down of the other: O and OB in antiphase), cross-coupled PMOS across X/Y and a
    cross-coupled inverter latch (L1/L2) on O1/O1B restoring both halves; Z from O1 through the output stage."""
    g, gn, xc = p["group"], p["group_n"], p["xc"]
    dv = [_tail("T1", "T", p["tail"]), _n("M1", "X", "AP", "T", 0.55, p["pair"]),
          _n("M2", "Y", "AN", "T", 0.55, p["pair"]),
          _p("P1", "X", "X", "VDD", 1.0, g), _p("P3", "O", "X", "VDD", 1.0, g), _p("P6", "WB", "X", "VDD", 1.0, g),
          _p("P2", "Y", "Y", "VDD", 1.0, g), _p("P4", "W", "Y", "VDD", 1.0, g), _p("P5", "OB", "Y", "VDD", 1.0, g),
          _n("N1", "W", "W", "VSS", 0.9, gn), _n("N2", "O", "W", "VSS", 0.9, gn),
          _n("N3", "WB", "WB", "VSS", 0.9, gn), _n("N4", "OB", "WB", "VSS", 0.9, gn)]
    if xc:
        dv += [_p("C1", "X", "Y", "VDD", 1.0, xc), _p("C2", "Y", "X", "VDD", 1.0, xc)]
    dv += _inv("I1", "O", "O1", round(p["i1n"], 2), round(p["i1p"], 2), 2)
    dv += _inv("J1", "OB", "O1B", round(p["i1n"], 2), round(p["i1p"], 2), 2)
    if p["latch"] > 0:
        dv += _inv("L1", "O1", "O1B", 0.3, round(p["latch"], 2), 1) + _inv("L2", "O1B", "O1", 0.3, round(p["latch"], 2), 1)
    return dv + _inv("I2", "O1", "Z", *OUT)


# today's core as the reference row: uxel_cml2c_2's sizes (uxel.cml2c) in fd_latch's terms; also fd_latch's base
_C2 = cml2c.CELLS["uxel_cml2c_2"]
REFERENCE = ("fd_latch", {**cml2c.FD_CORE, "i1n": _C2["inv1"][0], "i1p": _C2["inv1"][1], "latch": _C2["latch"][1]})

# name: (generator, node roles, {size: (lo, hi, integer?)}, hand-picked base)
CANDIDATES = {
    "rcml_pmos": (cand_rpmos, {"T": "tail", "QN": "drain", "QP": "drain", "W": "gate", "O": "out", "O1": "inv",
                               "Z": "z"},
                  {"tail": (6, 14, True), "pair": (8, 20, True), "rl": (4.0, 10.0, False), "pf": (2, 12, True),
                   "wn": (0.3, 1.5, False), "k": (1.0, 2.5, False), "i1n": (0.3, 1.0, False), "i1p": (0.5, 1.6, False)},
                  {"tail": 8, "pair": 16, "rl": 8.0, "pf": 8, "wn": 0.6, "k": 1.5, "i1n": 0.5, "i1p": 0.9}),
    "rcml_ota": (cand_rcml, {"T": "tail", "M": "tail", "QN": "drain", "QP": "drain", "T2": "tail", "X": "drain",
                             "O": "out", "O1": "inv", "Z": "z"},
                 {"tail": (6, 16, True), "pair": (4, 20, True), "rl": (2.0, 9.0, False), "rc": (0.5, 4.0, False),
                  "tail2": (4, 14, True), "pair2": (2, 10, True), "wp": (0.5, 2.0, False), "i1n": (0.3, 1.0, False),
                  "i1p": (0.5, 1.6, False)},
                 {"tail": 10, "pair": 8, "rl": 4.0, "rc": 2.0, "tail2": 8, "pair2": 6, "wp": 1.0, "i1n": 0.5,
                  "i1p": 0.9}),
    "shift_cda": (cand_shift, {"SP": "drain", "SN": "drain", "TN": "tail", "TP": "tail", "B": "gate", "O": "out",
                               "O1": "inv", "Z": "z"},
                  {"wf": (0.5, 3.0, False), "sink": (2, 8, True), "wan": (0.3, 2.0, False), "wap": (0.5, 3.0, False),
                   "wtn": (0.5, 4.0, False), "wtp": (1.0, 6.0, False), "i1n": (0.3, 1.0, False), "i1p": (0.5, 1.6, False)},
                  {"wf": 1.5, "sink": 3, "wan": 0.8, "wap": 1.6, "wtn": 2.0, "wtp": 4.0, "i1n": 0.5, "i1p": 0.9}),
    "shift_ota": (cand_ota, {"SP": "drain", "SN": "drain", "TP": "tail", "VBP": "gate", "W": "gate", "O": "out",
                             "O1": "inv", "Z": "z"},
                  {"wf": (0.5, 3.0, False), "sink": (2, 8, True), "bias": (1, 3, True), "tail": (2, 8, True),
                   "wq": (0.5, 2.0, False), "pair": (2, 8, True), "wn": (0.3, 1.5, False), "i1n": (0.3, 1.0, False),
                   "i1p": (0.5, 1.6, False)},
                  {"wf": 1.5, "sink": 3, "bias": 2, "tail": 4, "wq": 1.0, "pair": 4, "wn": 0.6, "i1n": 0.5, "i1p": 0.9}),
    "rcml_cda": (cand_rcda, {"T": "tail", "M": "tail", "QN": "drain", "QP": "drain", "TN": "tail", "TP": "tail",
                             "B": "gate", "O": "out", "O1": "inv", "Z": "z"},
                 {"tail": (6, 16, True), "pair": (6, 20, True), "rl": (2.0, 9.0, False), "rc": (0.5, 4.0, False),
                  "wan": (0.3, 2.0, False), "wap": (0.5, 3.0, False), "wtn": (0.5, 4.0, False), "wtp": (1.0, 6.0, False),
                  "i1n": (0.3, 1.0, False), "i1p": (0.5, 1.6, False)},
                 {"tail": 10, "pair": 14, "rl": 5.0, "rc": 1.5, "wan": 0.6, "wap": 1.6, "wtn": 1.5, "wtp": 4.0,
                  "i1n": 0.5, "i1p": 0.9}),
    "shift_tia": (cand_tia, {"SP": "drain", "SN": "drain", "TP": "tail", "VBP": "gate", "D1": "drain", "D2": "drain",
                             "E1": "out", "E2": "out", "O1": "inv", "Z": "z"},
                  {"wf": (0.5, 3.0, False), "sink": (2, 8, True), "tail": (2, 12, True), "split": (0.3, 0.7, False),
                   "wq": (0.5, 2.0, False), "pair": (2, 10, True), "rf": (1.0, 12.0, False), "gn": (0.3, 1.2, False),
                   "gp": (0.5, 2.0, False), "i1n": (0.3, 1.0, False), "i1p": (0.5, 1.6, False)},
                  {"wf": 1.5, "sink": 4, "tail": 6, "split": 0.5, "wq": 1.0, "pair": 6, "rf": 6.0, "gn": 0.5,
                   "gp": 0.9, "i1n": 0.5, "i1p": 0.9}),
    "rcml_fd": (cand_rfd, {"T0": "tail", "M": "tail", "QN": "drain", "QP": "drain", "T": "tail", "X": "drain",
                           "Y": "drain", "W": "gate", "WB": "gate", "O": "out", "OB": "out", "O1": "inv", "O1B": "inv",
                           "Z": "z"},
                {"tail0": (6, 16, True), "pair0": (6, 20, True), "rl": (2.0, 9.0, False), "rc": (0.5, 3.0, False),
                 "tail": (6, 22, True), "pair": (4, 12, True), "group": (2, 5, True), "group_n": (2, 5, True),
                 "xc": (0, 1, True), "i1n": (0.3, 1.0, False), "i1p": (0.5, 1.6, False), "latch": (0.0, 0.9, False)},
                {"tail0": 10, "pair0": 14, "rl": 5.0, "rc": 1.2, "tail": 12, "pair": 8, "group": 3, "group_n": 3,
                 "xc": 1, "i1n": 0.4, "i1p": 0.7, "latch": 0.45}),
    "fd_latch": (cand_fd, {"T": "tail", "X": "drain", "Y": "drain", "W": "gate", "WB": "gate", "O": "out",
                           "OB": "out", "O1": "inv", "O1B": "inv", "Z": "z"},
                 {"tail": (14, 30, True), "pair": (6, 14, True), "group": (2, 6, True), "group_n": (2, 6, True),
                  "xc": (0, 2, True), "i1n": (0.3, 1.0, False), "i1p": (0.5, 1.6, False), "latch": (0.0, 0.9, False)},
                 REFERENCE[1]),
}


def netlist(cand, p, scale, rcaps):
    """The candidate's .subckt (named after it) with a lumped capacitor on each internal node."""
    gen, roles, _, _ = CANDIDATES[cand]
    out = [f"* {cand} {json.dumps(p, sort_keys=True)}, caps x{scale:g}",
           f".subckt {cand} AP AN Z VBN VDD VSS"]
    for nm, k, d, g, s, b, w, l, f in gen(p):
        if k == "r":
            out.append(f"X{nm} {d} {g} {s} rppd w={w:g}u l={l:g}u b=0 m=1")
        else:
            out.append(f"X{nm} {d} {g} {s} {b} sg13_lv_{k}mos w={w * f:.3f}u l={l:g}u ng={f} m=1")
    for node, role in sorted(roles.items()):
        out.append(f"C{node} {node} VSS {rcaps[role] * scale:.3f}f")
    return "\n".join(out + [".ends"]) + "\n"


# ---- the winner's xschem schematic ------------------------------------------------------------------------
FRONTEND = HERE / "cml2c_frontend"
_SYM = {"n": "sg13g2_pr/sg13_lv_nmos.sym", "p": "sg13g2_pr/sg13_lv_pmos.sym", "r": "sg13g2_pr/rppd.sym"}
_PINXY = {"n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
          "p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}, "r": {"P": (0, -30), "M": (0, 30)}}
PORTS = [("ipin", "AP"), ("ipin", "AN"), ("opin", "Z"), ("ipin", "VBN"), ("iopin", "VDD"), ("iopin", "VSS")]


def schematic_text(cand, p):
    """xschem 3.4 schematic of the candidate at sizes p: the kit's symbols, nets joined by lab_pin labels."""
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    k = 0
    for i, (nm, kind, d, g, s_, b, w, l, f) in enumerate(CANDIDATES[cand][0](p)):
        x, y = 200 * (i % 6), 200 * (i // 6)
        if kind == "r":
            attr = (f"name={nm} w={w:g}e-6 l={l:g}e-6 model=rppd body={s_} spiceprefix=X b=0 m=1 "
                    f"value={tech.rppd_r(w, l):.1f}")
            nets = {"P": d, "M": g}
        else:
            attr = f"name={nm} l={l:g}u w={w * f:.3f}u ng={f} m=1 model=sg13_lv_{kind}mos spiceprefix=X"
            nets = {"D": d, "G": g, "S": s_, "B": b}
        out.append(f"C {{{_SYM[kind]}}} {x} {y} 0 0 {{{attr}}}")
        for pin, net in nets.items():
            dx, dy = _PINXY[kind][pin]
            k += 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{k} sig_type=std_logic lab={net}}}")
    for j, (sym, net) in enumerate(PORTS):
        out.append(f"C {{{sym}.sym}} -400 {60 * j} 0 0 {{name=p{j + 1} lab={net}}}")
    return "\n".join(out) + "\n"


def rank(f):
    """The winner's rule, best first: corners at S = 150 mV caps x1.5, then at 300 mV x1.5, then at 150 mV x1,
    then the lower tt delay (S = 300 mV, x1.5), then the lower tt current."""
    ps, tt = f["passing"], f["tt"].get(key(1.5, 300), {})
    return (ps.get(key(1.5, 150), -1), ps.get(key(1.5, 300), -1), ps.get(key(1, 150), -1),
            -(tt.get("delay_ps") or 1e9), -(tt.get("current_ua") or 1e9))


def pick_winner(cands):
    """(candidate, label) of the best fully run sizing by rank(); every condition must have been run."""
    full_ = [(rank(f), c, lab) for c, labs in cands.items() for lab, f in labs.items()
             if all(key(s_, a) in f["passing"] for s_ in SCALES for a in AMPS)]
    if not full_:
        return None
    r, c, lab = max(full_)
    return {"candidate": c, "label": lab}


def write_frontend(data):
    """bench/cml2c_frontend/<winner>.sch, and its xschem netlist beside it (<winner>.spice)."""
    from uxel import schematic
    w = data["winner"]
    f = data["candidates"][w["candidate"]][w["label"]]
    FRONTEND.mkdir(exist_ok=True)
    sch = FRONTEND / f"{w['candidate']}.sch"
    sch.write_text(schematic_text(w["candidate"], f["sizes"]))
    net = schematic.netlist(w["candidate"], sch, tech.BUILD / "study" / "frontend")
    text = net.read_text().replace(str(sch.resolve()), f"bench/cml2c_frontend/{sch.name}")
    (FRONTEND / net.name).write_text(text)
    return sch, FRONTEND / net.name


# ---- area estimate -------------------------------------------------------------------------------------------
def _raw_area(devs):
    """Drawn area of the devices alone (um2): a MOS of f fingers (f + 1) contacted pitches of 0.47 um plus its
    gate lengths, by its finger width plus 0.62 um of contact and gate pads; an rppd its length plus two 0.86 um
    heads, by its width plus 0.6 um."""
    a = 0.0
    for nm, k, d, g, s, b, w, l, f in devs:
        a += (l + 1.72) * (w + 0.6) if k == "r" else (f * (l + 0.47) + 0.47) * (w + 0.62)
    return a


def area_factor():
    """The layout's area over the devices' drawn area in uxel_cml2c_2 (frame, guard ring, taps, routing)."""
    from uxel import datasheet
    gds = tech.BUILD / "uxel_cml2c_2" / "uxel_cml2c_2.gds"
    if not gds.exists():
        raise SystemExit(f"FAIL {gds}: missing; run: python3 -m uxel.flow check --steps pex uxel_cml2c_2")
    w, h = datasheet.size(gds)
    return w * h / _raw_area(cml2c.devices("uxel_cml2c_2")), w * h


# ---- runs ------------------------------------------------------------------------------------------------------
def _one(args):
    cand, label, p, scale, amp, cor_t, rcaps = args
    d = tech.BUILD / "study" / cand / label / f"x{scale:g}_{amp}"
    d.mkdir(parents=True, exist_ok=True)
    net = d / f"{cand}.spice"
    text = netlist(cand, p, scale, rcaps)
    if not net.exists() or net.read_text() != text:
        net.write_text(text)
    try:
        w, vdd = pvt.simulate(cand, cor_t, net, amp, d / pvt._tag(cor_t))
    except Exception as e:  # report, keep going
        return args[1:6], (False, f"simulation failed: {e}", {}), None
    ok, why, figs = pvt.judge(w, vdd, ["z"])
    from uxel.sim import tmean
    m = w["t"] > len(pvt.SETTLE) * pvt.BIT
    return args[1:6], (ok, why, figs), tmean(w["t"], w["i"], m) * 1e6


def _random(cand, r):
    p = {}
    for k, (lo, hi, integer) in CANDIDATES[cand][2].items():
        p[k] = r.randint(lo, hi) if integer else round(r.uniform(lo, hi), 2)
    return p


def _nudge(cand, p, r):
    """Two of p's sizes moved by a factor of 0.75..1.33 (integers by at least one step), kept in their ranges."""
    q = dict(p)
    for k in r.sample(sorted(CANDIDATES[cand][2]), 2):
        lo, hi, integer = CANDIDATES[cand][2][k]
        v = q[k] * r.uniform(0.75, 1.33)
        if integer:
            v = int(round(v))
            if v == q[k]:
                v += r.choice((-1, 1))
        q[k] = min(hi, max(lo, round(v, 2) if not integer else v))
    return q


def margin(verdict, vdd):
    """How well one corner passes (1 at best) or how badly it fails (below 0): the least of the run levels'
    distance to 90/10 % (in units of 10 % of VDD), the duty cycle's to 50 +/- 5 % (in units of 5 %), and
    -1 - the share of wrong edges when edges are missed; a wrong bit counts -1."""
    ok, why, figs = verdict
    z = figs.get("Z", {})
    if not z:
        return -2.0
    if z.get("edges_wrong"):
        return -1.0 - z["edges_wrong"] / max(1, z["edges"])
    # a level or duty that was not measured counts as a failure (-1), not as a margin
    m = [(z["ones_reach_v"] / vdd - 0.9) / 0.1 if z.get("ones_reach_v") is not None else -1.0,
         (0.1 - z["zeros_reach_v"] / vdd) / 0.1 if z.get("zeros_reach_v") is not None else -1.0,
         (5 - abs(z["duty_pct"] - 50)) / 5 if z.get("duty_pct") is not None else -1.0]
    if z.get("bits_wrong"):
        m.append(-1.0)
    return min(1.0, min(m))


def key(scale, amp):
    return f"x{scale:g}_{amp}"


def figures(cand, p, got, cur, fac):
    """The study's figures of one sizing from its runs: per condition (caps scale, S) the corners passed, the
    failures, the tt delay (worst edge, tt 1.20 V 25 C) and the tt supply current; devices and area estimate."""
    devs = CANDIDATES[cand][0](p)
    res = {"sizes": p, "devices": len(devs), "fingers": sum(d[8] for d in devs),
           "area_um2": round(_raw_area(devs) * fac, 1), "passing": {}, "fails": {}, "tt": {}}
    for (scale, amp), runs in got.items():
        k = key(scale, amp)
        res["passing"][k] = sum(v[0] for v in runs.values())
        res["fails"][k] = {pvt.corner_name(c): v[1] for c, v in runs.items() if not v[0]}
        tt = runs.get(TT)
        i = cur.get((scale, amp))
        res["tt"][k] = {"delay_ps": tt[2].get("Z", {}).get("worst_delay_ps") if tt else None,
                        "current_ua": None if i is None else round(i, 1)}
    return res


def evaluate(cand, sizings, corners, conds, rcaps, jobs):
    """Every (label, sizes) of sizings at every corner and condition (caps scale, S), in one pool:
    {label: ({(scale, S): {corner: verdict}}, {(scale, S): tt supply current in uA})}."""
    todo = [(cand, lab, sizes, s, a, c, rcaps) for lab, sizes in sizings for s, a in conds for c in corners]
    out = {lab: (defaultdict(dict), {}) for lab, _ in sizings}
    with ProcessPoolExecutor(jobs) as ex:
        for (lab, _p, s, a, c), verdict, i in ex.map(_one, todo):
            out[lab][0][(s, a)][c] = verdict
            if c == TT:
                out[lab][1][(s, a)] = i
    return out


def _load():
    return json.loads(REPORT.read_text()) if REPORT.exists() else {"candidates": {}}


def _update(fn):
    """Read the report, apply fn to it and write it back, under a lock: searches of several candidates may run
    side by side."""
    import fcntl
    (tech.BUILD / "study").mkdir(parents=True, exist_ok=True)
    with open(tech.BUILD / "study" / "report.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        data = _load()
        fn(data)
        _save(data)


def _save(data):
    data["written_by"] = "bench/cml2c_study.py"
    data["winner"] = pick_winner(data.get("candidates", {}))
    data["roles"] = {c: CANDIDATES[c][1] for c in data.get("candidates", {})}
    data["commit"] = pvt.commit()
    REPORT.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    write_page(data)


def search(cand, runs, jobs):
    """RUNS sizings of cand on the SCREEN corners at S = 150 mV, caps x1.5: the base, then two thirds of RUNS
    drawn uniformly in the ranges, then the rest each the best so far with two sizes nudged (_nudge); all from
    random.Random(SEEDS[cand]). Ranked by corners passed, then the mean margin."""
    head = pvt.commit()
    caps, rc = extraction_caps()
    fac, _ = area_factor()
    r = random.Random(SEEDS[cand])
    n_rand = max(1, (2 * runs) // 3)
    rows = []

    def score(row):
        return (row["screen_passing"], row["margin"])

    def run_batch(draws):
        res = evaluate(cand, [(f"s{len(rows) + i:02d}", p) for i, p in enumerate(draws)], SCREEN, [(1.5, 150)], rc,
                       jobs)
        for i, p in enumerate(draws):
            lab = f"s{len(rows):02d}"
            g = res[lab][0][(1.5, 150)]
            i_ua = res[lab][1].get((1.5, 150))
            n = sum(v[0] for v in g.values())
            mg = sum(margin(v, c[1]) for c, v in g.items()) / len(g)
            d = g[TT][2].get("Z", {}).get("worst_delay_ps")
            devs = CANDIDATES[cand][0](p)
            row = {"draw": len(rows), "sizes": p, "screen_passing": n, "margin": round(mg, 3), "tt150_delay_ps": d,
                   "tt150_current_ua": None if i_ua is None else round(i_ua, 1),
                   "area_um2": round(_raw_area(devs) * fac, 1),
                   "fails": {pvt.corner_name(c): v[1][:120] for c, v in g.items() if not v[0]}}
            rows.append(row)
            print(f"{cand} draw {row['draw']:2d}: {n}/{len(SCREEN)} screen corners, margin {row['margin']}, tt delay "
                  f"{d} ps, {row['tt150_current_ua']} uA, {row['area_um2']} um2  {json.dumps(p)}", flush=True)

    run_batch([dict(CANDIDATES[cand][3])] + [_random(cand, r) for _ in range(n_rand - 1)])
    while len(rows) < runs:
        best = max(rows, key=score)
        run_batch([_nudge(cand, best["sizes"], r)])
    best = max(rows, key=score)
    _update(lambda data: data.setdefault("search", {}).__setitem__(cand, {
        "seed": SEEDS[cand], "runs": runs, "screen": [pvt.corner_name(c) for c in SCREEN], "rows": rows,
        "best": best["draw"], "date": time.strftime("%Y-%m-%d"), "commit": head,
        "command": f"python3 bench/cml2c_study.py search {cand} --runs {runs}"}))
    print(f"{cand}: best draw {best['draw']}: {json.dumps(best['sizes'])}")
    return best


def full(cand, sizes, label, jobs):
    head = pvt.commit()
    caps, rc = extraction_caps()
    fac, _ = area_factor()
    conds = [(s, a) for s in SCALES for a in AMPS]
    got, cur = evaluate(cand, [(label, sizes)], cml2c.PVT45, conds, rc, jobs)[label]
    f = figures(cand, sizes, got, cur, fac)
    f["date"] = time.strftime("%Y-%m-%d")
    f["commit"] = head
    f["command"] = f"python3 bench/cml2c_study.py full {cand} --label {label} --sizes '{json.dumps(sizes, sort_keys=True)}'"

    def put(data):
        data.update({"caps_ff": caps, "role_caps_ff": rc, "area_factor": round(fac, 3), "criterion": pvt.criterion()})
        data.setdefault("candidates", {}).setdefault(cand, {})[label] = f
    _update(put)
    tt = f["tt"][key(1.5, 300)]
    print(f"{cand} {label}: " + ", ".join(f"{k} {v}/45" for k, v in f["passing"].items())
          + f"; tt delay {tt['delay_ps']} ps, {tt['current_ua']} uA (x1.5, 300 mV), {f['devices']} devices, "
          f"{f['area_um2']} um2")
    return f


TITLES = {
    "rcml_pmos": "A: CML gain stage (rppd loads from VDD), then PMOS common-source devices at VDD with an NMOS mirror",
    "fd_latch": "C: today's fully differential core (PMOS diode loads, three mirrors a side, cross-coupled PMOS), "
                "latch on O1/O1B",
    "rcml_fd": "A2: CML gain stage (rppd loads under a shared resistor RC: a fixed I x RC shift), then C's core",
    "rcml_ota": "A': CML gain stage with the RC shift, then an NMOS pair with a PMOS mirror load",
    "rcml_cda": "E: CML gain stage with the RC shift, then a complementary self-biased amplifier",
    "shift_cda": "B: NMOS source-follower shift (VGS), then a complementary self-biased amplifier",
    "shift_ota": "D: NMOS source-follower shift, then a PMOS pair (tail mirrored from VBN) with an NMOS mirror load",
    "shift_tia": "F: NMOS source-follower shift, PMOS pair steering into two shunt-feedback inverters",
}
BEGIN, END = "<!-- cml2c_study: begin -->", "<!-- cml2c_study: end -->"
SIZING = tech.ROOT / "docs" / "cml2c_sizing.md"


def screen_check(data):
    """{candidate: (search's failing screen corners, full run's failing screen corners)} for each candidate whose
    search best was also run in full as 'best': the full run, made separately, must fail exactly the screen corners
    (S = 150 mV, caps x1.5) that the search's run of the same sizing failed."""
    out = {}
    for cand, sr in data.get("search", {}).items():
        f = data.get("candidates", {}).get(cand, {}).get("best")
        if not f:
            continue
        row = sr["rows"][sr["best"]]
        full_fails = set(f["fails"][key(1.5, 150)]) & set(sr["screen"])
        out[cand] = (sorted(row["fails"]), sorted(full_fails), row["sizes"] == f["sizes"])
    return out


def render(data):
    """The study's block of docs/cml2c_sizing.md, from the JSON report alone."""
    out = [BEGIN, "",
           f"Written by `bench/cml2c_study.py` from `docs/cml2c_study.json` (commit {data.get('commit')}); do not edit "
           "between the markers. Each candidate is a schematic netlist of the kit's devices plus one lumped "
           "capacitor on every internal node, judged by `bench/pvt45_cml2c.py`'s criterion (its docstring: 45 "
           "corners, 5 Gb/s, 20 fF, every run to 90/10 % of VDD, every bit decoded, duty 50 +/- 5 % on a final 1010, "
           "50 ps input edges, resistor corner by the NMOS letter). Output stage of every candidate: one inverter of "
           "sg13g2_buf_2's output size (4 x 0.37/0.56 um).", "",
           "Node capacitors (x1), from the Magic extraction of uxel_cml2c_2 (every capacitor touching the net, summed; "
           "of two symmetric nets the larger); a candidate's node takes the value of its role:", "",
           "| role | nets in uxel_cml2c_2 | x1 (fF) |", "|---|---|---|"]
    for r, v in data.get("role_caps_ff", {}).items():
        out.append(f"| {ROLE_TEXT[r].split(' (')[0]} | {', '.join(ROLES[r])} | {v:.2f} |")
    if "vth" in data:
        v = data["vth"]
        out += ["", f"Headroom arithmetic: |VGS| of a 1/0.13 um device at 10 and 50 uA (|VDS| 0.6 V), from `{v['command']}` "
                f"(commit {v['commit']}, {v['date']}):", "",
                "| MOS corner | temp (C) | NMOS VGS 10 / 50 uA (V) | PMOS VSG 10 / 50 uA (V) | NMOS VGS + PMOS VSG at 10 uA (V) |",
                "|---|---|---|---|---|"]
        for m, t, n10, n50, p10, p50 in v["rows"]:
            out.append(f"| {m} | {t} | {n10:.3f} / {n50:.3f} | {p10:.3f} / {p50:.3f} | {n10 + p10:.3f} |")
    out += ["", f"Area estimate: the devices' drawn area (contacted pitch, pads, rppd heads) times {data.get('area_factor')}, "
            "uxel_cml2c_2's layout area over its own devices' drawn area.", "",
            "Searches (S = 150 mV, caps x1.5, on the screen corners " + ", ".join(
                next(iter(data.get("search", {}).values()), {}).get("screen", [])) + "):", "",
            "| candidate | seed | runs | best draw | screen corners passed | its tt delay at 150 mV (ps) | run |",
            "|---|---|---|---|---|---|---|"]
    for c, sr in data.get("search", {}).items():
        b = sr["rows"][sr["best"]]
        run = (f"{sr['commit']} {sr['date']}" if sr.get("commit") else
               f"{sr['date']}, commit not recorded (a working tree before c37e876)")
        out.append(f"| {c} | {sr['seed']} | {sr['runs']} | {sr['best']} | {b['screen_passing']} of {len(sr['screen'])} "
                   f"| {b['tt150_delay_ps'] if b['tt150_delay_ps'] is not None else 'edges missed'} | {run} |")
    out += ["", "The full run of each search's best sizing (label best), made separately, fails exactly the screen corners "
            "that its search run failed (tests/test_cml2c_study.py compares them).", "",
            "Full criterion, 45 corners each (corners passed); tt delay (worst edge, tt 1.20 V 25 C) and supply current "
            "(tt, 5 Gb/s, the cell's own VDD) at S = 300 mV, caps x1.5:", "",
            "| candidate | sizing | S=150 mV x1 | S=150 mV x1.5 | S=300 mV x1 | S=300 mV x1.5 | tt delay (ps) | "
            "tt current (uA) | devices | area est. (um2) | run |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cand, labs in data.get("candidates", {}).items():
        for lab, f in labs.items():
            ps = f["passing"]
            tt = f["tt"].get(key(1.5, 300), {})
            out.append(f"| {TITLES.get(cand, cand)} | {lab} | " + " | ".join(
                str(ps.get(k, "-")) for k in (key(1, 150), key(1.5, 150), key(1, 300), key(1.5, 300)))
                + f" | {'edges missed' if tt.get('delay_ps') is None else tt['delay_ps']} | {tt.get('current_ua')} | "
                f"{f['devices']} | {f['area_um2']} | "
                f"{f.get('commit')} {f.get('date')} |")
    w = data.get("winner")
    if w:
        f = data["candidates"][w["candidate"]][w["label"]]
        out += ["", f"Winner by the rule of `rank()` (corners at S = 150 mV x1.5, then at 300 mV x1.5, then at 150 mV x1, "
                f"then the tt delay): **{w['candidate']} {w['label']}**, sizes `{json.dumps(f['sizes'], sort_keys=True)}`; "
                f"its schematic is bench/cml2c_frontend/{w['candidate']}.sch."]
    out += ["", END]
    return "\n".join(out) + "\n"


def write_page(data, path=SIZING):
    """Replace the block between BEGIN and END in docs/cml2c_sizing.md (appended if absent) by render(data)."""
    text = path.read_text()
    block = render(data)
    if BEGIN in text and END in text:
        a, b = text.index(BEGIN), text.index(END) + len(END) + 1
        text = text[:a] + block + text[b:]
    else:
        text = text.rstrip("\n") + "\n\n" + block
    path.write_text(text)


def page_block(path=SIZING):
    text = path.read_text()
    if BEGIN not in text or END not in text:
        return None
    return text[text.index(BEGIN):text.index(END) + len(END) + 1]


VTH_CORNERS = [("ss", -40), ("ss", 125), ("sf", -40), ("fs", -40), ("tt", 25), ("sf", 125), ("fs", 125), ("ff", -40),
               ("ff", 125)]


def vth_table():
    """|VGS| at which a 1/0.13 um sg13_lv_nmos / _pmos carries 10 and 50 uA (|VDS| = 0.6 V), per MOS corner and
    temperature: the headroom arithmetic of docs/cml2c_sizing.md. Rows of (corner, temp, n10, n50, p10, p50) in V."""
    import subprocess
    from uxel import sim
    d = tech.BUILD / "study" / "vth"
    d.mkdir(parents=True, exist_ok=True)
    sim.spiceinit(d)
    k = tech.kit_tech() / "ngspice" / "models"
    rows = []
    for m, t in VTH_CORNERS:
        deck = [f"* vgs at 10 and 50 uA, {m} {t} C", f".lib {k / 'cornerMOSlv.lib'} mos_{m}", f".temp {t}",
                "VD d 0 0.6", "VG g 0 0", "XN d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
                "VDP dp 0 -0.6", "VGP gp 0 0", "XP dp gp 0 0 sg13_lv_pmos w=1u l=0.13u ng=1 m=1", ".control",
                "dc VG 0 1.3 0.001", "let idn = -i(VD)", "meas dc n10 when idn=10u", "meas dc n50 when idn=50u",
                "dc VGP 0 -1.3 -0.001", "let idp = i(VDP)", "meas dc p10 when idp=10u", "meas dc p50 when idp=50u",
                "quit", ".endc", ".end"]
        (d / "vth.cir").write_text("\n".join(deck) + "\n")
        r = subprocess.run([str(tech.tool("ngspice")), "-b", "vth.cir"], cwd=d, capture_output=True, text=True,
                           timeout=120, env=tech.kit_env())
        # ngspice exits 0 after an aborted sweep or a failed command: its log is judged too
        log = d / "vth.log"
        log.write_text(r.stdout + r.stderr)
        if r.returncode:
            raise SystemExit(f"FAIL {log}: ngspice exit {r.returncode}")
        try:
            sim.ngspice_failed("vth", log)
        except tech.FlowError as e:
            raise SystemExit(f"FAIL {log}: {e.cause}") from None
        got = dict(re.findall(r"^(n10|n50|p10|p50)\s*=\s*(\S+)", r.stdout, re.M))
        if len(got) != 4:
            raise SystemExit(f"FAIL {d / 'vth.cir'}: ngspice measured {sorted(got)} of n10 n50 p10 p50")
        rows.append((m, t) + tuple(abs(float(got[x])) for x in ("n10", "n50", "p10", "p50")))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=["caps", "vth", "search", "full", "render", "winner"])
    ap.add_argument("cand", nargs="?", help="one of " + ", ".join(CANDIDATES))
    ap.add_argument("--runs", type=int, default=RUNS)
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--sizes", help="JSON sizes (default: the search's best, else the base)")
    ap.add_argument("--label", default="best")
    a = ap.parse_args(argv)
    if a.what == "render":
        _update(lambda data: None)
        return 0
    if a.what == "winner":
        tech.kit()
        data = _load()
        if not data.get("winner"):
            print(f"FAIL {REPORT}: no sizing has run at every condition yet (bench/cml2c_study.py full CAND)")
            return 2
        for p in write_frontend(data):
            print(f"wrote {p}")
        return 0
    tech.kit()
    if a.what == "vth":
        head = pvt.commit()
        rows = vth_table()
        print("corner temp  NMOS VGS at 10 / 50 uA/um   PMOS VSG at 10 / 50 uA/um  (V, |VDS| 0.6 V, L 0.13 um)")
        for m, t, n10, n50, p10, p50 in rows:
            print(f"{m:6s} {t:4d}  {n10:.3f} / {n50:.3f}              {p10:.3f} / {p50:.3f}")
        _update(lambda data: data.__setitem__("vth", {"commit": head, "date": time.strftime("%Y-%m-%d"),
                                                      "command": "python3 bench/cml2c_study.py vth",
                                                      "rows": [list(r[:2]) + [round(v, 3) for v in r[2:]]
                                                               for r in rows]}))
        return 0
    if a.what == "caps":
        caps, rc = extraction_caps()
        for n, v in sorted(caps.items()):
            print(f"{n:5s} {v:7.3f} fF")
        for r, v in rc.items():
            print(f"role {r:6s} {v:6.2f} fF  {ROLE_TEXT[r]}")
        print("area factor %.3f (uxel_cml2c_2 %.1f um2)" % area_factor())
        return 0
    if a.cand not in CANDIDATES:
        print(f"FAIL: unknown candidate {a.cand!r}; one of {', '.join(CANDIDATES)}")
        return 2
    if a.what == "search":
        search(a.cand, a.runs, a.jobs)
        return 0
    if a.sizes:
        sizes = json.loads(a.sizes)
    else:
        s = _load().get("search", {}).get(a.cand)
        sizes = s["rows"][s["best"]]["sizes"] if s else CANDIDATES[a.cand][3]
    full(a.cand, sizes, a.label, a.jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
