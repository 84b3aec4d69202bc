"""Bias and steering cells: generators (layout and schematic) and their family checks.

  uxel_bias_tail     IREF (25 uA drawn out of the pin) -> rppd-degenerated PMOS mirror 1:2 -> VBN diode
  uxel_bias_replica  half-scale replica of a uxel_cmlbuf_1 half circuit in a loop: swing = 0.3 * VDD
  uxel_isteer4       one tail unit steered to one of I0..I3 by S1, S0 (two NMOS switch levels); EN = 0 parks it

Layout: these cells need PMOS and NMOS tail-unit fingers (1.8 um, as every CML tail) in one cell. The full
frame NWell band (1.75..5.81) leaves NMOS fingers of at most about 1 um, and a tail unit of narrower
fingers does not track the CML tails over corners (4 x 0.9 um fingers against 2 x 1.8 um: +4.6 % at tt,
-3 % at ss). So these cells carry the NWell of the kit's upper (MX) row only, y 3.39..5.81 with the n-tap
under VDD (HalfWellFrame): PMOS in the upper row, NMOS tail-unit devices in the lower row. Lower-row N+
Activ keeps tech.N_KEEPOUT (0.61 um) from the left/right edges (a kit neighbour's NWell reaches up to 0.30 um
past its edge, NW.d 0.31 um). uxel_isteer4's lower-row NMOS (tail, park switch, switch tree) sit in a closed p+
guard ring (VSS) whose bottom side is the rail tap (_isteer4_ring).

This module is imported inside KLayout (layout.py) and by the flow: only the standard library at the top.
"""
import json
import math
from pathlib import Path

from uxel import tech

# ---- design facts -----------------------------------------------------------------------------------
TAIL_WF, TAIL_L = 1.8, 0.5          # one CML tail unit = 2 fingers of this (100 uA from the bench VBN)
NW_Y1, NW_Y2 = 3.39, 5.81           # the frame's top-row NWell (Frame nwell="top")
LOW_KEEPOUT = tech.N_KEEPOUT        # lower-row N+ Activ from the left/right edges (0.61)
Y_N = 0.50                          # Activ bottom of lower-row NMOS
Y_P = 4.30                          # Activ bottom of upper-row PMOS (its pSD clear of the n-tap)
PMOS_WF = 0.9                       # PMOS finger width (gate bar above, Metal1 5.40..5.66)
NMOS_LOGIC_WF = 0.7                 # top-zone NMOS (6.32..7.02: NW.d from the band, pSD.j from the tap)
Y_NT = 6.32                         # Activ bottom of top-zone NMOS (gate bar below)
Y_BUS = 3.10                        # Metal1 bus line centre between the lower-row gate bars and the VDD rail
Y_TOP_BUS = 5.99                    # Metal1 line centre above the PMOS gate bars
RPPD_W = 0.5
RSH_RPPD, RSH_RHIGH = 260.0, 1360.0

# uxel_bias_tail
IREF_UA = 25.0                      # drawn out of IREF
R_UNIT_TAIL = 4800.0                # rppd unit: R1 = 1 unit (25 uA), R2 = 2 units in parallel (50 uA)
# uxel_bias_replica
SWING_FRACTION = 0.3                # target single-ended swing = 0.3 * VDD (rhigh divider 12k : 28k)
R_DIV_TOP, R_DIV_BOT, R_OTA_TAIL = 12000.0, 28000.0, 15000.0
CMLBUF_LOAD_L = 6.73                # uxel_cmlbuf_1 load: rppd w 0.5 l 6.73 (3598 ohm)


rppd_r, rppd_l = tech.rppd_r, tech.rppd_l


def rhigh_r(w, l):
    return 160.0 / w + RSH_RHIGH * l / (w - 0.04)


def rhigh_l(w, r):
    return round((r - 160.0 / w) * (w - 0.04) / RSH_RHIGH, 2)


# ---- netlists (one source for schematic and documentation) ------------------------------------------
# (kind, name, nets, params); kinds nmos/pmos: nets D G S B; rppd/rhigh: nets P M, body VSS
def devices(cell):
    if cell == "uxel_bias_tail":
        lu = rppd_l(RPPD_W, R_UNIT_TAIL)
        return [
            ("nmos", "M5", dict(D="VBN", G="VBN", S="VSS", B="VSS"), dict(w=1.8, l=0.5, ng=1)),
            ("pmos", "M1", dict(D="IREF", G="IREF", S="S1", B="VDD"), dict(w=4 * PMOS_WF, l=0.5, ng=4)),
            ("pmos", "M2", dict(D="VBN", G="IREF", S="S2", B="VDD"), dict(w=8 * PMOS_WF, l=0.5, ng=8)),
            ("rppd", "R1", dict(P="VDD", M="S1"), dict(w=RPPD_W, l=lu)),
            ("rppd", "R2A", dict(P="VDD", M="S2"), dict(w=RPPD_W, l=lu)),
            ("rppd", "R2B", dict(P="VDD", M="S2"), dict(w=RPPD_W, l=lu)),
        ]
    if cell == "uxel_bias_replica":
        return [
            ("nmos", "MT", dict(D="TR", G="VBN", S="VSS", B="VSS"), dict(w=1.8, l=0.5, ng=1)),
            ("nmos", "MP", dict(D="REP", G="VDD", S="TR", B="VSS"), dict(w=1.0, l=0.13, ng=1)),
            ("nmos", "MA", dict(D="DA", G="REP", S="CS", B="VSS"), dict(w=1.0, l=1.0, ng=1)),
            ("nmos", "MB", dict(D="VBN", G="TGT", S="CS", B="VSS"), dict(w=1.0, l=1.0, ng=1)),
            ("pmos", "PA", dict(D="DA", G="DA", S="VDD", B="VDD"), dict(w=5 * PMOS_WF, l=0.5, ng=5)),
            ("pmos", "PB", dict(D="VBN", G="DA", S="VDD", B="VDD"), dict(w=5 * PMOS_WF, l=0.5, ng=5)),
            ("rppd", "RL1", dict(P="VDD", M="RM"), dict(w=RPPD_W, l=CMLBUF_LOAD_L)),
            ("rppd", "RL2", dict(P="RM", M="REP"), dict(w=RPPD_W, l=CMLBUF_LOAD_L)),
            ("rhigh", "RA", dict(P="VDD", M="TGT"), dict(w=RPPD_W, l=rhigh_l(RPPD_W, R_DIV_TOP))),
            ("rhigh", "RB", dict(P="TGT", M="VSS"), dict(w=RPPD_W, l=rhigh_l(RPPD_W, R_DIV_BOT))),
            ("rhigh", "RT", dict(P="CS", M="VSS"), dict(w=RPPD_W, l=rhigh_l(RPPD_W, R_OTA_TAIL))),
        ]
    if cell == "uxel_isteer4":
        sw = dict(w=3 * TAIL_WF, l=0.13, ng=3)
        nl, pl = dict(w=NMOS_LOGIC_WF, l=0.13, ng=1), dict(w=PMOS_WF, l=0.13, ng=1)
        return [
            ("nmos", "MT", dict(D="C", G="VBN", S="VSS", B="VSS"), dict(w=2 * TAIL_WF, l=TAIL_L, ng=2)),
            ("nmos", "MK", dict(D="VDD", G="ENB", S="C", B="VSS"), dict(w=2 * TAIL_WF, l=0.13, ng=2)),
            ("nmos", "M10", dict(D="X0", G="G1B", S="C", B="VSS"), sw),
            ("nmos", "M11", dict(D="X1", G="G1", S="C", B="VSS"), sw),
            ("nmos", "M20", dict(D="I0", G="S0B", S="X0", B="VSS"), sw),
            ("nmos", "M21", dict(D="I1", G="S0", S="X0", B="VSS"), sw),
            ("nmos", "M22", dict(D="I2", G="S0B", S="X1", B="VSS"), sw),
            ("nmos", "M23", dict(D="I3", G="S0", S="X1", B="VSS"), sw),
            # ENB = not EN, S1B = not S1, S0B = not S0
            ("nmos", "NEN", dict(D="ENB", G="EN", S="VSS", B="VSS"), nl),
            ("pmos", "PEN", dict(D="ENB", G="EN", S="VDD", B="VDD"), pl),
            ("nmos", "NS1", dict(D="S1B", G="S1", S="VSS", B="VSS"), nl),
            ("pmos", "PS1", dict(D="S1B", G="S1", S="VDD", B="VDD"), pl),
            ("nmos", "NS0", dict(D="S0B", G="S0", S="VSS", B="VSS"), nl),
            ("pmos", "PS0", dict(D="S0B", G="S0", S="VDD", B="VDD"), pl),
            # G1 = S1 and EN = NOR(S1B, ENB); G1B = S1B and EN = NOR(S1, ENB)
            ("nmos", "NG1A", dict(D="G1", G="S1B", S="VSS", B="VSS"), nl),
            ("nmos", "NG1B", dict(D="G1", G="ENB", S="VSS", B="VSS"), nl),
            ("pmos", "PG1A", dict(D="P1", G="S1B", S="VDD", B="VDD"), pl),
            ("pmos", "PG1B", dict(D="G1", G="ENB", S="P1", B="VDD"), pl),
            ("nmos", "NH1A", dict(D="G1B", G="S1", S="VSS", B="VSS"), nl),
            ("nmos", "NH1B", dict(D="G1B", G="ENB", S="VSS", B="VSS"), nl),
            ("pmos", "PH1A", dict(D="P2", G="S1", S="VDD", B="VDD"), pl),
            ("pmos", "PH1B", dict(D="G1B", G="ENB", S="P2", B="VDD"), pl),
        ]
    raise KeyError(cell)


PORTS = {
    "uxel_isteer4": [("ipin", "S0"), ("ipin", "S1"), ("ipin", "EN"), ("iopin", "I0"), ("iopin", "I1"),
                     ("iopin", "I2"), ("iopin", "I3"), ("ipin", "VBN"), ("iopin", "VDD"), ("iopin", "VSS")],
    "uxel_bias_replica": [("opin", "VBN"), ("iopin", "VDD"), ("iopin", "VSS")],
    "uxel_bias_tail": [("ipin", "IREF"), ("opin", "VBN"), ("iopin", "VDD"), ("iopin", "VSS")],
}

_SYM = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
        "rppd": "sg13g2_pr/rppd.sym", "rhigh": "sg13g2_pr/rhigh.sym"}
_PIN = {"nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
        "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
        "rppd": {"P": (0, -30), "M": (0, 30)}, "rhigh": {"P": (0, -30), "M": (0, 30)}}


def _um(v):
    return f"{v:g}u"


def schematic_text(cell):
    """The cell's xschem schematic: kit symbols, nets joined by lab_pin labels on the symbol pins."""
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    k = 0
    for i, (kind, name, nets, p) in enumerate(devices(cell)):
        x, y = 200 * (i % 6), 200 * (i // 6)
        if kind in ("nmos", "pmos"):
            attr = (f"name={name} l={_um(p['l'])} w={_um(p['w'])} ng={p['ng']} m=1 "
                    f"model=sg13_lv_{kind} spiceprefix=X")
        else:
            r = rppd_r(p["w"], p["l"]) if kind == "rppd" else rhigh_r(p["w"], p["l"])
            attr = (f"name={name} w={p['w']:g}e-6 l={p['l']:g}e-6 model={kind} body=VSS spiceprefix=X b=0 m=1 "
                    f"value={r:.1f}")
        out.append(f"C {{{_SYM[kind]}}} {x} {y} 0 0 {{{attr}}}")
        for pin, net in nets.items():
            dx, dy = _PIN[kind][pin]
            k += 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{k} sig_type=std_logic lab={net}}}")
    for j, (sym, net) in enumerate(PORTS[cell]):
        out.append(f"C {{{sym}.sym}} -400 {60 * j} 0 0 {{name=p{j + 1} lab={net}}}")
    return "\n".join(out) + "\n"


def write_schematics(cells=None):
    for c in cells or PORTS:
        (tech.CELLS / c / f"{c}.sch").write_text(schematic_text(c))


# ---- layout ---------------------------------------------------------------------------------------------
def _frame_mod():
    from uxel import frame
    return frame


def half_well_frame(name, sites):
    """Frame with the NWell of the kit's upper row only (3.39..5.81) and the n-tap under VDD."""
    fr = _frame_mod()

    class HalfWellFrame(fr.Frame):
        def __init__(self):
            super().__init__(name, sites, nwell="top")

        def m1(self, x1, y1, x2, y2):
            self.box("Metal1", x1, y1, x2, y2)

        def m1h(self, y, x1, x2, w=0.26):
            self.box("Metal1", min(x1, x2), y - w / 2, max(x1, x2), y + w / 2)

        def m1v(self, x, y1, y2, w=0.16):
            self.box("Metal1", x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))

        def m2(self, x, y1, y2):
            self.m2v(x, min(y1, y2) - 0.145, max(y1, y2) + 0.145)

        def m2hw(self, y, x1, x2):
            self.m2h(y, min(x1, x2) - 0.145, max(x1, x2) + 0.145)

        def strip_m1_ext(self, d, k, y1, y2):
            """Extend strip k of d in Metal1 from y1 to y2."""
            x = d.strips[k]
            self.box("Metal1", x, min(y1, y2), x + 0.16, max(y1, y2))

        def strip_to_vdd(self, d, k):
            """PMOS strip k straight down to the VDD rail (upper row)."""
            x = d.strips[k]
            self.box("Metal1", x, tech.ROW_H + tech.RAIL_W / 2 - 0.01, x + 0.16, d.y + 0.01)

        def strip_to_top_vss(self, d, k):
            x = d.strips[k]
            self.box("Metal1", x, d.top - 0.01, x + 0.16, tech.CELL_H - tech.RAIL_W / 2 + 0.01)

        def gate_bar_below(self, d, extend_left=0.0, extend_right=0.0):
            yb = d.y - 0.18 - 0.30
            gx = [g + d.l / 2 for g in d.gates]
            x1, x2 = gx[0] - 0.15, gx[-1] + 0.15
            self.box("GatPoly", min(x1, d.gates[0]), yb, max(x2, d.gates[-1] + d.l), yb + 0.30)
            for cx in gx:
                self.box("Cont", cx - 0.08, yb + 0.07, cx + 0.08, yb + 0.23)
            line = (x1 - extend_left, yb + 0.02, x2 + extend_right, yb + 0.28)
            self.box("Metal1", *line)
            return line

        def res_h(self, kind, w, l, x, yc):
            """rppd/rhigh PCell laid horizontally, body x..x+l centred on yc. Returns head centres (L, R)."""
            pc = self.ly.create_cell(kind, "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "b": "0"})
            t = fr.db.Trans(fr.db.Trans.R270, fr.db.Vector(fr.nm(x), fr.nm(yc + w / 2)))
            self.top.insert(fr.db.CellInstArray(pc.cell_index(), t))
            return (x - 0.28, yc), (x + l + 0.28, yc)

        def pin_m1(self, net, x1, y1, x2, y2):
            """Metal1 pin spanning >= 2 Metal2 tracks (x = 0.48 k)."""
            tracks = [k for k in range(0, 200) if x1 + 0.10 <= k * tech.M2_PITCH <= x2 - 0.10]
            if len(tracks) < 2:
                raise ValueError(f"pin {net} spans {len(tracks)} Metal2 tracks, needs 2")
            self.pin(net, "Metal1", x1, y1, x2, y2)

    return HalfWellFrame()


def bias_tail(name, out):
    """uxel_bias_tail layout (see devices()): M5 and the rppd units in the lower row, M1/M2 in the upper."""
    fr = _frame_mod()
    lu = rppd_l(RPPD_W, R_UNIT_TAIL)
    x_p1 = 2.30
    f = half_well_frame(name, 31)
    W = f.W
    # ---- devices
    m5 = f.mos("nmos", TAIL_WF, TAIL_L, 1, LOW_KEEPOUT, Y_N)
    m1 = f.mos("pmos", PMOS_WF, 0.5, 4, x_p1, Y_P)
    m2 = f.mos("pmos", PMOS_WF, 0.5, 8, 6.80, Y_P)
    assert m2.x + m2.width < W - 0.5, "M2 runs into the right edge"
    # M5: source to VSS, diode (drain to the gate bar), gate bar to the VBN track
    f.strip_to_rail(m5, 0)
    gl = f.gate_bar(m5, extend_right=m5.strip_cx(1) + 0.08 - (m5.gates[0] + 0.25 + 0.15))
    f.strip_m1_ext(m5, 1, m5.top - 0.01, gl[1] + 0.01)
    yg = (gl[1] + gl[3]) / 2
    xv = tech.BIAS_TRACK_X
    f.via1(xv, yg)
    f.bias_pin(1.0, yg + 0.145)
    # ---- rppd rows: R2A (row A) and R2B (row B) VDD (left) -> S2 (right); R1 in the top zone S1 (left) -> VDD
    x_r = 3.20
    ya, yb_, yt = 1.04, 2.44, 6.56
    la, ra = f.res_h("rppd", RPPD_W, lu, x_r, ya)
    lb, rb = f.res_h("rppd", RPPD_W, lu, x_r, yb_)
    lt, rt = f.res_h("rppd", RPPD_W, lu, 2.20, yt)
    # VDD heads of rows A/B: Metal1 joins them, Metal2 up to the VDD rail
    f.m1v(la[0], ya, yb_, w=0.30)
    f.via1(lb[0], yb_)
    f.m2(lb[0], yb_, tech.ROW_H)
    f.via1(lb[0], tech.ROW_H, m1=False)
    # S2 heads of rows A/B: Metal1 up to the S2 bus
    f.m1v(ra[0], ya, Y_BUS, w=0.30)
    # ---- gate bar of M1/M2 = IREF (one Metal1 line), M1 drains join it (diode)
    g1 = f.gate_bar(m1)
    g2 = f.gate_bar(m2)
    f.pin_m1("IREF", g1[0], g1[1], g2[2], g1[3])
    for k in m1.drains:
        f.strip_m1_ext(m1, k, m1.top - 0.01, g1[1] + 0.01)
    # ---- S1 bus (under M1) and S2 bus (under M2), Metal1 at Y_BUS
    ys = Y_P + 0.30
    for k in m1.sources:
        f.via1(m1.strip_cx(k), ys)
        f.m2(m1.strip_cx(k), Y_BUS, ys)
        f.via1(m1.strip_cx(k), Y_BUS)
    for k in m2.sources:
        f.via1(m2.strip_cx(k), ys)
        f.m2(m2.strip_cx(k), Y_BUS, ys)
        f.via1(m2.strip_cx(k), Y_BUS)
    x_s1 = lt[0]                       # R1's S1 head drops to the S1 bus on Metal2
    f.m1h(Y_BUS, x_s1 - 0.145, m1.strip_cx(m1.sources[-1]) + 0.145, w=0.30)
    f.m1h(Y_BUS, m2.strip_cx(0) - 0.145, max(ra[0] + 0.15, m2.strip_cx(m2.sources[-1]) + 0.145), w=0.30)
    f.via1(x_s1, yt)
    f.m2(x_s1, Y_BUS, yt)
    f.via1(x_s1, Y_BUS)
    # ---- VBN: M2 drains up to a Metal1 line above the gate bars, to the VBN track, down on Metal2
    yd = Y_P + PMOS_WF - 0.30
    for k in m2.drains:
        f.via1(m2.strip_cx(k), yd)
        f.m2(m2.strip_cx(k), yd, Y_TOP_BUS)
        f.via1(m2.strip_cx(k), Y_TOP_BUS)
    f.m1h(Y_TOP_BUS, xv - 0.145, m2.strip_cx(m2.drains[-1]) + 0.145)
    f.via1(xv, Y_TOP_BUS)
    f.m2(xv, yg, Y_TOP_BUS)
    # ---- R1's VDD head: Metal1 right along the top zone and down beside M2 to the VDD rail
    xr1 = W - 0.30 - 0.08
    f.m1h(yt, rt[0] - 0.15, xr1 + 0.08, w=0.30)
    f.m1v(xr1, tech.ROW_H, yt, w=0.16)
    f.write(out)
    return f


# ---- family checks (run by the flow after extraction: fn(cell) -> dict) --------------------------------
TEMPS = (-40, 0, 25, 85, 125)
FANOUT_CELL = "uxel_cmlbuf_1"
MC_SEED = 5
MC_N = 200


def _corner_libs(corner, mismatch=False):
    c = tech.CORNERS[corner]
    k = tech.kit_tech() / "ngspice" / "models"
    sfx = "_mismatch" if mismatch else ""
    return [f".lib {k / 'cornerMOSlv.lib'} {c['mos']}{sfx}", f".lib {k / 'cornerRES.lib'} {c['res']}{sfx}"]


def _subckt_pins(text, name):
    import re
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise tech.FlowError(name, "netlist", f"no .subckt {name}")
    return [p for p in m.group(1).split() if "=" not in p]


def _devices_in(text):
    """Extracted device lines: (name, nets list, model)."""
    out = []
    for ln in text.splitlines():
        f = ln.split()
        if len(f) > 5 and ln[0] in "Xx" and f[5].startswith("sg13_lv_"):
            out.append((f[0], f[1:5], f[5]))
        elif len(f) > 4 and ln[0] in "Xx" and f[4] in ("rppd", "rhigh"):
            out.append((f[0], f[1:4], f[4]))
    return out


def _mos_partner(text, model, gate, other):
    """Nets found opposite `other` on the channel of every `model` device whose gate is `gate`."""
    nets = set()
    for _, n, m in _devices_in(text):
        if m == model and n[1] == gate and other in (n[0], n[2]):
            nets.add(n[2] if n[0] == other else n[0])
    return nets


def _expose(text, name, nodes):
    """The subckt with internal nodes added as ports (for probing): nodes = {alias: node}. A node that is
    already a port (a damaged cell can merge them) is not added again: probe it on that port's net."""
    import re
    pins = _subckt_pins(text, name)
    new = f".subckt {name} " + " ".join(pins + [n for n in nodes.values() if n not in pins])
    text = re.sub(r"\n\+", " ", text)
    return re.sub(rf"^\.subckt\s+{re.escape(name)}\s+[^\n]*$", new, text, count=1, flags=re.M | re.I), pins


def _inst(iname, name, pins, nodes, extra=()):
    miss = [p for p in pins if p not in nodes]
    if miss:
        raise tech.FlowError(name, "bench", f"no bench node for pins {miss}")
    return f"{iname} " + " ".join([nodes[p] for p in pins] + list(extra)) + f" {name}"


def _spiceinit(run_dir):
    from uxel import sim
    sim.spiceinit(run_dir)


def _ngspice(cell, run_dir, name, text, tag="ROW", width=None, n=None, temps=False):
    """Run a deck; returns the lines it echoed that start with `tag`, as lists of floats. width: the numbers
    each line holds; n: the lines there are; temps: one line per temperature of TEMPS, in order, led by it
    (a _temp_loop deck). ngspice's own failures (uxel.sim.ngspice_failed: a failed op or let leaves the last
    values in place, and ngspice still exits 0), a line that is not numbers, or a count that differs raise
    FlowError naming the log."""
    from uxel.proc import run
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    _spiceinit(run_dir)
    (run_dir / f"{name}.cir").write_text(text)
    log = run_dir / f"{name}.log"
    run(cell, [tech.tool("ngspice"), "-b", f"{name}.cir"], run_dir, log, timeout=300, what="ngspice")
    return _rows(cell, log, tag, width, n, temps)


def _rows(cell, log, tag="ROW", width=None, n=None, temps=False):
    """The result lines of an ngspice log (see _ngspice), judged."""
    from uxel.sim import ngspice_failed
    ngspice_failed(cell, log)
    n = len(TEMPS) if temps else n
    rows = []
    for ln in Path(log).read_text(errors="replace").splitlines():
        if ln.split()[:1] != [tag]:
            continue
        try:
            vals = [float(x) for x in ln.split()[1:]]
        except ValueError:
            raise tech.FlowError(cell, log, f"a {tag} line that is not numbers: {ln.strip()[:120]}") from None
        if width is not None and len(vals) != width:
            raise tech.FlowError(cell, log, f"a {tag} line with {len(vals)} of {width} numbers: {ln.strip()[:120]}")
        rows.append(vals)
    if not rows:
        raise tech.FlowError(cell, log, "ngspice printed no results")
    if n is not None and len(rows) != n:
        raise tech.FlowError(cell, log, f"ngspice printed {len(rows)} of {n} {tag} lines")
    if temps and [r[0] for r in rows] != [float(t) for t in TEMPS]:
        raise tech.FlowError(cell, log, f"rows for {[r[0] for r in rows]} C, the deck runs {list(TEMPS)} C")
    return rows


def _temp_loop(exprs):
    """Control block: op at every temperature, echo ROW temp expr..."""
    lets = "\n".join(f" let q{i} = {e}" for i, e in enumerate(exprs))
    outs = " ".join(f"$&q{i}" for i in range(len(exprs)))
    return [".control", "option numdgt=7", f"foreach tc {' '.join(str(t) for t in TEMPS)}", " set temp=$tc",
            " op", lets, f" echo ROW $tc {outs}", "end", ".endc", ".end"]


def fanout_pex(c):
    """The extraction of uxel_cmlbuf_1: the flow's own if it is up to date (pex.current), else one built from
    its source into this cell's build folder."""
    from uxel import layout, pex
    own = pex.current(FANOUT_CELL)
    if own is not None:
        return own
    d = c.dir / "fanout"
    d.mkdir(parents=True, exist_ok=True)
    gds = layout.build(FANOUT_CELL, out=d / f"{FANOUT_CELL}.gds")
    return pex.extract(FANOUT_CELL, gds, d / "pex")


def _limits(c, sect):
    lim = c.spec.get(sect)
    if not isinstance(lim, dict):
        raise tech.FlowError(c.name, c.spec["path"], f"[{sect}] limits missing")
    return lim


def _fmt(v, n=1):
    return f"{v:.{n}f}"


def _mc(cell, run_dir, name, header, copy, expr, n=MC_N, seed=MC_SEED):
    """Seeded Monte Carlo: n copies of a circuit in one deck (the kit's mismatch sections draw each
    instance's parameters when the deck is read; `.option seed` makes the draw reproducible), one op.
    header: .lib/.include lines; copy(k): the lines of copy k; expr(k): the value measured on copy k."""
    lines = [f"* {name}: {n} mismatch samples, seed {seed}", f".option seed={seed}", ".option rshunt=1e12",
             f".temp {tech.CORNERS['tt']['temp']}"]
    lines += header
    for k in range(n):
        lines += copy(k)
    lines += [".control", "option numdgt=7", "op"]
    lines += [f"let q{k} = {expr(k)}" for k in range(n)] + [f"echo MC $&q{k}" for k in range(n)]
    lines += [".endc", ".end"]
    rows = _ngspice(cell, run_dir, name, "\n".join(lines) + "\n", tag="MC", width=1, n=n)
    return [r[0] for r in rows]


def _stats(xs):
    m = sum(xs) / len(xs)
    return m, math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))


# ---- uxel_bias_tail ----------------------------------------------------------------------------------
def _tail_bench(c, corner, fan, pex_text, s_nodes, degenerate=True):
    """The bias cell (IREF sink) feeding a hard-switched extracted cmlbuf_1, beside the bench's ideal
    reference mirror feeding another copy."""
    vdd = tech.CORNERS[corner]["vdd"]
    text, pins = _expose(pex_text, c.name, s_nodes)
    nodes = {"VDD": "vdut", "VSS": "0", "IREF": "iref", "VBN": "vbn"}
    probe = {a: (nodes[n] if n in pins else a.lower()) for a, n in s_nodes.items()}
    extra = [a.lower() for a, n in s_nodes.items() if n not in pins]
    if not degenerate:   # the resistors shorted: the same devices as a plain mirror
        lines = []
        for ln in text.splitlines():
            f = ln.split()
            if len(f) > 4 and ln[0] in "Xx" and f[4] == "rppd":
                ln = f"R{f[0]} {f[1]} {f[2]} 1m"
            lines.append(ln)
        text = "\n".join(lines)
    (c.dir / "dc").mkdir(parents=True, exist_ok=True)
    (c.dir / "dc" / f"{c.name}_probe{'' if degenerate else '_nodeg'}.spice").write_text(text)
    fpins = _subckt_pins(Path(fan).read_text(), FANOUT_CELL)
    deck = [f"* {c.name} DC at {corner}"] + _corner_libs(corner) + [
        f".include {(c.dir / 'dc' / (c.name + '_probe' + ('' if degenerate else '_nodeg') + '.spice')).resolve()}",
        f".include {Path(fan).resolve()}", ".option rshunt=1e12",
        f"VDUT vdut 0 {vdd}", f"IREF iref 0 {IREF_UA}u",
        _inst("XDUT", c.name, pins, nodes, extra=extra),
        f"VB vb 0 {vdd}", f"VAP ap 0 {vdd}", f"VAN an 0 {vdd - 0.5}",
        _inst("XB", FANOUT_CELL, fpins, {"VDD": "vb", "VSS": "0", "AP": "ap", "AN": "an", "ZP": "zp", "ZN": "zn",
                                          "VBN": "vbn"}),
        "* the bench's ideal reference mirror, for comparison",
        f"IREFR vdd vbnr 50u", f"VDD vdd 0 {vdd}", "XMREF vbnr vbnr 0 0 sg13_lv_nmos w=1.8u l=0.5u ng=1 m=1",
        f"VBR vbr 0 {vdd}",
        _inst("XBR", FANOUT_CELL, fpins, {"VDD": "vbr", "VSS": "0", "AP": "ap", "AN": "an", "ZP": "zpr",
                                           "ZN": "znr", "VBN": "vbnr"})]
    exprs = ["v(vbn)", "v(vbnr)", "-i(VB)*1e6", "-i(VBR)*1e6", "(v(zp)-v(zn))*1e3", "(v(zpr)-v(znr))*1e3",
             "-i(VDUT)*1e6", f"({vdd}-v({probe['S1']}))*1e3", f"({vdd}-v({probe['S2']}))*1e3", "v(iref)"]
    return deck + _temp_loop(exprs)


def _tail_nodes(c, text):
    s1 = _mos_partner(text, "sg13_lv_pmos", "IREF", "IREF")
    s2 = _mos_partner(text, "sg13_lv_pmos", "IREF", "VBN")
    if len(s1) != 1 or len(s2) != 1:
        raise tech.FlowError(c.name, c.pex, f"cannot find the degenerated sources (S1 {s1}, S2 {s2})")
    return {"S1": s1.pop(), "S2": s2.pop()}


def check_bias_tail(c):
    """DC over temperature at tt and ss after extraction, limits in spec.toml [dc]; the mirror's ratio
    error with and without degeneration (same extracted devices, resistors shorted) and its Monte Carlo."""
    lim = _limits(c, "dc")
    fan = fanout_pex(c)
    text = Path(c.pex).read_text()
    nodes = _tail_nodes(c, text)
    table, fails, ratio = [], [], {}
    for corner in tech.CORNERS:
        for deg in (True, False):
            deck = _tail_bench(c, corner, fan, text, nodes, degenerate=deg)
            rows = _ngspice(c.name, c.dir / "dc", f"dc_{corner}{'' if deg else '_nodeg'}", "\n".join(deck) + "\n",
                            width=11, temps=True)
            for r in rows:
                t, vbn, vbnr, it, itr, sw, swr, isup, d1, d2, viref = r
                i_out = isup - IREF_UA
                ratio[(corner, deg, int(t))] = i_out / IREF_UA
                if not deg:
                    continue
                table.append([corner, int(t), _fmt(isup), _fmt(vbn * 1e3), _fmt((vbn - vbnr) * 1e3),
                              _fmt(it), _fmt(itr), _fmt(abs(sw)), _fmt(abs(swr)), _fmt(d1), _fmt(d2),
                              _fmt(viref * 1e3, 0)])
                where = f"{corner} {int(t)} C"
                if it < lim["tail_ua_min"]:
                    fails.append(f"tail unit {it:.1f} uA < {lim['tail_ua_min']} at {where}")
                if abs(it / itr - 1) * 100 > lim["tail_vs_bench_max_pct"]:
                    fails.append(f"tail unit {it:.1f} uA differs from the bench's {itr:.1f} uA by more than "
                                 f"{lim['tail_vs_bench_max_pct']} % at {where}")
                if abs(sw) < lim["swing_min_mv"]:
                    fails.append(f"cmlbuf swing {abs(sw):.0f} mV < {lim['swing_min_mv']} at {where}")
                if isup > lim["supply_ua_max"]:
                    fails.append(f"supply {isup:.1f} uA > {lim['supply_ua_max']} at {where}")
                if min(d1, d2) < lim["degeneration_min_mv"]:
                    fails.append(f"degeneration drop {min(d1, d2):.0f} mV < {lim['degeneration_min_mv']} at {where}")
    # Monte Carlo of the mirror ratio at tt 25 C, with and without degeneration
    mc = {}
    pins = _subckt_pins(text, c.name)
    for deg in (True, False):
        probe = c.dir / "dc" / f"{c.name}_probe{'' if deg else '_nodeg'}.spice"
        header = _corner_libs("tt", mismatch=True) + [f".include {probe.resolve()}"]

        nx = sum(1 for n in nodes.values() if n not in pins)

        def copy(k):
            nd = {"VDD": f"vdut{k}", "VSS": "0", "IREF": f"iref{k}", "VBN": f"vbn{k}"}
            return [f"VDUT{k} vdut{k} 0 {tech.CORNERS['tt']['vdd']}", f"IREF{k} iref{k} 0 {IREF_UA}u",
                    _inst(f"XDUT{k}", c.name, pins, nd, extra=[f"s{j}_{k}" for j in range(nx)])]
        vals = _mc(c.name, c.dir / "dc", f"mc_ratio{'' if deg else '_nodeg'}", header, copy,
                   lambda k: f"(-i(VDUT{k})-{IREF_UA}e-6)/{IREF_UA}e-6")
        mc[deg] = _stats(vals)
    sysd = [abs(ratio[(k, True, t)] / 2 - 1) for k in tech.CORNERS for t in TEMPS]
    sysn = [abs(ratio[(k, False, t)] / 2 - 1) for k in tech.CORNERS for t in TEMPS]
    rtab = ("| mirror 1:2 | ratio tt 25 C | max systematic error (tt, ss, -40..125 C) | "
            f"Monte Carlo sigma (tt 25 C, {MC_N} samples, seed {MC_SEED}) |\n|---|---|---|---|\n"
            f"| degenerated (as built) | {ratio[('tt', True, 25)]:.4f} | {100 * max(sysd):.2f} % | "
            f"{100 * mc[True][1] / mc[True][0]:.2f} % |\n"
            f"| resistors shorted | {ratio[('tt', False, 25)]:.4f} | {100 * max(sysn):.2f} % | "
            f"{100 * mc[False][1] / mc[False][0]:.2f} % |")
    res = {"ok": not fails, "table": table, "mc_sigma_pct": {str(k): 100 * v[1] / v[0] for k, v in mc.items()},
           "ratio_max_err_pct": {"degenerated": 100 * max(sysd), "shorted": 100 * max(sysn)},
           "why": ("DC: " + "; ".join(fails[:3]) if fails else "DC clean") + f", report {c.dir / 'dc'}"}
    t25 = next(r for r in table if r[0] == "tt" and r[1] == 25)
    per_unit = (f"\nPer tail unit (a hard-switched uxel_cmlbuf_1 at tt 25 C): {t25[5]} uA from this VBN, {t25[6]} uA "
                f"from the bench's mirror; the VBN diode (sg13_lv_nmos 1.8/0.5 um, as the bench's) carries IREF x "
                f"{ratio[('tt', True, 25)]:.3f} = {IREF_UA * ratio[('tt', True, 25)]:.1f} uA (the bench: 50 uA). IREF "
                f"is drawn out of its pin (an NMOS current sink, for example); the pin sits "
                f"{min(float(r[11]) for r in table):.0f}..{max(float(r[11]) for r in table):.0f} mV above VSS.")
    res["datasheet"] = {
        "title": "DC over temperature (after extraction), IREF = 25 uA",
        "header": ["corner", "T (C)", "supply (uA, incl. IREF)", "VBN (mV)", "VBN - bench VBN (mV)",
                   "tail unit (uA)", "bench tail unit (uA)", "cmlbuf_1 swing (mV)", "bench swing (mV)",
                   "drop R1 (mV)", "drop R2 (mV)", "IREF pin (mV)"],
        "rows": table,
        "notes": [per_unit, "\n" + f"Limits ([dc] in spec.toml): tail unit >= {lim['tail_ua_min']} uA and within "
                  f"{lim['tail_vs_bench_max_pct']} % of the bench's, cmlbuf_1 "
                  f"swing >= {lim['swing_min_mv']} mV, supply <= {lim['supply_ua_max']} uA, degeneration drop >= "
                  f"{lim['degeneration_min_mv']} mV. Tail unit: the supply current of an extracted uxel_cmlbuf_1 "
                  "(one tail unit, 2 x 1.8/0.5 um) switched hard (AP = VDD, AN = VDD - 0.5 V) on this VBN; bench: "
                  "the same on the flow's ideal reference mirror (50 uA into sg13_lv_nmos 1.8/0.5 um). tt: mos_tt, "
                  "res_typ, 1.2 V; ss: mos_ss, res_wcs, 1.08 V.",
                  "\nDegeneration: R1 = 4.8 kohm (one rppd unit) carries IREF, R2 = 2.4 kohm (two units in parallel) "
                  "carries 2 x IREF: the ratio is set by the resistor ratio. Ratio error of the same extracted "
                  "mirror with and without its resistors (resistors replaced by 1 mohm): degeneration lowers the "
                  "random error; the systematic error is set by the output device's smaller source-drain voltage "
                  "(the drop takes about 0.12 V of it at ss, 1.08 V), which degeneration does not remove.",
                  "\n" + rtab]}
    (c.dir / "dc").mkdir(parents=True, exist_ok=True)
    (c.dir / "dc" / "result.json").write_text(json.dumps({k: v for k, v in res.items()}, indent=1, default=str))
    return res


def _dev(kind, name, cell):
    for k, n, nets, p in devices(cell):
        if n == name:
            return p
    raise KeyError(name)


def bias_replica(name, out):
    """uxel_bias_replica layout: replica (MT, MP) and OTA pair (MA, MB) lower left, OTA mirror (PA, PB)
    upper row, divider (RA row B, RB row A), OTA tail RT (row B), replica load RL2 + RL1 (top zone)."""
    cell = "uxel_bias_replica"
    f = half_well_frame(name, 42)
    W = f.W
    p = {n: _dev(None, n, cell) for n in ("MT", "MP", "MA", "MB", "PA", "RL1", "RA", "RB", "RT")}
    mt = f.mos("nmos", 1.8, 0.5, 1, LOW_KEEPOUT, Y_N)
    mp = f.mos("nmos", 1.0, 0.13, 1, 2.20, Y_N)
    ma = f.mos("nmos", 1.0, 1.0, 1, 3.40, Y_N)
    mb = f.mos("nmos", 1.0, 1.0, 1, ma.x + ma.width + 0.42, Y_N)
    xda = ma.strip_cx(0)                                  # DA drops here, through a PA drain strip
    pa = f.mos("pmos", PMOS_WF, 0.5, 5, xda - 0.15 - 0.88, Y_P)
    pb = f.mos("pmos", PMOS_WF, 0.5, 5, pa.x + pa.width + 0.42, Y_P)
    f.box("pSD", pa.x + pa.width, Y_P - 0.30, pb.x, Y_P + PMOS_WF + 0.30)   # one pSD over both
    assert abs(pa.strip_cx(1) - xda) < 1e-6
    yr = 1.83                                              # Metal line height over the 1 um NMOS
    # MT: source to VSS, drain = TR, gate bar = VBN (to the VBN track)
    f.strip_to_rail(mt, 0)
    gl = f.gate_bar(mt, extend_right=0.0)
    yg = (gl[1] + gl[3]) / 2
    xv = tech.BIAS_TRACK_X
    f.via1(xv, yg)
    f.bias_pin(1.0, yg + 0.145)
    f.box("Metal1", xv - 0.145, yg, xv + 0.145, Y_BUS)          # gate bar up to the VBN bus
    # TR: MT drain to MP source
    f.m1h(1.0, mt.strips[1], mp.strips[0] + 0.16, w=0.26)
    # MP gate = VDD: poly bar extended left to a contact, Metal2 up to the VDD rail
    gx = mp.gates[0]
    xc = 2.05                                   # 0.18 right of MT's drain strip Metal1
    f.box("GatPoly", xc - 0.15, yr - 0.15, gx + mp.l, yr + 0.15)
    f.box("GatPoly", gx, mp.top, gx + mp.l, yr + 0.15)
    f.box("Cont", xc - 0.08, yr - 0.08, xc + 0.08, yr + 0.08)
    f.box("Metal1", xc - 0.15, yr - 0.15, xc + 0.15, yr + 0.15)
    f.via1(xc, yr)
    f.m2(xc, yr, tech.ROW_H)
    f.via1(xc, tech.ROW_H, m1=False)
    # REP: MP drain up to a Metal1 line to MA's gate bar
    ga = f.gate_bar(ma)
    f.strip_m1_ext(mp, 1, mp.top - 0.01, yr)
    f.m1h(yr, mp.strips[1], ga[2], w=0.26)
    # DA: MA drain (strip 0) on Metal2 up to PA's drain strip 1 and the PA/PB gate bar
    f.via1(xda, 1.0)
    gpa = f.gate_bar(pa)
    gpb = f.gate_bar(pb)
    f.m1h((gpa[1] + gpa[3]) / 2, gpa[0], gpb[2], w=0.26)
    f.via1(xda, (gpa[1] + gpa[3]) / 2)
    f.m2(xda, 1.0, (gpa[1] + gpa[3]) / 2)
    f.via1(xda, Y_P + 0.30)
    for k in pa.drains:
        f.strip_m1_ext(pa, k, pa.top - 0.01, gpa[1] + 0.01)
    for d in (pa, pb):
        for k in d.sources:
            f.strip_to_vdd(d, k)
    # CS: MA strip 1 to MB strip 0, Metal2 up to y 2.44 and right to RT's CS head
    f.m1h(1.0, ma.strips[1], mb.strips[0] + 0.16, w=0.30)
    xcs = (ma.strip_cx(1) + mb.strip_cx(0)) / 2
    f.via1(xcs, 1.0)
    # TGT: MB gate bar, Metal2 right to the divider junction
    gb = f.gate_bar(mb, extend_left=0.05, extend_right=0.05)
    xgb = (gb[0] + gb[2]) / 2
    f.via1(xgb, yr)
    # VBN: MB drain up to the lower bus; PB drains down to it
    f.strip_m1_ext(mb, 1, mb.top - 0.01, Y_BUS)
    ypd = Y_P + 0.30
    for k in pb.drains:
        f.via1(pb.strip_cx(k), ypd)
        f.m2(pb.strip_cx(k), Y_BUS, ypd)
        f.via1(pb.strip_cx(k), Y_BUS)
    f.m1h(Y_BUS, xv - 0.145, pb.strip_cx(pb.drains[-1]) + 0.145, w=0.30)
    # ---- resistors
    ya, yb_, yt = 1.04, 2.44, 6.56
    xr = 8.8
    lb_, rb_ = f.res_h("rhigh", RPPD_W, p["RB"]["l"], xr, ya)        # RB: TGT (left) -> VSS (right)
    la_, ra_ = f.res_h("rhigh", RPPD_W, p["RA"]["l"], xr, yb_)       # RA: TGT (left) -> VDD (right)
    xrt = ra_[0] + 0.76
    lt_, rt_ = f.res_h("rhigh", RPPD_W, p["RT"]["l"], xrt, yb_)      # RT: CS (left) -> VSS (right)
    assert rt_[0] + 0.15 < W - 0.25
    # TGT junction and the line from MB's gate
    f.m1v(lb_[0], ya, yb_, w=0.30)
    f.via1(lb_[0], yr)
    f.m2hw(yr, xgb, lb_[0])
    # RB and RT VSS heads down to the bottom rail; RA's VDD head up to the VDD rail
    f.m1v(rb_[0], tech.RAIL_W / 2, ya, w=0.30)
    f.m1v(rt_[0], tech.RAIL_W / 2, yb_, w=0.30)
    f.m1v(ra_[0], yb_, tech.ROW_H, w=0.30)
    # CS line
    ycs = yb_
    f.m2(xcs, 1.0, ycs)
    f.m2hw(ycs, xcs, lt_[0])
    f.via1(lt_[0], ycs)
    # ---- replica load in the top zone: RL2 (REP left, RM right), RL1 (RM left, VDD right)
    xrep = mp.strip_cx(1) + 0.0
    l2, r2 = f.res_h("rppd", RPPD_W, p["RL1"]["l"], xrep + 0.28, yt)
    l1, r1 = f.res_h("rppd", RPPD_W, p["RL1"]["l"], r2[0] + 0.76, yt)
    assert r1[0] + 0.15 < W - 0.25
    f.m1h(yt, r2[0] - 0.15, l1[0] + 0.15, w=0.30)                   # RM
    f.via1(l2[0], yt)
    f.m2(l2[0], yr, yt)
    f.via1(l2[0], yr)
    f.m1h(yt, r1[0] - 0.15, r1[0] + 0.15, w=0.30)
    f.m1v(r1[0], tech.ROW_H, yt, w=0.30)
    f.write(out)
    return f


# ---- uxel_bias_replica ------------------------------------------------------------------------------
def _replica_nodes(c, text):
    rep = set()
    for _, n, m in _devices_in(text):
        if m == "sg13_lv_nmos" and n[1] == "VDD":          # MP: gate VDD, drain REP (the other end is TR)
            for t in (n[0], n[2]):
                if any(mm == "rppd" and t in nn[:2] for _, nn, mm in _devices_in(text)):
                    rep.add(t)
    tgt = {n[1] for _, n, m in _devices_in(text) if m == "sg13_lv_nmos" and "VBN" in (n[0], n[2])
           and n[1] != "VBN"}
    if len(rep) != 1 or len(tgt) != 1:
        raise tech.FlowError(c.name, c.pex, f"cannot find REP {rep} / TGT {tgt} in the extraction")
    return {"REP": rep.pop(), "TGT": tgt.pop()}


def _probe_map(nodes, pins, portmap):
    """Bench names of probed nodes: an internal node gets its alias, one merged into a port that port's net."""
    extra = [a.lower() for a, n in nodes.items() if n not in pins]
    return extra, {a: (portmap[n] if n in pins else a.lower()) for a, n in nodes.items()}


def _replica_deck(c, corner, fan, probe, pins, tran=False, extra=("rep", "tgt")):
    vdd = tech.CORNERS[corner]["vdd"]
    fpins = _subckt_pins(Path(fan).read_text(), FANOUT_CELL)
    supply = f"PWL(0 0 10n {vdd})" if tran else f"{vdd}"
    deck = [f"* {c.name} {'start-up' if tran else 'DC'} at {corner}"] + _corner_libs(corner) + [
        f".include {Path(probe).resolve()}", f".include {Path(fan).resolve()}", ".option rshunt=1e12",
        f"VDUT vdut 0 {supply}", _inst("XDUT", c.name, pins, {"VDD": "vdut", "VSS": "0", "VBN": "vbn"},
                                        extra=list(extra)),
        f"VB vb 0 {supply}", f"EAP ap 0 vb 0 1", f"EAN an 0 vb 0 {(vdd - 0.5) / vdd:.6f}"]
    for k in range(4 if tran else 1):   # the fanout: hard-switched uxel_cmlbuf_1 tails on VBN
        deck.append(_inst(f"XB{k}", FANOUT_CELL, fpins, {"VDD": "vb", "VSS": "0", "AP": "ap", "AN": "an",
                                                         "ZP": f"zp{k}", "ZN": f"zn{k}", "VBN": "vbn"}))
    return deck


def check_bias_replica(c):
    """DC over temperature at tt and ss after extraction (swing of a uxel_cmlbuf_1 on this VBN against the
    0.3 x VDD target, limits in [dc]) and a start-up transient with four cmlbuf_1 tails on VBN ([startup])."""
    lim, st = _limits(c, "dc"), _limits(c, "startup")
    fan = fanout_pex(c)
    text = Path(c.pex).read_text()
    nodes = _replica_nodes(c, text)
    ptext, pins = _expose(text, c.name, nodes)
    probe = c.dir / "dc" / f"{c.name}_probe.spice"
    probe.parent.mkdir(parents=True, exist_ok=True)
    probe.write_text(ptext)
    table, fails, errs = [], [], []
    extra, pm = _probe_map(nodes, pins, {"VDD": "vdut", "VSS": "0", "VBN": "vbn"})
    for corner in tech.CORNERS:
        vdd = tech.CORNERS[corner]["vdd"]
        deck = _replica_deck(c, corner, fan, probe, pins, extra=extra)
        exprs = ["v(vbn)", f"({vdd}-v({pm['REP']}))*1e3", f"({vdd}-v({pm['TGT']}))*1e3", "(v(zp0)-v(zn0))*1e3",
                 "-i(VB)*1e6", "-i(VDUT)*1e6"]
        for r in _ngspice(c.name, c.dir / "dc", f"dc_{corner}", "\n".join(deck + _temp_loop(exprs)) + "\n", width=7,
                          temps=True):
            t, vbn, srep, stgt, sw, itail, isup = r
            target = SWING_FRACTION * vdd * 1e3
            err = (abs(sw) / target - 1) * 100
            errs.append(err)
            where = f"{corner} {int(t)} C"
            table.append([corner, int(t), _fmt(isup), _fmt(vbn * 1e3), _fmt(stgt), _fmt(srep), _fmt(abs(sw)),
                          f"{err:+.2f}", _fmt(itail)])
            if abs(err) > lim["swing_band_pct"]:
                fails.append(f"cmlbuf_1 swing {abs(sw):.0f} mV off 0.3 x VDD by {err:+.1f} % at {where}")
            if abs(sw) < lim["swing_min_mv"]:
                fails.append(f"cmlbuf_1 swing {abs(sw):.0f} mV < {lim['swing_min_mv']} at {where}")
            if isup > lim["supply_ua_max"]:
                fails.append(f"supply {isup:.1f} uA > {lim['supply_ua_max']} at {where}")
    # start-up: VDD ramps in 10 ns; VBN must settle within 1 % of its final value by settle_ns
    sus = []
    for corner in tech.CORNERS:
        deck = _replica_deck(c, corner, fan, probe, pins, tran=True, extra=extra)
        tstop = 2 * st["settle_ns"]
        ctrl = [".control", "option numdgt=7", f"tran 0.1n {tstop}n", f"meas tran vf find v(vbn) at={tstop}n",
                f"meas tran vmax max v(vbn) from=10n to={tstop}n", "echo ROW $&vf $&vmax",
                "wrdata startup.txt v(vbn)", ".endc", ".end"]
        run_dir = c.dir / "dc" / f"startup_{corner}"
        vf, vmax = _ngspice(c.name, run_dir, "startup", "\n".join(deck + [".temp 25"] + ctrl) + "\n", width=2, n=1)[0]
        settle = settle_ns(c.name, run_dir / "startup.txt", vf, tstop)
        sus.append([corner, _fmt(vf * 1e3), _fmt((vmax - vf) / vf * 100, 2), _fmt(settle, 0)])
        if settle > st["settle_ns"]:
            fails.append(f"VBN settles in {settle:.0f} ns > {st['settle_ns']} ns at {corner}")
        if (vmax - vf) / vf * 100 > st["overshoot_max_pct"]:
            fails.append(f"VBN overshoot {(vmax - vf) / vf * 100:.1f} % > {st['overshoot_max_pct']} at {corner}")
    band = f"{min(errs):+.2f} .. {max(errs):+.2f} %"
    sutab = ("| corner (25 C) | final VBN (mV) | overshoot (%) | settled within 1 % after (ns) |\n|---|---|---|---|\n"
             + "\n".join("| " + " | ".join(str(x) for x in r) + " |" for r in sus))
    res = {"ok": not fails, "table": table, "startup": sus, "swing_error_pct": [min(errs), max(errs)],
           "why": ("replica: " + "; ".join(fails[:3]) if fails else "replica DC and start-up clean")
           + f", report {c.dir / 'dc'}"}
    res["datasheet"] = {
        "title": "DC over temperature (after extraction): swing held at 0.3 x VDD",
        "header": ["corner", "T (C)", "supply (uA)", "VBN (mV)", "target 0.3 VDD (mV, divider)",
                   "replica swing (mV)", "cmlbuf_1 swing (mV)", "vs 0.3 VDD (%)", "tail unit (uA)"],
        "rows": table,
        "notes": ["\n" + f"The swing of an extracted uxel_cmlbuf_1 switched hard (AP = VDD, AN = VDD - 0.5 V) on this "
                  f"VBN stays within {band} of 0.3 x VDD over the table (promise: +/- {lim['swing_band_pct']} %, "
                  f">= {lim['swing_min_mv']} mV; supply <= {lim['supply_ua_max']} uA). The target follows VDD: "
                  "360 mV at 1.2 V (tt), 324 mV at 1.08 V (ss). tt: mos_tt, res_typ, 1.2 V; ss: mos_ss, res_wcs, "
                  "1.08 V.",
                  "\nStart-up: VDD ramps from 0 in 10 ns with four extracted uxel_cmlbuf_1 tails on VBN "
                  f"(promise: settled within 1 % by {st['settle_ns']} ns, overshoot <= {st['overshoot_max_pct']} %).",
                  "\n" + sutab]}
    (c.dir / "dc" / "result.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def settle_ns(cell, path, vf, until_ns):
    """The last time (ns) at which the start-up wave at path (time, v(vbn)) is more than 1 % from vf. The wave
    must be whole (_read_cols): a wave that was not read is not a settled one."""
    t, v = _read_cols(path, 2, cell=cell, until=until_ns * 1e-9)
    bad = [ti for ti, vi in zip(t, v) if abs(vi - vf) > 0.01 * vf]
    return (max(bad) if bad else 0.0) * 1e9


# ---- uxel_isteer4 layout ------------------------------------------------------------------------------
Y_T = {"C": 0.72, "X0": 1.18, "X1": 1.64, "I": 2.10}    # Metal2 lines over the lower-row switches
Y_M3 = (3.30, 4.30)                                     # Metal3 lines: ENB | S0B, and S1B | S0
Y_BAND = (5.40, 6.12)                                   # Metal1 gate columns between the PMOS and NMOS logic
Y_IN = 5.76                                             # input stubs (Metal1) and their Via1


def _via2(f, x, y):
    f.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    f.box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    f.box("Metal3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def _m3h(f, y, x1, x2):
    f.box("Metal3", min(x1, x2) - 0.145, y - 0.10, max(x1, x2) + 0.145, y + 0.10)


def _logic_gate(f, x, ng):
    """PMOS (upper row) over NMOS (top zone), both ng fingers L 0.13 at x, each finger contacted on its own:
    a Metal1 column per finger across Y_BAND joins the PMOS and NMOS gate contacts. Returns (p, n, gc)."""
    p = f.mos("pmos", PMOS_WF, 0.13, ng, x, Y_P)
    n = f.mos("nmos", NMOS_LOGIC_WF, 0.13, ng, x, Y_NT)
    gc = []
    for k in range(ng):
        gx = p.gates[k] + 0.065
        gc.append(gx)
        f.box("GatPoly", gx - 0.15, p.top + 0.18, gx + 0.15, n.y - 0.18)
        f.box("Cont", gx - 0.08, p.top + 0.25, gx + 0.08, p.top + 0.41)
        f.box("Cont", gx - 0.08, n.y - 0.41, gx + 0.08, n.y - 0.25)
        f.box("Metal1", gx - 0.15, Y_BAND[0], gx + 0.15, Y_BAND[1])
    return p, n, gc


def _gate_via_bar(f, d, x):
    """Via1 on the lower-row gate bar of d at x (the bar is widened to reach x)."""
    yb = d.top + 0.18
    gx = [g + d.l / 2 for g in d.gates]
    x1, x2 = min(gx[0] - 0.15, x - 0.145), max(gx[-1] + 0.15, x + 0.145)
    f.box("GatPoly", min(gx[0] - 0.15, d.gates[0]), yb, max(gx[-1] + 0.15, d.gates[-1] + d.l), yb + 0.30)
    for cx in gx:
        f.box("Cont", cx - 0.08, yb + 0.07, cx + 0.08, yb + 0.23)
    f.box("Metal1", x1, yb + 0.02, x2, yb + 0.28)
    yc = yb + 0.15
    f.via1(x, yc)
    return yc


# uxel_isteer4's guard ring around the lower-row NMOS: bottom side = the rail tap, left/right sides RING_W wide
# with their outer edge at tech.EDGE_KEEPOUT, top side Activ ISTEER4_RING_TOP (Gat.d 0.07 above the gate bars'
# GatPoly at 2.78; NW.f 0.24 below the top-row NWell at 3.39), pSD 0.03 past the Activ everywhere. Lower-row
# N+ Activ then keeps Act.b (0.21) from the ring's Activ and pSD.d (0.18) from its pSD: 1.05 um from each edge.
# The whole content (both rows) sits one site (ISTEER4_DX) to the right of where a ringless 39-site cell had
# it, in 41 sites: 40 would need 19.40 um (0.61..17.91 shifted to 1.05, plus 1.05 on the right).
ISTEER4_SITES = 41
ISTEER4_DX = tech.SITE_W            # one site: every Metal2 track and rail contact keeps its place in the content
RING_W = 0.30
ISTEER4_RING_TOP = (2.85, 3.15)
RING_PAD = 0.30                     # Metal1 over a top-side contact: 0.30 x 0.30 (M1.d 0.09 um2)
M1_SPACE = 0.18                     # M1.b
N_TO_RING = max(0.21, 0.03 + 0.18)  # N+ Activ from the ring's Activ: Act.b, and pSD.d past its 0.03 pSD


def _isteer4_ring(f):
    """Closed p+ tie ring (Activ, pSD 0.03 over) around the lower row. Sides: a contact column and Metal1 from
    the VSS rail up. Top side: the output pins and gate-bar lines leave it no Metal1 along its length, so it
    carries a contact under a 0.30 x 0.30 Metal1 pad in every gap of the lower-row Metal1 wide enough for one
    (M1.b to every line around it), so that no point of the tie is more than 6 um from a contact (LU.d1).
    Returns (x1, x2, top-side contact centres)."""
    from uxel.frame import db, nm
    x1, x2 = tech.EDGE_KEEPOUT, f.W - tech.EDGE_KEEPOUT
    t1, t2 = ISTEER4_RING_TOP
    # Metal1 already drawn near the top side, projected onto x (0.18 + a 0.02 margin either side)
    band = db.Region(db.Box(nm(x1), nm(t1 - M1_SPACE - 0.02), nm(x2), nm(t2 + M1_SPACE + 0.02)))
    m1 = db.Region(f.top.begin_shapes_rec(f.li["Metal1"])) & band
    blocked = sorted((b.bbox().left / 1000 - M1_SPACE - 0.02, b.bbox().right / 1000 + M1_SPACE + 0.02)
                     for b in m1.each())
    free, x = [], x1 + RING_W + M1_SPACE + 0.02
    for a, b in blocked + [(x2 - RING_W - M1_SPACE - 0.02, x2)]:
        if a - x >= RING_PAD:
            free.append((x + a) / 2)
        x = max(x, b)
    pads = [round(round(c * 200) / 200, 3) for c in free]          # 5 nm grid
    for xa in (x1, x2 - RING_W):
        f.box("Activ", xa, -0.15, xa + RING_W, t2)
        f.box("pSD", xa - 0.03, -0.18, xa + RING_W + 0.03, t2 + 0.03)
        f.box("Metal1", xa, 0.0, xa + RING_W, t2)
        f.cont_col(xa + RING_W / 2, 0.15, t2)
    f.box("Activ", x1, t1, x2, t2)
    f.box("pSD", x1 - 0.03, t1 - 0.03, x2 + 0.03, t2 + 0.03)
    for c in pads:
        f.box("Cont", c - 0.08, (t1 + t2) / 2 - 0.08, c + 0.08, (t1 + t2) / 2 + 0.08)
        f.box("Metal1", c - RING_PAD / 2, t1, c + RING_PAD / 2, t2)
    far = _tie_beyond_cont(f)
    assert not far, f"guard ring: tie more than {LU_D1} um from a contact (LU.d1) at {far}"
    return x1, x2, pads


LU_D1 = 6.0     # LU.d1: max. extension of a substrate tie's Activ beyond a contact


def _tie_beyond_cont(f):
    """The parts of the cell's substrate ties (P+ Activ outside NWell) further than LU_D1 from a contact on them,
    measured inside Activ NOT GatPoly in steps of 0.21 um, as the kit's LU.d1 measures it (the kit's deck leaves
    closed rings out of LU.d1; this does not). Returns their boxes (um)."""
    from uxel.frame import db, nm

    def reg(layer):
        return db.Region(f.top.begin_shapes_rec(f.li[layer])).merged()
    act, gp = reg("Activ"), reg("GatPoly")
    tie = (act & reg("pSD")) - reg("NWell")
    inside, reach = act - gp, reg("Cont") & tie
    step = 0.21
    for _ in range(int(LU_D1 / step)):
        reach = reach.sized(nm(step)) & inside
    reach = reach.sized(nm(LU_D1 - int(LU_D1 / step) * step)) & inside
    return [str(p.bbox()) for p in (tie - reach - gp).each()]


def isteer4(name, out):
    f = half_well_frame(name, ISTEER4_SITES)
    for lay, ld in (("Via2", (29, 0)), ("Metal3", (30, 0))):
        if lay not in f.li:
            f.li[lay] = f.ly.layer(*ld)
    W = f.W
    dx = ISTEER4_DX
    n_min = tech.EDGE_KEEPOUT + RING_W + N_TO_RING        # lower-row N+ Activ inside the ring
    # ---- lower row: tail, park switch, switch tree
    x = LOW_KEEPOUT + dx
    assert x >= n_min - 1e-9, f"lower row starts at {x:.2f}, inside the ring's clearance ({n_min:.2f})"
    mt = f.mos("nmos", TAIL_WF, TAIL_L, 2, x, Y_N)
    mk = f.mos("nmos", TAIL_WF, 0.13, 2, mt.x + mt.width + 0.42, Y_N)
    sw = {}
    xs = mk.x + mk.width + 0.42
    for nm in ("M10", "M11", "M20", "M21", "M22", "M23"):
        sw[nm] = f.mos("nmos", TAIL_WF, 0.13, 3, xs, Y_N)
        xs = sw[nm].x + sw[nm].width + 0.42
    assert xs - 0.42 <= W - n_min + 1e-9, f"lower row too wide ({xs - 0.42:.2f}, ring clearance {W - n_min:.2f})"
    # MT: sources to VSS, drain to C, gate bar = VBN on its track (the bar's Metal1 reaches the via there)
    for k in mt.sources:
        f.strip_to_rail(mt, k)
    xv = tech.BIAS_TRACK_X
    gx = [g + mt.l / 2 for g in mt.gates]
    gl = f.gate_bar(mt, extend_left=max(0.0, gx[0] - 0.15 - (xv - 0.145)),
                    extend_right=max(0.0, xv + 0.145 - (gx[-1] + 0.15)))
    yg = (gl[1] + gl[3]) / 2
    f.via1(xv, yg)
    f.bias_pin(1.2, yg + 0.145)
    # Metal2 lines: C, X0, X1 (vias on their strips)
    members = {"C": [(mt, [1]), (mk, [0, 2]), (sw["M10"], [0, 2]), (sw["M11"], [0, 2])],
               "X0": [(sw["M10"], [1, 3]), (sw["M20"], [0, 2]), (sw["M21"], [0, 2])],
               "X1": [(sw["M11"], [1, 3]), (sw["M22"], [0, 2]), (sw["M23"], [0, 2])]}
    for net, mem in members.items():
        xs_ = []
        for d, ks in mem:
            for k in ks:
                f.via1(d.strip_cx(k), Y_T[net])
                xs_.append(d.strip_cx(k))
        f.m2hw(Y_T[net], min(xs_), max(xs_))
    # MK drain = VDD (Metal2 up to the rail)
    xkd = mk.strip_cx(1)
    f.via1(xkd, Y_T["X1"])
    f.m2(xkd, Y_T["X1"], tech.ROW_H)
    f.via1(xkd, tech.ROW_H, m1=False)
    # outputs I0..I3: drains joined on Metal2, up to a Metal1 pin above the gate bars
    y_pin = 3.12
    for i, nm in enumerate(("M20", "M21", "M22", "M23")):
        d = sw[nm]
        for k in d.drains:
            f.via1(d.strip_cx(k), Y_T["I"])
        f.m2hw(Y_T["I"], d.strip_cx(1), d.strip_cx(3))
        f.m2(d.strip_cx(3), Y_T["I"], y_pin)
        f.via1(d.strip_cx(3), y_pin)
        f.pin_m1(f"I{i}", d.x + 0.10, y_pin - 0.15, d.x + d.width - 0.10, y_pin + 0.15)
    # ---- upper row: logic. gate centres chosen so that the Metal2 drops miss each other (see notes)
    inv_en = _logic_gate(f, dx + 2.30 - 0.405, 1)
    inv_s1 = _logic_gate(f, dx + 3.60 - 0.405, 1)
    nor_h = _logic_gate(f, dx + 4.70 - 0.405, 2)        # G1B = NOR(S1, ENB): A = S1 (left), B = ENB
    nor_g = _logic_gate(f, dx + 7.24 - 0.405, 2)        # G1 = NOR(S1B, ENB)
    inv_s0 = _logic_gate(f, dx + 10.00 - 0.405, 1)
    gates = (inv_en, inv_s1, nor_h, nor_g, inv_s0)
    f.box("pSD", inv_en[0].x - 0.18, Y_P - 0.30, inv_s0[0].x + inv_s0[0].width + 0.18, Y_P + PMOS_WF + 0.30)
    ydp, ydn = Y_P + PMOS_WF - 0.20, Y_NT + 0.23          # output vias on PMOS / NMOS drain strips
    outs = {}
    for key, (p, n, gc) in zip(("ENB", "S1B", "G1B", "G1", "S0B"), gates):
        f.strip_to_vdd(p, 0)
        for k in n.sources:
            f.strip_to_top_vss(n, k)
        kp = p.ng                                       # PMOS output strip: the last one
        xo = p.strip_cx(kp)
        f.via1(xo, ydp)
        f.via1(n.strip_cx(1), ydn)
        f.m2(xo, ydp, ydn)
        if abs(n.strip_cx(1) - xo) > 1e-6:
            f.m2hw(ydn, n.strip_cx(1), xo)
        outs[key] = xo
    # input stubs and pins
    def stub(gx, side, reach=0.9):
        x1, x2 = (gx - reach, gx + 0.15) if side < 0 else (gx - 0.15, gx + reach)
        f.box("Metal1", x1, Y_IN - 0.13, x2, Y_IN + 0.13)
        return gx + side * (reach - 0.15)

    def pin_box(net, gx):
        f.pin_m1(net, gx - 1.15, Y_BAND[0], gx + 0.15, Y_BAND[1])

    pin_box("EN", inv_en[2][0])
    pin_box("S0", inv_s0[2][0])
    f.pin_m1("S1", inv_s1[2][0] - 0.15, Y_BAND[0], nor_h[2][0] + 0.15, Y_BAND[1])
    d_enb_h = stub(nor_h[2][1], +1)
    d_enb_g = stub(nor_g[2][1], +1)
    d_s1b = stub(nor_g[2][0], -1)
    d_s0 = inv_s0[2][0] - 0.75
    for xd in (d_enb_h, d_enb_g, d_s1b, d_s0):
        f.via1(xd, Y_IN)
    # ---- nets down to the lower row and along Metal3
    y_bar = {}
    y_bar["ENB"] = _gate_via_bar(f, mk, outs["ENB"])
    y_bar["G1B"] = _gate_via_bar(f, sw["M10"], outs["G1B"])
    y_bar["G1"] = _gate_via_bar(f, sw["M11"], outs["G1"])
    y_bar["S0B"] = _gate_via_bar(f, sw["M20"], outs["S0B"])
    for net in ("ENB", "G1B", "G1", "S0B"):
        f.m2(outs[net], y_bar[net], ydp)
    xs21 = sw["M21"].gates[1] + 0.065
    xs22 = sw["M22"].gates[1] + 0.065
    xs23 = sw["M23"].gates[1] + 0.065
    y21 = _gate_via_bar(f, sw["M21"], xs21)
    y22 = _gate_via_bar(f, sw["M22"], xs22)
    y23 = _gate_via_bar(f, sw["M23"], xs23)
    ya, yb3 = Y_M3
    # ENB: inverter output (passes ya), NOR B inputs drop to ya
    for xd in (d_enb_h, d_enb_g):
        f.m2(xd, ya, Y_IN)
    for xd in (outs["ENB"], d_enb_h, d_enb_g):
        _via2(f, xd, ya)
    _m3h(f, ya, outs["ENB"], d_enb_g)
    # S0B: inverter output to M22's gate
    f.m2(xs22, y22, ya)
    for xd in (outs["S0B"], xs22):
        _via2(f, xd, ya)
    _m3h(f, ya, outs["S0B"], xs22)
    # S1B: inverter output down to yb3, NOR_G1 A input drops to yb3
    f.m2(outs["S1B"], yb3, ydp)
    f.m2(d_s1b, yb3, Y_IN)
    for xd in (outs["S1B"], d_s1b):
        _via2(f, xd, yb3)
    _m3h(f, yb3, outs["S1B"], d_s1b)
    # S0: pin drop to yb3, up from M21 and M23 gates
    f.m2(d_s0, yb3, Y_IN)
    f.m2(xs21, y21, yb3)
    f.m2(xs23, y23, yb3)
    for xd in (d_s0, xs21, xs23):
        _via2(f, xd, yb3)
    _m3h(f, yb3, d_s0, xs23)
    # ---- guard ring around the lower row, its top-side contacts where the Metal1 above leaves room
    _isteer4_ring(f)
    f.write(out)
    return f


# ---- uxel_isteer4 check ------------------------------------------------------------------------------
SEL_PAIR = "sg13_lv_nmos w=2u l=0.13u ng=2 m=1"     # the pair of a uxel_cmlbuf_1 (2 x 1.0/0.13 um)
SEL_LOAD = f"rppd w=0.5e-6 l={CMLBUF_LOAD_L}e-6 b=0 m=1"


def _steer_bench(c, corner, probe, pins, inputs, direct=False, extra=("c",)):
    """The decoder (extracted) feeding a 4:1 CML selector: four pairs (2 x 1.0/0.13 um, as uxel_cmlbuf_1)
    whose tails are I0..I3 and whose drains share two 3.6 kohm rppd loads. VBN from the bench's ideal mirror.
    inputs: {pin: spice source text}. direct: a tail unit straight into pair 3 instead (comparison)."""
    vdd = tech.CORNERS[corner]["vdd"]
    deck = [f"* {c.name} at {corner}"] + _corner_libs(corner) + [
        f".include {Path(probe).resolve()}", ".option rshunt=1e12",
        f"VDD vdd 0 {vdd}", "IREF vdd vbn 50u", "XMREF vbn vbn 0 0 sg13_lv_nmos w=1.8u l=0.5u ng=1 m=1",
        f"VDUT vdut 0 {vdd}", f"VAN an 0 {vdd - 0.4}",
        f"XRP vdd zp 0 {SEL_LOAD}", f"XRN vdd zn 0 {SEL_LOAD}"]
    for k in range(4):
        deck += [f"XA{k} zn vdd t{k} 0 {SEL_PAIR}", f"XB{k} zp an t{k} 0 {SEL_PAIR}", f"VI{k} t{k} i{k} 0"]
    if direct:
        deck += ["XTD i3 vbn 0 0 sg13_lv_nmos w=3.6u l=0.5u ng=2 m=1"] + [f"RI{k} i{k} 0 1e12" for k in range(3)]
    else:
        nodes = {"VDD": "vdut", "VSS": "0", "VBN": "vbn", "I0": "i0", "I1": "i1", "I2": "i2", "I3": "i3",
                 "S0": "s0", "S1": "s1", "EN": "en"}
        deck.append(_inst("XDUT", c.name, pins, nodes, extra=list(extra)))
        deck += [f"V{p.lower()} {p.lower()} 0 {src}" for p, src in inputs.items()]
    return deck


def check_isteer4(c):
    """Which output carries the current (a digital word per vector) from the extracted cell at tt and ss,
    against the Verilog model; steering quality and a DC table over temperature (limits in [dc])."""
    from uxel import sim
    lim = _limits(c, "dc")
    text = Path(c.pex).read_text()
    cn = {n[0] if n[2] == "VSS" else n[2] for _, n, m in _devices_in(text) if m == "sg13_lv_nmos" and n[1] == "VBN"}
    if len(cn) != 1:
        raise tech.FlowError(c.name, c.pex, f"cannot find the tail node C ({cn})")
    cnodes = {"C": cn.pop()}
    ptext, pins = _expose(text, c.name, cnodes)
    cextra, cpm = _probe_map(cnodes, pins, {"VDD": "vdut", "VSS": "0", "VBN": "vbn", "I0": "i0", "I1": "i1",
                                            "I2": "i2", "I3": "i3", "S0": "s0", "S1": "s1", "EN": "en"})
    run = c.dir / "steer"
    run.mkdir(parents=True, exist_ok=True)
    probe = run / f"{c.name}_probe.spice"
    probe.write_text(ptext)
    fails, logic, trows = [], {}, []
    order = ["S0", "S1", "EN"]
    seq = sim.vectors(len(order))
    bit, edge = 2e-9, 50e-12
    for corner in tech.CORNERS:
        vdd = tech.CORNERS[corner]["vdd"]
        srcs = {}
        for j, p in enumerate(order):
            pts = [(0.0, vdd * seq[0][j])]
            for i in range(1, len(seq)):
                if seq[i][j] != seq[i - 1][j]:
                    pts += [(i * bit, vdd * seq[i - 1][j]), (i * bit + edge, vdd * seq[i][j])]
            srcs[p] = "PWL(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in pts) + ")"
        deck = _steer_bench(c, corner, probe, pins, srcs, extra=cextra)
        tstop = len(seq) * bit
        deck += [f".temp {tech.CORNERS[corner]['temp']}", ".control", "option numdgt=7", f"tran 5p {tstop:.4g}",
                 "let a0 = i(VI0)", "let a1 = i(VI1)", "let a2 = i(VI2)", "let a3 = i(VI3)",
                 f"let vc = v({cpm['C']})", "let isup = -i(VDUT)", "set wr_singlescale",
                 "wrdata wave.txt a0 a1 a2 a3 vc isup", "echo ROW 1", ".endc", ".end"]
        d = run / f"tran_{corner}"
        _ngspice(c.name, d, "tran", "\n".join(deck) + "\n", width=1, n=1)
        cols = _read_cols(d / "wave.txt", 7, cell=c.name, until=tstop)
        words, sel, leak, delays, parked, missed = steer_measure(seq, cols, bit, edge)
        if missed:
            fails.append(f"{corner}: no selection time for {len(missed)} vectors (first: vector {missed[0]}): the "
                         f"selected output never reached half its current in the bit")
        model = tech.CELLS / c.name / f"{c.name}.v"
        ver = sim.verilog_outputs(c.name, c.spec, model, seq, d / "verilog")
        ok = ver == words
        logic[corner] = {"ngspice": words, "verilog": ver, "match": ok}
        if not ok:
            bad = [k for k in words if words[k] != ver[k]]
            fails.append(f"{corner}: outputs {bad} differ from the Verilog model")
        trows.append([corner, "match" if ok else "MISMATCH", _fmt(min(sel)), _fmt(max(sel)),
                      _fmt(max(leak), 3), _fmt(max(p[0] for p in parked), 3),
                      _fmt(max(delays), 0) if delays and not missed else "-"])
        if max(leak) > lim["leak_max_ua"]:
            fails.append(f"{corner}: unselected output carries {max(leak):.2f} uA > {lim['leak_max_ua']}")
        if max(p[0] for p in parked) > lim["leak_max_ua"]:
            fails.append(f"{corner}: an output carries {max(p[0] for p in parked):.2f} uA while parked")
        if not delays:
            fails.append(f"{corner}: no selection time measured")
        elif max(delays) > lim["select_max_ps"]:
            fails.append(f"{corner}: selection takes {max(delays):.0f} ps > {lim['select_max_ps']}")
    # DC over temperature: I3 selected, then parked; the same pair on a direct tail unit for comparison
    dtab = []
    for corner in tech.CORNERS:
        vdd = tech.CORNERS[corner]["vdd"]
        res = {}
        for state, ins in (("on", {"S0": vdd, "S1": vdd, "EN": vdd}), ("off", {"S0": vdd, "S1": vdd, "EN": 0})):
            deck = _steer_bench(c, corner, probe, pins, ins, extra=cextra)
            exprs = ["i(VI3)*1e6", "max(max(i(VI0),i(VI1)),i(VI2))*1e6", "-i(VDUT)*1e6", f"v({cpm['C']})",
                     "(v(zp)-v(zn))*1e3", "v(t3)"]
            res[state] = _ngspice(c.name, run, f"dc_{corner}_{state}", "\n".join(deck + _temp_loop(exprs)) + "\n",
                                  width=7, temps=True)
        deck = _steer_bench(c, corner, probe, pins, {}, direct=True)
        res["direct"] = _ngspice(c.name, run, f"dc_{corner}_direct", "\n".join(
            deck + _temp_loop(["i(VI3)*1e6", "(v(zp)-v(zn))*1e3"])) + "\n", width=3, temps=True)
        for on, off, dr in zip(res["on"], res["off"], res["direct"]):
            tc, i3, lk, isup, vc, sw, vt3 = on
            loss = (1 - i3 / dr[1]) * 100
            dtab.append([corner, int(tc), _fmt(i3), _fmt(dr[1]), _fmt(loss), _fmt(abs(sw)), _fmt(vc * 1e3, 0),
                         _fmt((vt3 - vc) * 1e3, 0), _fmt(isup), _fmt(off[4] * 1e3, 0), _fmt(off[3]),
                         _fmt(max(off[1], off[2]), 3)])
            where = f"{corner} {int(tc)} C"
            if loss > lim["steer_loss_max_pct"]:
                fails.append(f"selected current {i3:.1f} uA is {loss:.1f} % below a direct tail "
                             f"({dr[1]:.1f}) at {where}")
            if abs(sw) < lim["swing_min_mv"]:
                fails.append(f"selector swing {abs(sw):.0f} mV < {lim['swing_min_mv']} at {where}")
            if max(off[1], off[2]) > lim["leak_max_ua"]:
                fails.append(f"parked: an output carries {max(off[1], off[2]):.2f} uA at {where}")
    res_ = {"ok": not fails, "logic": logic, "steering": trows, "table": dtab,
            "why": ("decoder: " + "; ".join(fails[:3]) if fails else "decoder logic, steering and DC clean")
            + f", report {run}"}
    (run / "result.json").write_text(json.dumps(res_, indent=1, default=str))
    stab = ("| corner | outputs vs Verilog | selected min (uA) | selected max (uA) | worst unselected (uA) | "
            "worst output while parked (uA) | selection time (ps) |\n|---|---|---|---|---|---|---|\n"
            + "\n".join("| " + " | ".join(str(x) for x in r) + " |" for r in trows))
    res_["datasheet"] = {
        "title": "Steering after extraction: a 4:1 CML selector on I0..I3",
        "header": ["corner", "T (C)", "I3 selected (uA)", "direct tail unit (uA)", "steering loss (%)",
                   "selector swing (mV)", "node C (mV)", "switch drop T3 - C (mV)", "supply (uA)",
                   "parked: C (mV)", "parked: supply (uA)", "parked: worst output (uA)"],
        "rows": dtab,
        "notes": ["\nBench: VBN from the flow's ideal reference mirror; I0..I3 are the tails of four pairs "
                  "(sg13_lv_nmos 2 x 1.0/0.13 um, as uxel_cmlbuf_1) sharing two 3.6 kohm rppd loads, inputs "
                  "AP = VDD, AN = VDD - 0.4 V. Direct tail unit: pair 3 on a plain 2 x 1.8/0.5 um tail on VBN. "
                  "Supply: this cell's VDD current (it carries the parked tail current when EN = 0). Node C is "
                  "the tail drain: it moves only between the selected pair's tail voltage less the two switch "
                  "drops and VDD less a VGS when parked, so the tail stays in saturation (small internal swing).",
                  f"\nLimits ([dc]): steering loss <= {lim['steer_loss_max_pct']} %, unselected or parked output "
                  f"<= {lim['leak_max_ua']} uA, selector swing >= {lim['swing_min_mv']} mV, selection <= "
                  f"{lim['select_max_ps']} ps. Logic: {len(seq)} vectors of S0, S1, EN, {bit * 1e9:.0f} ns each, "
                  f"{edge * 1e12:.0f} ps edges; an output is 1 when it carries more than 40 uA at 90 % of the bit; "
                  "selection time from the input edge to 50 % of the selected current. tt: 25 C, ss: 125 C.",
                  "\n" + stab]}
    return res_


def steer_measure(seq, cols, bit, edge):
    """The decoder's transient run read at 90 % of each bit: (output words, selected currents, worst unselected
    currents, selection times (ps), (worst output, supply) while parked, vectors whose selection time was not
    found). cols: time, I0..I3 currents, node C, supply (_read_cols). An output is 1 above 40 uA; the selection
    time runs from the input edge's middle to the selected output's first sample at half its final current."""
    t = cols[0]
    words, sel, leak, delays, parked, missed = {f"I{k}": "" for k in range(4)}, [], [], [], [], []
    for i, v in enumerate(seq):
        ts = (i + 0.9) * bit
        cur = [_interp(ts, t, cols[1 + k]) for k in range(4)]
        tot = _interp(ts, t, cols[6]) * 1e6
        for k in range(4):
            words[f"I{k}"] += "1" if cur[k] > 40e-6 else "0"
        if v[2]:
            k = 2 * v[1] + v[0]
            sel.append(cur[k] * 1e6)
            leak.append(max(cur[j] for j in range(4) if j != k) * 1e6)
            if i > 0 and tuple(seq[i - 1]) != tuple(v):   # time to 50 % of the final current
                t0 = i * bit + edge / 2
                half = 0.5 * cur[k]
                tk = [tt for tt, y in zip(t, cols[1 + k]) if t0 <= tt <= ts and y >= half]
                if tk:
                    delays.append((tk[0] - t0) * 1e12)
                else:
                    missed.append(i)
        else:
            parked.append((max(cur) * 1e6, tot))
    return words, sel, leak, delays, parked, missed


def _read_cols(path, n, cell="-", until=None):
    """Columns (lists) of an ngspice `wrdata` file written with wr_singlescale (time, then the vectors), read
    and judged by uxel.sim.read_columns (a missing, garbled, cut or empty wave raises FlowError naming it)."""
    from uxel.sim import read_columns
    return read_columns(path, n, until, cell).T.tolist()


def _interp(x, xs, ys):
    import bisect
    i = bisect.bisect_left(xs, x)
    if i <= 0:
        return ys[0]
    if i >= len(xs):
        return ys[-1]
    x0, x1, y0, y1 = xs[i - 1], xs[i], ys[i - 1], ys[i]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0) if x1 > x0 else y1


# ---- offset report: sum of squares (thesis section 4.1) against an ngspice Monte Carlo ------------------
# Kit mismatch figures (one sigma, per device instance): sg13g2_moslv_mismatch.lib and the rppd model
KIT_MM = {"nmos_delvto_mV_um": 3.9, "nmos_factuo_pct_um": 0.5, "nmos_dw_nm": 4.0, "nmos_dl_nm": 2.0,
          "rppd_rsh_pct_um": 1.5, "rppd_w_um_sqrt_um": 0.01, "rppd_l_um_sqrt_um": 0.01}
OFFSET_CELL = FANOUT_CELL
OFFSET_CM_BELOW_VDD = 0.18      # input common mode: VDD - 0.18 V (the middle of a 0.36 V CML swing)


def offset_deck(pex, libs, n, seed):
    """n copies of the extracted CML stage, each in a loop that nulls its differential output: the
    differential input it then needs is its input offset (AP - AN)."""
    text = Path(pex).read_text()
    pins = _subckt_pins(text, OFFSET_CELL)
    vdd = tech.CORNERS["tt"]["vdd"]
    head = [f"* {OFFSET_CELL} input offset: {n} copies, seed {seed}", f".option seed={seed}",
            ".option rshunt=1e12", f".temp {tech.CORNERS['tt']['temp']}"] + libs + [
        text, f"VDD vdd 0 {vdd}", f"VCM cm 0 {vdd - OFFSET_CM_BELOW_VDD}", "IREF vdd vbn 50u",
        "XMREF vbn vbn 0 0 sg13_lv_nmos w=1.8u l=0.5u ng=1 m=1 mm_ok=0"]

    def copy(k):
        nd = {"VDD": "vdd", "VSS": "0", "VBN": "vbn", "AP": f"ap{k}", "AN": f"an{k}", "ZP": f"zp{k}", "ZN": f"zn{k}"}
        return [f"EVD{k} vd{k} 0 zn{k} zp{k} 2000", f"EAP{k} ap{k} cm vd{k} 0 0.5", f"EAN{k} an{k} cm vd{k} 0 -0.5",
                _inst(f"XS{k}", OFFSET_CELL, pins, nd)]
    return head, copy


def offset_mc(cell, run_dir, pex, mos, res, n=MC_N, seed=MC_SEED):
    """Input offsets (mV) of n Monte Carlo copies; mos/res: True = the kit's mismatch section."""
    k = tech.kit_tech() / "ngspice" / "models"
    libs = [f".lib {k / 'cornerMOSlv.lib'} mos_tt{'_mismatch' if mos else ''}",
            f".lib {k / 'cornerRES.lib'} res_typ{'_mismatch' if res else ''}"]
    head, copy = offset_deck(pex, libs, n, seed)
    name = f"offset_{'mos' if mos else ''}{'res' if res else ''}"
    return [v * 1e3 for v in _mc(cell, run_dir, name, head, copy, lambda j: f"v(vd{j})", n=n, seed=seed)]


def _rppd_sigma_pct(w, l):
    """One rppd's resistance sigma (%) from the r3_cmc local-variation terms, heads (no mismatch) excluded."""
    weff = w + 0.006
    s_rsh = KIT_MM["rppd_rsh_pct_um"] / math.sqrt(l * weff)
    s_w = 100 * KIT_MM["rppd_w_um_sqrt_um"] / math.sqrt(l) / weff
    s_l = 100 * KIT_MM["rppd_l_um_sqrt_um"] / math.sqrt(weff) / l
    body = RSH_RPPD * l / weff
    return math.sqrt(s_rsh ** 2 + s_w ** 2 + s_l ** 2) * body / rppd_r(w, l), (s_rsh, s_w, s_l)


def offset_analysis(cell, run_dir, pex):
    """Nominal operating point of the stage at balance: tail current, small-signal gain, Id/gm per side."""
    k = tech.kit_tech() / "ngspice" / "models"
    libs = [f".lib {k / 'cornerMOSlv.lib'} mos_tt", f".lib {k / 'cornerRES.lib'} res_typ"]
    head, copy = offset_deck(pex, libs, 1, 1)
    head = [h for h in head if not h.startswith(".option seed")]
    pins = _subckt_pins(Path(pex).read_text(), OFFSET_CELL)
    vdd = tech.CORNERS["tt"]["vdd"]
    dv = 1e-3
    lines = head + [f"VDUT vdut 0 {vdd}", f"VAP ap cm {dv / 2}", f"VAN an cm {-dv / 2}",
                    _inst("XS", OFFSET_CELL, pins, {"VDD": "vdut", "VSS": "0", "VBN": "vbn", "AP": "ap", "AN": "an",
                                                    "ZP": "zp", "ZN": "zn"}),
                    ".control", "option numdgt=7", "op", "let a = (v(zp)-v(zn))", "let it = -i(VDUT)",
                    "echo ROW $&a $&it", ".endc", ".end"]
    a, it = _ngspice(cell, run_dir, "offset_nominal", "\n".join(lines) + "\n", width=2, n=1)[0]
    gain = a / dv
    r = rppd_r(RPPD_W, CMLBUF_LOAD_L)
    gm = gain / r                   # per side (differential gain = gm R)
    return {"tail_ua": it * 1e6, "gain": gain, "gm_ms": gm * 1e3, "id_over_gm_mV": (it / 2) / gm * 1e3}


def offset_sum_of_squares(op):
    """The thesis's method: independent mismatch terms, each referred to the input, added in squares."""
    w_f, l_f, nf = 1.0, 0.13, 2                  # uxel_cmlbuf_1 pair: 2 fingers of 1.0/0.13 um per side
    a_side = nf * w_f * l_f
    s_vt = KIT_MM["nmos_delvto_mV_um"] / math.sqrt(a_side) * math.sqrt(2)
    s_b = KIT_MM["nmos_factuo_pct_um"] / math.sqrt(a_side) * math.sqrt(2)
    s_l = 100 * KIT_MM["nmos_dl_nm"] * 1e-3 / l_f / math.sqrt(nf) * math.sqrt(2)
    s_w = 100 * KIT_MM["nmos_dw_nm"] * 1e-3 / w_f / math.sqrt(nf) * math.sqrt(2)
    s_r1, parts = _rppd_sigma_pct(RPPD_W, CMLBUF_LOAD_L)
    s_r = s_r1 * math.sqrt(2)
    k = op["id_over_gm_mV"] / 100                 # mV per % of current (or load) imbalance
    terms = [("pair threshold (delvto)", f"{KIT_MM['nmos_delvto_mV_um']} mV um / sqrt(WL), WL = {a_side:.2f} um2 "
              "per side", s_vt),
             ("pair current factor (factuo)", f"{KIT_MM['nmos_factuo_pct_um']} % um / sqrt(WL): "
              f"{s_b:.2f} % between sides, x Id/gm", k * s_b),
             ("pair channel length (dl)", f"{KIT_MM['nmos_dl_nm']} nm per finger on L 0.13 um: {s_l:.2f} %, x Id/gm",
              k * s_l),
             ("pair channel width (dw)", f"{KIT_MM['nmos_dw_nm']} nm per finger on W 1.0 um: {s_w:.2f} %, x Id/gm",
              k * s_w),
             ("load rppd (rsh, w, l)", f"{KIT_MM['rppd_rsh_pct_um']} % um, {KIT_MM['rppd_w_um_sqrt_um']} and "
              f"{KIT_MM['rppd_l_um_sqrt_um']} um^1.5 on 0.5 x {CMLBUF_LOAD_L} um: {s_r1:.2f} % per resistor "
              f"({parts[0]:.2f}, {parts[1]:.2f}, {parts[2]:.2f}), {s_r:.2f} % between loads, x Id/gm", k * s_r)]
    mos = math.sqrt(sum(t[2] ** 2 for t in terms[:4]))
    res = terms[4][2]
    return terms, mos, res, math.sqrt(mos ** 2 + res ** 2)


def offset_report(run_dir, md=None, n=MC_N, seed=MC_SEED):
    """Build an extracted uxel_cmlbuf_1, compute both sigmas, write the markdown report (md) if given."""
    from uxel import layout, pex as pexmod
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = layout.build(OFFSET_CELL, out=run_dir / f"{OFFSET_CELL}.gds")
    px = pexmod.extract(OFFSET_CELL, gds, run_dir / "pex")
    op = offset_analysis(OFFSET_CELL, run_dir, px)
    terms, a_mos, a_res, a_all = offset_sum_of_squares(op)
    mc = {}
    for key, mos, res in (("all", True, True), ("mos", True, False), ("res", False, True)):
        mc[key] = _stats(offset_mc(OFFSET_CELL, run_dir, px, mos, res, n=n, seed=seed))
    out = {"op": op, "analytic_mV": {"all": a_all, "mos": a_mos, "res": a_res},
           "mc_mV": {k: {"mean": v[0], "sigma": v[1]} for k, v in mc.items()}, "n": n, "seed": seed,
           "terms": [(t[0], t[1], t[2]) for t in terms]}
    (run_dir / "offset.json").write_text(json.dumps(out, indent=1))
    if md:
        Path(md).write_text(offset_markdown(out))
    return out


def offset_markdown(o):
    op, a, m = o["op"], o["analytic_mV"], o["mc_mV"]
    rows = "\n".join(f"| {t[0]} | {t[1]} | {t[2]:.2f} |" for t in o["terms"])
    share_a = 100 * a["mos"] ** 2 / a["all"] ** 2
    share_m = 100 * m["mos"]["sigma"] ** 2 / m["all"]["sigma"] ** 2
    return f"""# Input offset of a CML stage: sum of squares against Monte Carlo

Generated by `python3 -m uxel.bias offset` (uxel/bias.py) from its own runs; do not edit. Report only: no
pass/fail bound rests on these numbers.

Stage: uxel_cmlbuf_1 (the CML->CMOS receivers uxel_cml2c_1 and uxel_cml2c_4 have an input stage of their
own, not analysed here), extracted with Magic, tt (mos_tt, res_typ), 1.2 V, 25 C, tail from the flow's ideal
50 uA reference mirror (no mismatch on the mirror), input common mode VDD - {OFFSET_CM_BELOW_VDD} V. Operating point (nominal):
tail {op['tail_ua']:.1f} uA, differential gain {op['gain']:.2f}, gm {op['gm_ms']:.3f} mS per side,
Id/gm {op['id_over_gm_mV']:.1f} mV.

## Sum of squares (thesis section 4.1, eq. 4.12-4.13)

Each mismatch is taken as an independent normal variable, referred to the input and added in squares. A
current-factor or load imbalance of x % moves the input offset by x % of Id/gm. Figures are the kit's
one-sigma local-variation parameters (sg13g2_moslv_mismatch.lib; rppd in resistors_mod_mismatch.lib, r3_cmc
local terms smm_rsh, smm_w, smm_l; the contact heads carry no mismatch).

| term | kit figure used | sigma of the input offset (mV) |
|---|---|---|
{rows}

## Both sigmas side by side

| mismatch switched on | sum of squares sigma (mV) | Monte Carlo sigma (mV) | Monte Carlo mean (mV) |
|---|---|---|---|
| MOS and rppd (mos_tt_mismatch, res_typ_mismatch) | {a['all']:.2f} | {m['all']['sigma']:.2f} | \
{m['all']['mean']:+.2f} |
| MOS only (mos_tt_mismatch, res_typ) | {a['mos']:.2f} | {m['mos']['sigma']:.2f} | {m['mos']['mean']:+.2f} |
| rppd only (mos_tt, res_typ_mismatch) | {a['res']:.2f} | {m['res']['sigma']:.2f} | {m['res']['mean']:+.2f} |

MOS-only share of the offset variance: {share_a:.0f} % by the sum of squares, {share_m:.0f} % by Monte Carlo.
Unlike the thesis's bipolar stage, where the resistors dominated (eq. 4.13), the small input pair dominates here.

Monte Carlo: ngspice, {o['n']} samples, `.option seed={o['seed']}` (reproducible: the same seed gives the same
samples); each sample is a copy of the extracted stage in a loop (gain 2000) that nulls its differential output,
so its differential input is its input offset; all copies are solved in one operating point.
"""


if __name__ == "__main__":
    import sys
    if sys.argv[1:] == ["offset"]:
        r = offset_report(tech.BUILD / "offset", md=tech.ROOT / "docs" / "offset.md")
        print(json.dumps({"analytic_mV": r["analytic_mV"], "mc_mV": r["mc_mV"]}, indent=1))
    elif sys.argv[1:] == ["sch"]:
        write_schematics()
    else:
        print("usage: python3 -m uxel.bias offset | sch")


# the flow runs these after uxel_cmlbuf_1's checks, so that fanout_pex finds its extraction (flow.order)
check_bias_tail.needs = check_bias_replica.needs = (FANOUT_CELL,)
