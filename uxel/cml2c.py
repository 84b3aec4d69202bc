"""CML-to-CMOS converters (uxel_cml2c_1/_2/_4, uxel_cml2c_cmp_1): sizes, layout generator, schematic
writer and the family checks named in their spec.toml [checks] extra.

Circuit (one fully differential core for all four cells; only the output stages differ):
  * input pair M1 (AP) / M2 (AN) on a tail T1 mirrored from VBN (22 fingers 0.55/0.5 um, about 300 uA with
    the bench's 50 uA reference), inside a closed p+ guard ring;
  * PMOS diode loads P1 (X) / P2 (Y), each mirrored twice: P3 (gate X) pulls O up and P6 (gate X) feeds the
    NMOS diode N3 (WB) whose mirror N4 pulls OB down; P5 (gate Y) pulls OB up and P4 (gate Y) feeds N1 (W)
    whose mirror N2 pulls O down. O and OB are two symmetric OTA outputs in antiphase that swing rail to
    rail. A one-finger cross-coupled pair C1 (X, gate Y) / C2 (Y, gate X) adds a little positive feedback
    on the diode loads;
  * I1 (O -> O1) and J1 (OB -> O1B), joined by a weak latch L1/L2, square up the two halves, so the output
    edges no longer depend on how fast a single-ended node rises versus falls (the duty cycle);
  * I2 (O1 -> Z) is the output stage sized like the kit's sg13g2_buf_1/_2/_4 (fingers of 0.37/0.56 um);
    uxel_cml2c_cmp_1 adds J2 (O1B -> ZN), the same stage on the other half, so Z and ZN are symmetric. It has
    no latch: each half's two inverters sit next to that half's output mirror (A's left of A, B's right of B,
    drawn mirrored), and a latch between them would have to cross the cell.

Frame rows (double height, NWell band 1.75..5.81): NMOS in the bottom row (in the guard ring, fingers
<= 0.55 um: pSD.j keeps NFET gates 0.30 um from the ring's and the rail tap's pSD) and in the top row;
PMOS in the band; thin poly bars (0.13 um, 0.07 um past the Activ) join the gates so that no Metal1 runs
across a device; gate contacts sit on pads at a device's end. layout tells where each net runs.
"""
import json
import math
import time
from pathlib import Path

from uxel import proc, tech
from uxel.tech import FlowError

# ---------------------------------------------------------------------------------------------------
# sizes (um).  One finger width per row; finger counts per device.
# ---------------------------------------------------------------------------------------------------
WF_RING = 0.55      # bottom-row NMOS inside the guard ring
WF_P = 1.0          # lower-band PMOS (mirrors)
WF_C = 0.9          # top-row NMOS mirror

# output stages: (nmos finger width, pmos finger width, fingers) per inverter; latch: (nmos, pmos) width
CELLS = {
    "uxel_cml2c_1": {"fd": True, "inv1": (0.40, 0.70, 2), "latch": (0.30, 0.45), "out": (0.37, 0.56, 2),
                     "drive": "sg13g2_buf_1"},
    "uxel_cml2c_2": {"fd": True, "inv1": (0.40, 0.70, 2), "latch": (0.30, 0.45), "out": (0.37, 0.56, 4),
                     "drive": "sg13g2_buf_2"},
    "uxel_cml2c_4": {"fd": True, "inv1": (0.34, 0.80, 3), "latch": (0.30, 0.45), "out": (0.37, 0.56, 8),
                     "drive": "sg13g2_buf_4"},
    "uxel_cml2c_cmp_1": {"fd": True, "zn": True, "inv1": (0.34, 0.80, 2), "latch": None,
                         "out": (0.37, 0.56, 2), "drive": "sg13g2_buf_1"},
}
# The first inverters (I1, J1) drive the output stage; _4's larger output stage needs 3 x 0.34/0.8 um (with
# 2 x 0.4/0.7 um its duty cycle at ss and fs, 1.08 V, was 55-60 % before layout). See
# "uxel_cml2c: sizing study against the 45-corner sweep".
# uxel_cml2c_cmp_1: no latch ("latch": None), each half's inverters next to its own mirror output; see
# _cmp_inverters and "uxel_cml2c: sizing study against the 45-corner sweep", section "Session 6".


FD_CORE = {"tail": 22, "pair": 10, "group": 4, "xc": 1, "group_n": 4}


def core(name):
    """FD_CORE with the cell's own overrides (CELLS[name]["core"])."""
    return {**FD_CORE, **CELLS[name].get("core", {})}


def devices(name):
    """The cell's devices as (name, kind, d, g, s, b, w_finger, l, fingers): the schematic's list and the
    layout's, from one table."""
    return _devices_fd(name)


def outputs(name):
    c = CELLS[name]
    return ["Z", "ZN"] if c.get("zn") else ["Z"]


def _devices_fd(name):
    """The fully differential core (module docstring) and the cell's inverters."""
    c = CELLS[name]
    k_ = core(name)
    tp, pp, g, xc = k_["tail"], k_["pair"], k_["group"], k_["xc"]
    ng = k_["group_n"]
    p = lambda n, d, gt, w, f: (n, "p", d, gt, "VDD", "VDD", w, 0.13, f)  # noqa: E731
    n = lambda n_, d, gt, w, f: (n_, "n", d, gt, "VSS", "VSS", w, 0.13, f)  # noqa: E731
    dv = [("T1", "n", "T", "VBN", "VSS", "VSS", WF_RING, 0.5, tp),
          ("M1", "n", "X", "AP", "T", "VSS", WF_RING, 0.13, pp),
          ("M2", "n", "Y", "AN", "T", "VSS", WF_RING, 0.13, pp),
          p("P1", "X", "X", WF_P, g), p("P3", "O", "X", WF_P, g), p("P6", "WB", "X", WF_P, g),
          p("C2", "Y", "X", WF_P, xc),
          p("P2", "Y", "Y", WF_P, g), p("P4", "W", "Y", WF_P, g), p("P5", "OB", "Y", WF_P, g),
          p("C1", "X", "Y", WF_P, xc),
          n("N1", "W", "W", WF_C, ng), n("N2", "O", "W", WF_C, ng),
          n("N3", "WB", "WB", WF_C, ng), n("N4", "OB", "WB", WF_C, ng)]
    inv = [("I1", "O", "O1", c["inv1"]), ("J1", "OB", "O1B", c["inv1"])]
    if c["latch"]:
        inv += [("L1", "O1", "O1B", c["latch"] + (1,)), ("L2", "O1B", "O1", c["latch"] + (1,))]
    inv.append(("I2", "O1", "Z", c["out"]))
    if c.get("zn"):
        inv.append(("J2", "O1B", "ZN", c["out"]))
    for nm_, a, z, (wn, wp, k) in inv:
        dv += [n(nm_ + "N", z, a, wn, k), p(nm_ + "P", z, a, wp, k)]
    return dv


# ---------------------------------------------------------------------------------------------------
# schematic (xschem 3.4) from the device table
# ---------------------------------------------------------------------------------------------------
_PIN = {"n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
        "p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}}
_SYM = {"n": "sg13g2_pr/sg13_lv_nmos.sym", "p": "sg13g2_pr/sg13_lv_pmos.sym"}


def schematic_text(name):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    k = 0
    for i, (dn, kind, d, g, s, b, wf, l, ng) in enumerate(devices(name)):
        x, y = 200 * (i % 6), 200 * (i // 6)
        model = f"sg13_lv_{kind}mos"
        out.append(f"C {{{_SYM[kind]}}} {x} {y} 0 0 {{name={dn} l={l:g}u w={wf * ng:.3f}u ng={ng} m=1 "
                   f"model={model} spiceprefix=X}}")
        for pin, net in (("D", d), ("G", g), ("S", s), ("B", b)):
            dx, dy = _PIN[kind][pin]
            k += 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{k} sig_type=std_logic lab={net}}}")
    ports = [("ipin", "AP"), ("ipin", "AN")] + [("opin", o) for o in outputs(name)] + \
        [("ipin", "VBN"), ("iopin", "VDD"), ("iopin", "VSS")]
    for j, (kind, net) in enumerate(ports):
        out.append(f"C {{{kind}.sym}} -400 {60 * j} 0 0 {{name=p{j + 1} lab={net}}}")
    return "\n".join(out) + "\n"


def write_schematic(name, path=None):
    path = Path(path or tech.CELLS / name / f"{name}.sch")
    path.write_text(schematic_text(name))
    return path


def verilog_text(name):
    outs = outputs(name)
    decl = "output Z" + (", output ZN" if "ZN" in outs else "")
    body = "  assign Z = (AP === ~AN) ? AP : 1'bx;\n" + ("  assign ZN = ~Z;\n" if "ZN" in outs else "")
    return (f"// {name}: CML-to-CMOS converter. Z follows the sign of AP - AN"
            + (", ZN is its complement" if "ZN" in outs else "") + ".\n"
            "// VBN is the tail bias (analog), VDD/VSS are the supplies; neither changes the logic.\n"
            "`timescale 1ns/1ps\n"
            f"module {name} (input AP, input AN, {decl}, input VBN);\n{body}endmodule\n")


# ---------------------------------------------------------------------------------------------------
# layout
# ---------------------------------------------------------------------------------------------------
# vertical plan (um)
Y_NB = 0.48          # bottom-row NMOS Activ bottom (pSD.j: 0.30 from the rail tap's pSD at 0.18)
Y_TVIA = 0.555       # Via1 height on tail-node strips (strips extended down to 0.41)
Y_XBUS = (1.42, 1.70)   # Metal1 buses X / Y (pair drains, diode gates)
RING_TOP = (1.36, 1.51)  # guard ring top side Activ (NW.f 0.24 below the band at 1.75), no Metal1
Y_PL = 2.30          # lower-band PMOS Activ bottom
Y_PVIA = 2.80        # Via1 height on lower-band PMOS output strips
Y_PU = 4.30          # upper-band PMOS Activ bottom (inverters)
Y_NT = 6.12          # top-row NMOS Activ bottom (NW.d 0.31 above the band at 5.81)
Y_CVIA = 6.57        # Via1 height on the top-row mirror's output strips
Y_GAPBAR = (5.60, 5.86)  # inverter input pad / output bar Metal1 in the gap between band and top row


class _Lay:
    """Drawing helpers on the Uxel frame (imported lazily: the frame needs klayout)."""

    def __init__(self, name, sites):
        from uxel.frame import Frame
        self.f = Frame(name, sites, nwell=True)

    def __getattr__(self, k):
        return getattr(self.f, k)

    # poly bar joining all gates of d, 0.07..0.20 past its Activ, on side 'top' or 'bot'
    def pbar(self, d, side, x_from=None, x_to=None):
        y1, y2 = (d.top + 0.07, d.top + 0.20) if side == "top" else (d.y - 0.20, d.y - 0.07)
        xa = d.gates[0] if x_from is None else min(x_from, d.gates[0])
        xb = d.gates[-1] + d.l if x_to is None else max(x_to, d.gates[-1] + d.l)
        self.box("GatPoly", xa, y1, xb, y2)

    def pad(self, d, side, end):
        """Poly pad with a contact at one end of d's poly bar. Returns (cx, cy) of the contact."""
        if end == "left":
            px1 = d.x - 0.37
        else:
            px1 = d.x + d.width + 0.07
        if side == "top":
            py1 = d.top + 0.20 - 0.30
        else:
            py1 = d.y - 0.20
        self.box("GatPoly", px1, py1, px1 + 0.30, py1 + 0.30)
        cx, cy = px1 + 0.15, py1 + 0.15
        self.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        self.box("Metal1", cx - 0.08, cy - 0.13, cx + 0.08, cy + 0.13)
        if side == "top":
            self.pbar(d, side, x_from=px1 if end == "left" else None, x_to=px1 + 0.30 if end == "right" else None)
        else:
            self.pbar(d, side, x_from=px1 if end == "left" else None, x_to=px1 + 0.30 if end == "right" else None)
        return cx, cy

    def strip(self, d, k, y1, y2):
        """Metal1 on strip k of d from y1 to y2 (extends the PCell's strip)."""
        x = d.strips[k]
        self.box("Metal1", x, min(y1, y2), x + 0.16, max(y1, y2))

    def v1(self, x, y):
        self.via1(x, y)

    def ring(self, x1, x2, bumps=()):
        """Closed p+ guard ring: bottom = the rail tap, sides 0.30 with contacts, top side 0.15 Activ (no
        Metal1) at RING_TOP, its pSD widened upwards to 0.31 (pSD.a). The top side carries a contact on
        a bump (Activ up to 1.66, under a local 0.15 um notch of the NWell band) at each x in bumps, so that
        no point of the tie is more than 6 um from a contact (LU.d1)."""
        t1, t2 = RING_TOP
        for xa in (x1, x2 - 0.30):
            self.box("Activ", xa, -0.15, xa + 0.30, t2)
            self.box("pSD", xa - 0.03, -0.18, xa + 0.33, t2 + 0.03)
            self.box("Metal1", xa, 0.0, xa + 0.30, 1.25)
            self.f.cont_col(xa + 0.15, 0.20, 1.25)
        self.box("Activ", x1, t1, x2, t2)
        self.box("pSD", x1 - 0.03, t1 - 0.03, x2 + 0.03, t1 - 0.03 + 0.31)
        self.notches = []
        for bx in bumps:
            self.box("Activ", bx - 0.15, t1, bx + 0.15, 1.66)
            self.box("pSD", bx - 0.18, t1 - 0.03, bx + 0.18, 1.69)
            self.box("Cont", bx - 0.08, 1.43, bx + 0.08, 1.59)
            self.box("Metal1", bx - 0.15, 1.36, bx + 0.15, 1.66)
            self.notches.append((bx - 0.50, 1.70, bx + 0.50, 1.90))

    def inverter(self, xr, wn, wp, ng, pad_dx=0.0):
        """Inverter whose Activ ends at xr: NMOS in the top row, PMOS in the upper band, input pad on the
        right in the gap between them. Returns (device left x, pad (cx, cy), drain strip left edges)."""
        w = _inv_w(ng)
        x = xr - w
        pn = self.mos("nmos", wn, 0.13, ng, x, Y_NT)
        pp = self.mos("pmos", wp, 0.13, ng, x, Y_PU)
        self.inv_psd.append((x - 0.18, x + w + 0.18, pp.top + 0.30))
        for g in pp.gates:               # poly from the PMOS gate ends to the NMOS gate ends
            self.box("GatPoly", g, pp.top, g + 0.13, pn.y)
        cx, cy = x + w + 0.22 + pad_dx, sum(Y_GAPBAR) / 2
        self.box("GatPoly", pp.gates[0], cy - 0.065, cx, cy + 0.065)
        self.box("GatPoly", cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
        self.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        self.box("Metal1", cx - 0.08, Y_GAPBAR[0], cx + 0.08, Y_GAPBAR[1])
        for k in pp.sources:
            self.strip(pp, k, pp.y + 0.01, tech.ROW_H)
            self.strip(pn, k, pn.top - 0.01, tech.CELL_H)
        dx = []
        for k in pp.drains:
            self.strip(pp, k, pp.top - 0.01, pn.y + 0.01)
            dx.append(pp.strips[k])
        return x, (cx, cy), dx

    def finish(self, out):
        """Cut the NWell notches above the ring's contact bumps, then write."""
        from uxel.frame import db, nm
        li = self.f.li["NWell"]
        top = self.f.top
        r = db.Region(top.shapes(li))
        for (a, b, c_, d) in getattr(self, "notches", []):
            r -= db.Region(db.Box(nm(a), nm(b), nm(c_), nm(d)))
        top.shapes(li).clear()
        top.shapes(li).insert(r)
        self.f.write(out)


def _is_diode(i, n_diode, n_out):
    """Drain strip i of a mirror device (two fingers per strip, strips alternate): diode or output side.
    The larger group takes the even strips."""
    assert n_diode % 2 == 0 and n_out % 2 == 0 and abs(n_diode - n_out) <= 2
    return (i % 2 == 0) if n_diode >= n_out else (i % 2 == 1)


_site_ceil = tech.site_ceil


# fully differential layout (CELLS[...]["fd"]): upper-band Metal1 levels over the mirrors
Y_L1, Y_L2, Y_L3 = (4.24, 4.53), (4.74, 5.03), (5.24, 5.53)   # upper-band Metal1 bus levels (see layout)
Y_XC_VIA = 2.75       # Via1 on B's cross-coupled strip (X), clear of B's gate pad
Y_XC_M2 = 2.05        # Metal2 from that strip back to the X bus, under the band's Via1 pads
Y_J_OB, Y_J_O1B, Y_J_O1 = 4.885, 6.40, 6.90
Y_OB_M3 = 6.95       # Metal3: OB from C' over B, across A, to the inverter area   # Metal2 jumpers in the inverter area


def _roles(n_groups_strips):
    """Roles of the drain strips of a band mirror (A or B): strips 1..11 serve two fingers each and cycle
    diode / output / cross output; strip 13 serves the single cross-coupled finger."""
    return ["d", "o", "w"] * (n_groups_strips // 3)


TAIL_X = 1.80         # tail Activ left edge (right of the VBN track)


def _grid5(v):
    """v rounded to the 5 nm manufacturing grid."""
    return round(round(v * 200) / 200, 3)


def fd_plan(name):
    """x plan of a fully differential cell: (AP pin Metal1 left edge, A/M1 left x, B/M2 left x)."""
    k_ = core(name)
    P = tech.SITE_W
    ap_lo = TAIL_X + 0.07 + k_["tail"] * 0.88 + 0.16 + 0.18
    k0 = math.ceil((ap_lo + 0.145) / P)
    px1 = round((k0 + 1) * P + 0.145 + 0.14 + 0.01, 2)
    a_w = (3 * k_["group"] + k_["xc"]) * 0.51 + 0.30
    return ap_lo, px1, round(px1 + a_w + 0.80, 2)


def _inv_w(ng):
    """Activ width of an inverter of ng fingers drawn by _Lay.inverter."""
    return ng * 0.51 + 0.30


def _pin_lo(x):
    """Left end of an output bar whose inverter's Activ starts at x: 0.30 past it and 0.145 past a Metal2 track,
    so that the pin has on-grid Metal2 access left of the device."""
    P = tech.SITE_W
    return min(x - 0.30, math.floor((x - 0.6) / P) * P - 0.145)


def _group_plan(c, xr):
    """x plan of one half's inverter pair of uxel_cml2c_cmp_1, right to left from xr (see _inv_group): (first
    inverter's right end, output inverter's right end, input pad x, left end of the output pin bar)."""
    x1 = xr - _inv_w(c["inv1"][2])
    r2 = x1 + 0.07 - 0.21 - 0.30
    return xr, r2, xr + 0.22, _pin_lo(r2 - _inv_w(c["out"][2]))


def _inv_group(L, c, xr, n_pin):
    """uxel_cml2c_cmp_1: one half's two inverters, right to left from xr: the first inverter (its input pad on
    its right) and the output inverter, whose pad takes the first one's output bar; the output bar is the
    pin n_pin. The A half is drawn in place, the B half mirrored (layout). Returns the input pad's x."""
    r1, r2, pad, lo = _group_plan(c, xr)
    L.inv_psd = []
    _, _, d_1 = L.inverter(r1, *c["inv1"])
    _, (p2x, _), d_2 = L.inverter(r2, *c["out"])
    L.box("Metal1", p2x - 0.08, Y_GAPBAR[0], max(d_1) + 0.16, Y_GAPBAR[1])     # first -> output inverter
    L.pin(n_pin, "Metal1", lo, Y_GAPBAR[0], max(d_2) + 0.16, Y_GAPBAR[1])
    L.box("pSD", min(v[0] for v in L.inv_psd), Y_PU - 0.30, max(v[1] for v in L.inv_psd),
          max(v[2] for v in L.inv_psd))
    return pad


def layout(name, out):
    """Draw the converter (see the module docstring) and write out."""
    c = CELLS[name]
    P = tech.SITE_W
    k_ = core(name)
    nt, npair, g, xc, gn = k_["tail"], k_["pair"], k_["group"], k_["xc"], k_["group_n"]
    assert g == 4 and xc == 1 and gn % 2 == 0, "layout draws groups of 4 and one cross-coupled finger"
    nga = 3 * g + xc
    ring_x1 = 0.48
    tx = TAIL_X
    ap_lo, px1, px2 = fd_plan(name)
    pair_w = npair * 0.51 + 0.30
    a_w = nga * 0.51 + 0.30
    an_lo = px2 + pair_w + 0.14
    k1 = math.ceil((an_lo + 0.145) / P)
    an_hi = (k1 + 1) * P + 0.145
    ring_x2 = max(an_hi, px2 + a_w + 0.37 + 0.18) + 0.18 + 0.30
    right = ring_x2 + 0.48
    zn = bool(c.get("zn"))
    if zn:
        # the B half's inverter group, drawn at xr = 0 and mirrored by x -> d_b - x (d_b on the site grid, so
        # that ZN's Metal2 access stays on track): its input pad lands 0.55 um right of B
        _, _, pad0, lo0 = _group_plan(c, 0.0)
        d_b = math.ceil((px2 + a_w + 0.55 + pad0) / P) * P
        right = max(right, d_b - lo0 + 0.48)
    sites = _site_ceil(right)
    L = _Lay(name, sites)
    L.inv_psd = []

    # ---- bottom row: tail, pair --------------------------------------------------------------------
    tail = L.mos("nmos", WF_RING, 0.5, nt, tx, Y_NB)
    m1 = L.mos("nmos", WF_RING, 0.13, npair, px1, Y_NB)
    m2 = L.mos("nmos", WF_RING, 0.13, npair, px2, Y_NB)
    for k in tail.sources:
        L.strip_to_rail(tail, k)
    tcx = []
    for k in tail.drains:
        L.strip(tail, k, 0.41, Y_NB + 0.01)
        L.v1(tail.strip_cx(k), Y_TVIA)
        tcx.append(tail.strip_cx(k))
    cx, cy = L.pad(tail, "top", "left")
    xb = tech.BIAS_TRACK_X
    L.box("Metal1", xb - 0.145, cy - 0.13, cx + 0.08, cy + 0.13)
    L.via1(xb, cy)
    L.bias_pin(0.55, 2.81)
    for d in (m1, m2):
        for k in d.sources:
            L.strip(d, k, 0.41, Y_NB + 0.01)
            L.v1(d.strip_cx(k), Y_TVIA)
            tcx.append(d.strip_cx(k))
        for k in d.drains:
            L.strip(d, k, d.top - 0.01, Y_XBUS[1])
    L.m2h(Y_TVIA, min(tcx) - 0.145, max(tcx) + 0.145)
    cx, cy = L.pad(m1, "top", "left")
    L.pin("AP", "Metal1", ap_lo, cy - 0.14, cx + 0.08, cy + 0.14)
    cx, cy = L.pad(m2, "top", "right")
    L.pin("AN", "Metal1", cx - 0.08, cy - 0.14, an_hi, cy + 0.14)

    # ---- lower band: A (gate X) over M1, B (gate Y) over M2 ----------------------------------------
    a = L.mos("pmos", WF_P, 0.13, nga, px1, Y_PL)
    b = L.mos("pmos", WF_P, 0.13, nga, px2, Y_PL)
    roles = _roles(len(a.drains) - 1) + ["x"]
    vx = {}                               # (device, role) -> strip centres
    for d in (a, b):
        for k in d.sources:
            L.strip(d, k, d.top - 0.01, tech.ROW_H)
        for k, r in zip(d.drains, roles):
            vx.setdefault((d is a, r), []).append(d.strip_cx(k))
            if r == "d":
                L.strip(d, k, d.y + 0.01, Y_XBUS[0] + 0.05)
            elif r in ("o", "w"):
                L.v1(d.strip_cx(k), Y_PVIA)
    # A's cross finger (C2: drain Y) down to the Y bus; B's (C1: drain X) over Metal2 back to the X bus
    xa = vx[(True, "x")][0]
    L.box("Metal1", xa - 0.08, Y_XBUS[0] + 0.05, xa + 0.08, a.y + 0.01)
    xbx = vx[(False, "x")][0]
    cxa, cya = L.pad(a, "bot", "left")
    L.box("Metal1", cxa - 0.08, Y_XBUS[0], cxa + 0.08, cya)
    x_bus = [m1.strip_cx(k) for k in m1.drains] + vx[(True, "d")] + [cxa]
    xbus_hi = max(x_bus) + 0.08
    L.box("Metal1", min(x_bus) - 0.08, Y_XBUS[0], xbus_hi, Y_XBUS[1])
    cxb, cyb = L.pad(b, "bot", "right")
    L.box("Metal1", cxb - 0.08, Y_XBUS[0], cxb + 0.08, cyb)
    y_bus = [m2.strip_cx(k) for k in m2.drains] + vx[(False, "d")] + [cxb, xa]
    ybus_lo = min(y_bus) - 0.08
    L.box("Metal1", ybus_lo, Y_XBUS[0], max(y_bus) + 0.08, Y_XBUS[1])
    x_land = xbus_hi - 0.145
    L.v1(xbx, Y_XC_VIA)
    L.m2v(xbx, Y_XC_M2 - 0.10, Y_XC_VIA)
    L.m2h(Y_XC_M2, x_land - 0.10, xbx + 0.10)
    L.via1(x_land, sum(Y_XBUS) / 2)
    L.m2v(x_land, sum(Y_XBUS) / 2, Y_XC_M2)
    # guard ring: a contact bump between the X bus and the Y bus
    bx = _grid5(xbus_hi + 0.18 + 0.15)
    assert bx + 0.15 + 0.18 <= ybus_lo + 1e-9, (bx, ybus_lo)
    nb = max(1, math.ceil((px1 - ring_x1) / 11.0))
    bumps = [ring_x1 + (px1 - 0.8 - ring_x1) * (i + 1) / (nb + 1) for i in range(nb)]
    L.ring(ring_x1, ring_x2, bumps=[_grid5(v) for v in bumps] + [bx])

    # ---- top row: C (N1 W diode / N2 O) over A, C' (N3 WB diode / N4 OB) over B --------------------
    # Upper-band Metal1 levels: over A  L1 O, L2 WB, L3 W;  over B  L1 WB, L2 W, L3 OB. So O lies only beside
    # WB (in phase with it) and OB only beside W; W and WB change level in the gap between A and B (x_w,
    # x_wb), and OB crosses A in Metal3 to J1.
    lev = {("A", "O"): Y_L1, ("A", "WB"): Y_L2, ("A", "W"): Y_L3,
           ("B", "WB"): Y_L1, ("B", "W"): Y_L2, ("B", "OB"): Y_L3}
    if zn:
        # cmp_1: B's levels mirror A's (L1 OB, L2 W, L3 WB), so that OB meets WB (antiphase) exactly as O meets
        # W and ZN's edges match Z's; W and WB then cross in the gap (below)
        lev.update({("B", "OB"): Y_L1, ("B", "W"): Y_L2, ("B", "WB"): Y_L3})
    buses = {}                                  # (side, net) -> via x positions on that bus

    def drop(side, net, x, y_from):
        """Metal2 from y_from to net's level on side, Via1 onto the bus."""
        yb = sum(lev[(side, net)]) / 2
        L.m2v(x, min(yb, y_from), max(yb, y_from))
        L.v1(x, yb)
        buses.setdefault((side, net), []).append(x)

    ob_m2 = []
    for d, side, n_o, n_w in ((a, "A", "O", "W"), (b, "B", "OB", "WB")):
        cd = L.mos("nmos", WF_C, 0.13, 2 * gn, round(d.x + d.pitch, 3), Y_NT)
        for k in cd.sources:
            L.strip(cd, k, cd.top - 0.01, tech.CELL_H)
        for i, k in enumerate(cd.drains):
            x = cd.strip_cx(k)
            if _is_diode(i, gn, gn) and (side == "A" or zn):    # diodes: Metal1 straight down to L3
                L.strip(cd, k, Y_L3[0] + 0.05, cd.y + 0.01)
                buses.setdefault((side, n_w), []).append(x)
                continue
            L.v1(x, Y_CVIA)
            drop(side, n_w if _is_diode(i, gn, gn) else n_o, x, Y_CVIA)
            if not _is_diode(i, gn, gn) and side == "B":
                ob_m2.append(x)
        pcx, pcy = L.pad(cd, "bot", "left")
        if side == "A" or zn:
            L.box("Metal1", pcx - 0.08, Y_L3[0], pcx + 0.08, pcy)
            buses[(side, n_w)].append(pcx)
        else:
            vx_, vy_ = pcx - 0.15, Y_L3[1] + 0.18 + 0.145    # Via1 below-left of the pad, clear of L3
            L.box("Metal1", vx_ - 0.145, vy_ - 0.145, pcx + 0.08, pcy + 0.13)
            L.via1(vx_, vy_)
            drop(side, n_w, vx_, vy_)
    # the band mirrors' outputs: A's O and WB strips, B's OB and W strips
    for d, side in ((a, "A"), (b, "B")):
        is_a = d is a
        for r, net in (("o", "O" if is_a else "OB"), ("w", "WB" if is_a else "W")):
            for x in vx[(is_a, r)]:
                drop(side, net, x, Y_PVIA)
    # level changes in the gap: WB (A: L2 -> B: L1) at x_wb, W (A: L3 -> B: L2) at x_w
    a_m2 = max(x for (sd, _), xs in buses.items() if sd == "A" for x in xs)
    x_wb = round(max(a_m2, max(buses[("A", "O")]) + 0.145 + 0.18) + 0.50, 3)
    x_w = x_wb + 0.50
    b_m2 = min(x for (sd, _), xs in buses.items() if sd == "B" for x in xs)
    if zn:
        # W and WB swap levels: W (A: L3) steps down at x_w, runs under WB's step in Metal2 at Y_L1's height and
        # comes up onto B's L2 at x_w2; WB (A: L2 -> B: L3) steps up at x_wb between them
        x_w, x_wb = x_wb, x_wb + 0.50
        x_w2 = x_wb + 0.50
        assert x_w2 + 0.50 <= b_m2 + 1e-9, (x_w2, b_m2)
        y1, y2, y3 = (sum(v) / 2 for v in (Y_L1, Y_L2, Y_L3))
        L.v1(x_w, y3)
        L.m2v(x_w, y1 - 0.10, y3)
        L.m2h(y1, x_w - 0.10, x_w2 + 0.10)
        L.m2v(x_w2, y1 - 0.10, y2)
        L.v1(x_w2, y2)
        L.v1(x_wb, y2)
        L.v1(x_wb, y3)
        L.m2v(x_wb, y2, y3)
        buses[("A", "W")].append(x_w)
        buses[("B", "W")].append(x_w2)
        buses[("A", "WB")].append(x_wb)
        buses[("B", "WB")].append(x_wb)
    else:
        assert x_w + 0.50 <= b_m2 + 1e-9, (x_w, b_m2)
        for x, net, y1, y2 in ((x_wb, "WB", Y_L2, Y_L1), (x_w, "W", Y_L3, Y_L2)):
            L.v1(x, sum(y1) / 2)
            L.v1(x, sum(y2) / 2)
            L.m2v(x, sum(y2) / 2, sum(y1) / 2)
            buses[("A", net)].append(x)
            buses[("B", net)].append(x)
    for (side, net), xs in buses.items():
        if (side, net) == ("A", "O"):
            continue
        y = lev[(side, net)]
        L.box("Metal1", min(xs) - 0.145, y[0], max(xs) + 0.145, y[1])

    xr = px1 - 0.37 - 0.18 - 0.37 - 0.07
    if zn:
        _cmp_inverters(L, c, xr, buses, d_b)
        L.finish(out)
        return L
    # ---- inverters over the tail region, right to left: I1, L1, J1, L2, I2 ---------------------------
    wn, wp, k = c["inv1"]
    x_i1, (pi1x, _), d_i1 = L.inverter(xr, wn, wp, k)
    L.box("Metal1", pi1x - 0.08, Y_L1[0], pi1x + 0.08, Y_GAPBAR[1])          # O up to I1's pad
    L.box("Metal1", pi1x - 0.08, Y_L1[0], max(buses[("A", "O")]) + 0.145, Y_L1[1])
    # OB: from C''s OB strip up to Metal3, across A, down at x_j to the jumper that feeds J1's pad
    x_j = pi1x + 0.45
    xo = min(ob_m2)
    L.box("Metal2", xo - 0.145, Y_CVIA, xo + 0.145, Y_OB_M3)     # one pad for Via1 and Via2 (no notch)
    for x in (xo, x_j):
        L.via2(x, Y_OB_M3)
    L.box("Metal3", x_j - 0.145, Y_OB_M3 - 0.10, xo + 0.145, Y_OB_M3 + 0.10)
    L.m2v(x_j, Y_J_OB, Y_OB_M3)
    lwn, lwp = c["latch"]
    x_l1, (pl1x, _), d_l1 = L.inverter(x_i1 + 0.07 - 0.21 - 0.30, lwn, lwp, 1)
    L.box("Metal1", pl1x - 0.08, Y_GAPBAR[0], max(d_i1) + 0.16, Y_GAPBAR[1])  # O1: I1 -> L1
    wn2, wp2, k2 = c["out"]
    ym = sum(Y_GAPBAR) / 2
    q1 = x_l1 - 0.30                                                           # O1B via on L1's bar
    L.box("Metal1", q1 - 0.145, Y_GAPBAR[0], max(d_l1) + 0.16, Y_GAPBAR[1])
    j1_r = q1 - 0.145 - 0.22 - 0.365 - 0.06
    x_j1, (pj1x, _), d_j1 = L.inverter(j1_r, wn, wp, k, pad_dx=0.06)
    x_l2, (pl2x, _), d_l2 = L.inverter(x_j1 + 0.07 - 0.21 - 0.30, lwn, lwp, 1)
    L.box("Metal1", pl2x - 0.08, Y_GAPBAR[0], max(d_j1) + 0.16, Y_GAPBAR[1])  # O1B: J1 -> L2
    x_i2, (pi2x, _), d_i2 = L.inverter(x_l2 + 0.07 - 0.21 - 0.30 - 0.06, wn2, wp2, k2, pad_dx=0.06)
    L.box("Metal1", pi2x - 0.08, Y_GAPBAR[0], max(d_l2) + 0.16, Y_GAPBAR[1])  # O1: L2 -> I2
    z_lo = _pin_lo(x_i2)
    L.pin("Z", "Metal1", z_lo, Y_GAPBAR[0], max(d_i2) + 0.16, Y_GAPBAR[1])
    # OB: bus end -> J1's pad (Metal2 along the OB level, up to the pad)
    L.via1(pj1x, ym)
    L.box("Metal1", pj1x - 0.145, ym - 0.30, pj1x + 0.145, ym + 0.145)   # M1.d: the pad alone is too small
    L.m2h(Y_J_OB, pj1x - 0.10, x_j + 0.10)
    L.m2v(pj1x, Y_J_OB, ym)
    # O1B: L1's bar <-> J1's drain; O1: I1's drain <-> I2's pad
    for xa_, xb_, y in ((min(d_j1) + 0.08, q1, Y_J_O1B), (pi2x, min(d_i1) + 0.08, Y_J_O1)):
        for x in (xa_, xb_):
            L.via1(x, ym)
            L.m2v(x, ym, y)
        L.m2h(y, xa_ - 0.10, xb_ + 0.10)
    L.box("pSD", min(v[0] for v in L.inv_psd), Y_PU - 0.30, max(v[1] for v in L.inv_psd),
          max(v[2] for v in L.inv_psd))
    L.finish(out)
    return L


def _cmp_inverters(L, c, xr, buses, d_b):
    """uxel_cml2c_cmp_1's inverters: each half's own pair next to its mirror output, so that O and OB reach their
    first inverters over equally short routes: A's (I1 O -> O1, I2 O1 -> Z) over the tail, left of A; B's
    (J1 OB -> O1B, J2 O1B -> ZN) right of B, drawn as A's and mirrored. No latch joins O1 and O1B: closed
    across the cell it cost 8 of the 45 sweep corners ("uxel_cml2c: sizing study against the 45-corner sweep",
    section "Session 6")."""
    from uxel.frame import db, nm
    pa = _inv_group(L, c, xr, "Z")
    L.box("Metal1", pa - 0.08, Y_L1[0], pa + 0.08, Y_GAPBAR[1])               # O up to I1's pad
    L.box("Metal1", pa - 0.08, Y_L1[0], max(buses[("A", "O")]) + 0.145, Y_L1[1])
    main = L.f.top
    half = L.f.ly.create_cell(L.f.name + "_b")
    L.f.top = half
    pb = d_b - _inv_group(L, c, 0.0, "ZN")
    L.f.top = main
    main.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90, db.Vector(nm(d_b), 0))))
    L.box("Metal1", pb - 0.08, Y_L1[0], pb + 0.08, Y_GAPBAR[1])               # OB up to J1's pad
    L.box("Metal1", min(buses[("B", "OB")]) - 0.145, Y_L1[0], pb + 0.08, Y_L1[1])


# ---------------------------------------------------------------------------------------------------
# family checks: extracted netlist (Magic, C) in ngspice, several copies of the cell per deck
# ---------------------------------------------------------------------------------------------------
EDGE = 30e-12                       # input edges, as the flow's bench
AMPS_MV = [50, 75, 100, 150, 200, 250, 300, 400, 600, 800]
JUDGED = ("tt", "ss")      # the corners the amplitude sweep, the load table and the DCD/power check judge, always
NOMINAL_MV = 300
LOADS_FF = [2, 5, 10, 20, 50]
RATES_GBPS = [1.0, 2.5, 5.0]
KIT_AREA = {"sg13g2_buf_1": 1.92 * 3.78, "sg13g2_buf_2": 2.40 * 3.78, "sg13g2_buf_4": 3.84 * 3.78}
# the 45 corners of the sweep script (mos, vdd, temp); resistors do not occur in these cells
PVT45 = [(m, v, t) for m in ("tt", "ss", "ff", "sf", "fs") for v in (1.08, 1.20, 1.32) for t in (-40, 25, 125)]


def corner(name_or_tuple):
    if isinstance(name_or_tuple, str):
        c = tech.CORNERS[name_or_tuple]
        return {"mos": c["mos"], "res": c["res"], "vdd": c["vdd"], "temp": c["temp"], "name": name_or_tuple}
    m, v, t = name_or_tuple
    return {"mos": f"mos_{m}", "res": "res_typ", "vdd": v, "temp": t, "name": f"{m}/{v:.2f}V/{t}C"}


def _pwl(bits, lo, hi, bit, t0=0.0, edge=EDGE):
    pts = [(0.0, hi if bits[0] else lo)]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            t = t0 + i * bit
            pts += [(t, hi if bits[i - 1] else lo), (t + edge, hi if bits[i] else lo)]
    return "PWL(" + " ".join(f"{a:.6g} {b:.6g}" for a, b in pts) + ")"


def run_copies(cell, pex, cor, copies, tstop, run_dir, step=1e-12, tmax=None):
    """One ngspice run with one copy of the extracted cell per entry of copies: dicts with tag, amp_mv,
    bits, bit (s), cload_ff and optionally edge (s, the input's 0-100 % edge; EDGE if absent). pex is the
    extraction or any netlist holding .subckt cell. Each copy has its own supply source and its own VBN reference
    mirror (50 uA into a diode-connected sg13_lv_nmos 1.8/0.5 um), so that no copy disturbs another. step is the
    transient's step (and its largest step, unless tmax gives another). Returns {tag: {'t', 'z', 'zn', 'i', 'd'
    (input difference)}} and the corner's VDD. A run that ngspice's log says failed, or whose wave does not
    reach tstop, raises FlowError (sim.read_run)."""
    from uxel import sim
    from uxel.pex import merged
    from uxel.proc import run
    from uxel.schematic import subckt_pins
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sim.spiceinit(run_dir)
    vdd = cor["vdd"]
    k = tech.kit_tech() / "ngspice" / "models"
    pins = subckt_pins(Path(pex), cell)
    outs = outputs(cell) if cell in CELLS else ["Z"]
    lines = [f"* {cell} family check at {cor['name']}", f".lib {k / 'cornerMOSlv.lib'} {cor['mos']}",
             f".lib {k / 'cornerRES.lib'} {cor['res']}", f".include {merged(pex).resolve()}",
             f".temp {cor['temp']}", ".option rshunt=1e12", f"VDD vdd 0 {vdd}"]
    probes = []
    for c in copies:
        t = c["tag"]
        amp = c["amp_mv"] / 1000.0
        lines.append(f"V{t}s vdd_{t} 0 {vdd}")
        # each copy its own reference mirror: a VBN shared by the copies carries what their tails couple onto it
        # from one copy to the others (uxel_cml2c_4 at ss: a 5 Gb/s duty cycle 0.4 points off and its periods
        # spread 0.38 points beside the 1 and 2.5 Gb/s copies)
        lines += [f"IREF{t} vdd vbn_{t} 50u", f"XMREF{t} vbn_{t} vbn_{t} 0 0 sg13_lv_nmos w=1.8u l=0.5u ng=1 m=1"]
        e = c.get("edge", EDGE)
        lines.append(f"V{t}p ap_{t} 0 {_pwl(c['bits'], vdd - amp, vdd, c['bit'], edge=e)}")
        lines.append(f"V{t}n an_{t} 0 {_pwl([1 - b for b in c['bits']], vdd - amp, vdd, c['bit'], edge=e)}")
        nodes = {"AP": f"ap_{t}", "AN": f"an_{t}", "VBN": f"vbn_{t}", "VDD": f"vdd_{t}", "VSS": "0"}
        for o in outs:
            nodes[o] = f"{o.lower()}_{t}"
            lines.append(f"C{o}{t} {o.lower()}_{t} 0 {c['cload_ff']}f")
        lines.append(f"X{t} " + " ".join(nodes[p] for p in pins) + f" {cell}")
        probes += [f"v(ap_{t})", f"v(an_{t})"] + [f"v({o.lower()}_{t})" for o in outs] + [f"i(V{t}s)"]
    lines += [f".tran {step:.3g} {tstop:.6g}" + (f" 0 {tmax:.3g}" if tmax else ""), ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run", f"wrdata wave.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    (run_dir / "deck.cir").write_text("\n".join(lines) + "\n")
    (run_dir / "wave.txt").unlink(missing_ok=True)
    run(cell, [tech.tool("ngspice"), "-b", "deck.cir"], run_dir, run_dir / "ngspice.log", timeout=600,
        what="ngspice")
    col = sim.read_run(cell, run_dir, float(f"{tstop:.6g}"), probes)
    res = {}
    for c in copies:
        t = c["tag"].lower()
        r = {"t": col["time"], "d": col[f"v(ap_{t})"] - col[f"v(an_{t})"], "i": -col[f"i(v{t}s)"]}
        for o in outs:
            r[o.lower()] = col[f"v({o.lower()}_{t})"]
        res[c["tag"]] = r
    return res, vdd


def _per_corner(fn, corners):
    """{corner: fn(corner)}, the corners side by side: each is an independent ngspice process."""
    with proc.threads(max(1, len(corners))) as ex:
        return dict(zip(corners, ex.map(fn, corners)))


def _cross(t, s):
    import numpy as np
    sg = np.where(s > 0, 1, -1)
    i = np.nonzero(np.diff(sg) != 0)[0]
    return [(float(t[a] - s[a] * (t[a + 1] - t[a]) / (s[a + 1] - s[a])), 1 if s[a + 1] > s[a] else -1) for a in i]


def edges(w, vdd, out="z"):
    """Pair the k-th input zero crossing with the k-th VDD/2 crossing of the output after the first input
    crossing (the delay may exceed a bit). ZN crosses the other way. Returns a list of (t_in, t_out, input
    direction), None for an edge the output missed or got wrong, and one more None for surplus output edges."""
    ci = _cross(w["t"], w["d"])
    if not ci:
        return []
    co = [x for x in _cross(w["t"], w[out] - vdd / 2) if x[0] > ci[0][0]]
    res = []
    for j, (a, s) in enumerate(ci):
        if j >= len(co):
            res.append(None)
            continue
        b, d = co[j]
        want = -s if out == "zn" else s
        res.append((a, b, s) if d == want and 0 < b - a < 2e-9 else None)
    if len(co) > len(ci):
        res.append(None)
    return res


def transition(w, vdd, t0, t1, out="z", lo=0.2, hi=0.8):
    """20-80 % output transition time of the edge between t0 and t1."""
    import numpy as np
    m = (w["t"] >= t0) & (w["t"] <= t1)
    t, v = w["t"][m], w[out][m]
    ca = _cross(t, v - lo * vdd)
    cb = _cross(t, v - hi * vdd)
    if not ca or not cb:
        return None
    return abs(cb[0][0] - ca[0][0])


def _status_dir(c, what):
    return Path(c.dir) / "family" / what


def _spec(c):
    return c.spec


# ---- 1. input amplitude sweep and minimum swing --------------------------------------------------------
SWEEP_BITS = [0, 1, 0, 1, 0]
SWEEP_BIT = 0.5e-9


def _lib_delay(cell, cn, load_ff):
    """The cell's Liberty delay AP -> Z (ps) at the bench's input slew and load_ff: the worse of cell_rise and
    cell_fall of lib/ (char.LIB_DIR) at corner cn. lib/ is committed and holds every converter, so a missing
    file, cell, arc or table raises FlowError naming the file and the cell."""
    from uxel import char
    lib = char.LIB_DIR / f"{char.LIBS[cn]}.lib"
    if not lib.exists():
        raise FlowError(cell, lib, "Liberty file missing: the amplitude sweep has no reference delay")
    vals = []
    for kind in ("cell_rise", "cell_fall"):
        try:
            i1, i2, v, _rp = char.read_lib_table(lib, cell, "Z", "AP", kind)
        except FlowError as e:
            raise FlowError(cell, lib, f"{e.cause}: the amplitude sweep has no reference delay") from e
        vals.append(char.interp2(i1, i2, v, 0.6 * EDGE * 1e9, load_ff / 1000.0))
    return max(vals) * 1000.0


def _promise(c, section, key):
    """A number the spec promises ([section] key of spec.toml); a check without its promise fails."""
    v = c.spec.get(section, {}).get(key)
    if v is None:
        raise FlowError(c.name, tech.CELLS / c.name / "spec.toml",
                        f"[{section}] {key} missing: nothing to check against")
    return v


def amplitude_sweep(c):
    """Delay against input differential amplitude at tt and ss, after extraction; the minimum swing is the
    smallest amplitude from which upward every edge is correct and the worst delay stays within 10 % of
    the cell's Liberty table (lib/, AP -> Z, worse of cell_rise/cell_fall at the bench's input slew and load),
    and must not exceed [swing] min_input_mv. The reference delays and the promise are read before any
    simulation: a Liberty file, cell or arc that is missing, or a spec without the promise, fails the check
    (FlowError naming the file and the cell)."""
    corners, amps = JUDGED, AMPS_MV
    load = c.spec.get("bench", {}).get("cload_ff", 20)
    promise = _promise(c, "swing", "min_input_mv")
    refs = {cn: _lib_delay(c.name, cn, load) for cn in corners}
    rows, mins, fails = {}, {}, []
    copies = [{"tag": f"a{a}", "amp_mv": a, "bits": SWEEP_BITS, "bit": SWEEP_BIT, "cload_ff": load} for a in amps]
    sims = _per_corner(lambda cn: run_copies(c.name, c.pex, corner(cn), copies, len(SWEEP_BITS) * SWEEP_BIT,
                                             _status_dir(c, f"sweep_{cn}"), step=2e-12, tmax=FAST_TMAX), corners)
    for cn in corners:
        res, vdd = sims[cn]
        dl = {}
        for a in amps:
            e = edges(res[f"a{a}"], vdd)
            dl[a] = None if (not e or any(x is None for x in e)) else max(x[1] - x[0] for x in e) * 1e12
        ref = refs[cn]
        ms = None
        for a in sorted(amps, reverse=True):
            if dl[a] is not None and dl[a] <= 1.10 * ref:
                ms = a
            else:
                break
        mins[cn] = ms
        rows[cn] = (dl, ref)
    for cn in corners:
        if mins[cn] is None:
            fails.append(f"{cn}: no amplitude meets the 10 % delay window (reference {rows[cn][1]})")
        elif mins[cn] > promise:
            fails.append(f"{cn}: minimum swing {mins[cn]} mV > promised {promise} mV")
    table = []
    for a in amps:
        r = [a]
        for cn in corners:
            dl, ref = rows[cn]
            d = dl[a]
            r.append("wrong/missed edge" if d is None else f"{d:.0f}" + ("" if d <= 1.1 * ref else " (>+10 %)"))
        table.append(r)
    worst = None if any(mins[cn] is None for cn in corners) else max(mins[cn] for cn in corners)
    out = {"ok": not fails, "min_swing_mv": mins, "min_input_swing_mv": worst,   # the overview's column
           "delay_ps": {cn: rows[cn][0] for cn in corners},
           "why": (f"amplitude sweep: {'; '.join(fails)}, report {_status_dir(c, 'sweep_tt').parent}" if fails
                   else f"amplitude sweep: minimum swing {mins}"),
           "datasheet": {
               "title": "Input amplitude sweep and minimum swing (after extraction)",
               "header": ["input (mV peak differential)"] + [f"worst delay {cn} (ps)" for cn in corners],
               "rows": table,
               "notes": [f"Minimum input swing: {', '.join(f'{mins[cn]} mV at {cn}' for cn in corners)} "
                         f"(promised {promise} mV). Reference delay: "
                         + ", ".join(f"{cn} {rows[cn][1]:.0f} ps (Liberty)" for cn in corners)
                         + f" at {load} fF and the bench's input slew ({0.6 * EDGE * 1e12:.0f} ps 20-80 %); a swing "
                         "passes when every edge is correct and the worst delay is within 10 % of the reference, "
                         "for it and every larger swing.",
                         f"Bench: common mode as the flow's bench (high = VDD, low = VDD - swing), {EDGE * 1e12:.0f} ps "
                         f"input edges, bits of {SWEEP_BIT * 1e9:.1f} ns, VBN from the 50 uA reference."]}}
    return out


# ---- 2. delay and transition against load ---------------------------------------------------------------
def load_table(c):
    """Delay (rise/fall) and 20-80 % output transition against the output load at tt and ss. Every edge at
    every load must be there, with its transition; the worst delay at the bench load must not exceed
    [delay] max_ps (a spec without it, or a bench load not among the loads, fails the check)."""
    corners, loads = JUDGED, LOADS_FF
    promise = _promise(c, "delay", "max_ps")
    bench_load = c.spec.get("bench", {}).get("cload_ff", 20)
    if bench_load not in loads:
        raise FlowError(c.name, tech.CELLS / c.name / "spec.toml", f"[bench] cload_ff = {bench_load} fF is not "
                        f"among the load table's loads {list(loads)}: the delay promise would not be compared")
    table, fails, got = [], [], {}
    outs = [o.lower() for o in outputs(c.name)]
    copies = [{"tag": f"l{l}", "amp_mv": NOMINAL_MV, "bits": SWEEP_BITS, "bit": SWEEP_BIT, "cload_ff": l} for l in loads]
    # one bit more than the pattern: the last edge's transition at the largest load (at ss it ends some
    # 0.2 ns after its VDD/2 crossing) is measured too, not cut off by the end of the run
    sims = _per_corner(lambda cn: run_copies(c.name, c.pex, corner(cn), copies, (len(SWEEP_BITS) + 1) * SWEEP_BIT,
                                             _status_dir(c, f"load_{cn}"), step=2e-12), corners)
    for cn in corners:
        res, vdd = sims[cn]
        for l in loads:
            for o in outs:
                e = edges(res[f"l{l}"], vdd, o)
                if not e or any(x is None for x in e):
                    table.append([cn, o.upper(), l, "missed edge", "", "", ""])
                    fails.append(f"{cn} {o.upper()}: an edge missed at {l} fF")
                    continue
                w = res[f"l{l}"]
                want = 1 if o == "z" else -1          # input direction that makes this output rise
                rise = [x[1] - x[0] for x in e if x[2] == want]
                fall = [x[1] - x[0] for x in e if x[2] != want]
                tr = [transition(w, vdd, x[1] - SWEEP_BIT / 2, x[1] + SWEEP_BIT / 2, o) for x in e]
                if any(v is None for v in tr):
                    fails.append(f"{cn} {o.upper()}: no 20-80 % transition found for an edge at {l} fF")
                trr = [v for v, x in zip(tr, e) if x[2] == want and v]
                trf = [v for v, x in zip(tr, e) if x[2] != want and v]
                dmax = max(rise + fall) * 1e12
                got[(cn, o, l)] = dmax
                table.append([cn, o.upper(), l, f"{max(rise) * 1e12:.0f}", f"{max(fall) * 1e12:.0f}",
                              f"{max(trr) * 1e12:.0f}" if trr else "not measured",
                              f"{max(trf) * 1e12:.0f}" if trf else "not measured"])
                if l == bench_load and dmax > promise:
                    fails.append(f"{cn} {o.upper()}: delay {dmax:.0f} ps at {l} fF > {promise} ps")
    return {"ok": not fails, "delay_ps": {f"{k[0]}/{k[1]}/{k[2]}fF": v for k, v in got.items()},
            "why": (f"load table: {'; '.join(fails)}, report {_status_dir(c, 'load_tt').parent}" if fails
                    else "load table: measured"),
            "datasheet": {"title": "Delay and transition against load (after extraction, 300 mV input)",
                          "header": ["corner", "output", "load (fF)", "delay rise (ps)", "delay fall (ps)",
                                     "transition rise 20-80 % (ps)", "transition fall 20-80 % (ps)"],
                          "rows": table,
                          "notes": ["Delay: input zero crossing to the output at VDD/2; rise/fall name the output edge. "
                                    f"Promised delay at {bench_load} fF: <= {promise} ps at tt and ss."]}}


# ---- 3. duty-cycle distortion, Z/ZN skew and supply current -----------------------------------------------
# the largest transient step of the sweep and of the DCD/power runs: they read delays, duty cycles and mean
# currents, which agree with a 2 ps run within 0.05 % of a delay and 0.2 % of a current (uxel_cml2c_cmp_1,
# 2026-12-17) at half the CPU. The load table keeps 2 ps: a 20-80 % transition of a few tens of ps needs it.
FAST_TMAX = 5e-12

# ---- a repeating pattern read in its periodic steady state -------------------------------------------------
# A converter driven by a repeating pattern starts from its DC operating point and takes some periods to settle
# (at ss the high time of uxel_cml2c_2's Z at 5 Gb/s grows 123, 205, 241, 252 ps over its first periods and is
# periodic at 256 ps from about 2.5 ns on). A figure of such a pattern is therefore read over the second half
# of the run only, in whole periods, and only when it has settled there: each period's own figure (its duty
# cycle; its mean supply current) within SETTLE_DUTY_PCT percentage points, or SETTLE_CURRENT_PCT % of their
# mean, of every other period's in that half. A window still settling fails the check: it is not a figure.
SETTLE_DUTY_PCT = 0.5
SETTLE_CURRENT_PCT = 0.5
# the DCD/power run: DCD_BITS bits of 1010 at the fastest rate (5 Gb/s: 8 ns); the other rates and the static
# inputs run as long, the figures read from its second half (5 Gb/s: 10 periods, 2.5 Gb/s: 5, 1 Gb/s: 2)
DCD_BITS = 40
MIN_PERIODS = 2


def steady_periods(w, vdd, out, t_from, t_to):
    """The whole periods of a clock-pattern output between t_from and t_to, from its VDD/2 crossings: a list of
    (start, high time, period), each period from one rising crossing to the next, its high time from that rising
    crossing to the falling one between them. A period without exactly one falling crossing is left out."""
    cr = [x for x in _cross(w["t"], w[out] - vdd / 2) if t_from <= x[0] <= t_to]
    up = [t for t, d in cr if d > 0]
    dn = [t for t, d in cr if d < 0]
    out_ = []
    for a, b in zip(up, up[1:]):
        f = [d for d in dn if a < d < b]
        if len(f) == 1:
            out_.append((a, f[0] - a, b - a))
    return out_


def steady(values, tol, relative):
    """(mean, spread, settled) of per-period figures read over a window: the spread is the largest less the
    smallest (in % of the mean when relative), settled when it is within tol. None for fewer than MIN_PERIODS
    periods or a period whose figure is not a finite number: no figure."""
    if len(values) < MIN_PERIODS or not all(math.isfinite(v) for v in values):
        return None
    m = sum(values) / len(values)
    spread = max(values) - min(values)
    if relative:
        spread = 100.0 * spread / abs(m) if m else float("inf")
    return m, spread, spread <= tol


def steady_duty(w, vdd, out, t_from, t_to):
    """The duty cycle (%) of a clock-pattern output over the whole periods between t_from and t_to: (mean, spread
    in percentage points, settled) as steady() gives it, None when fewer than MIN_PERIODS whole periods."""
    return steady([100.0 * h / p for _, h, p in steady_periods(w, vdd, out, t_from, t_to)], SETTLE_DUTY_PCT, False)


def steady_current(t, i, period, t_from, t_to):
    """The mean of a supply current over the whole periods (of length period) from t_from to t_to: (mean, spread
    in %, settled) as steady() gives it, each period's own mean one value."""
    from uxel.sim import tmean
    n = int((t_to - t_from) / period + 1e-6)
    vals = [tmean(t, i, (t >= t_from + k * period) & (t <= t_from + (k + 1) * period)) for k in range(n)]
    return steady(vals, SETTLE_CURRENT_PCT, True)


def dcd_power(c):
    """Duty cycle of Z (and ZN) for a 1010 input at 5 Gb/s into the bench load, the Z/ZN crossing skew of the
    complementary cell, and the supply current: static (input held low / high) and at 1, 2.5, 5 Gb/s. Every figure
    but the skew is read in the run's periodic steady state (steady(): the second half of a DCD_BITS-bit run, each
    period within SETTLE_DUTY_PCT points or SETTLE_CURRENT_PCT % of the others); the skew is the worst of every
    edge after the first two bits. The duty cycle must stay within 50 +/- [dcd] max_pct % and the skew within
    [skew] max_ps, every edge of Z and ZN paired with one of the other; a spec without these promises fails the
    check.
    Two kinds of failure: `misses`, a figure measured and outside its promise (a row of the unmet list), and
    `fails`, a figure that could not be read (no clean toggle, a window still settling, an edge without its
    partner): the check did not decide."""
    load = c.spec.get("bench", {}).get("cload_ff", 20)
    outs = [o.lower() for o in outputs(c.name)]
    max_dcd = _promise(c, "dcd", "max_pct")
    max_skew = _promise(c, "skew", "max_ps") if "zn" in outs else None
    rows, fails, misses, num = [], [], [], {}
    fast = max(RATES_GBPS)
    tstop = DCD_BITS / (fast * 1e9)
    t_read = tstop / 2
    copies = [{"tag": "s0", "amp_mv": NOMINAL_MV, "bits": [0, 0], "bit": tstop / 2, "cload_ff": load},
              {"tag": "s1", "amp_mv": NOMINAL_MV, "bits": [1, 1], "bit": tstop / 2, "cload_ff": load}]
    for r in RATES_GBPS:
        n = int(round(tstop * r * 1e9)) // 2 * 2
        copies.append({"tag": f"r{int(r * 10)}", "amp_mv": NOMINAL_MV, "bits": [0, 1] * (n // 2), "bit": 1e-9 / r,
                       "cload_ff": load})
    sims = _per_corner(lambda cn: run_copies(c.name, c.pex, corner(cn), copies, tstop, _status_dir(c, f"dcd_{cn}"),
                                             step=2e-12, tmax=FAST_TMAX), JUDGED)

    def read(cn, what, got, unit, tol):
        """The mean of a steady() reading (its spread in unit, settled within tol), or None with the reason in
        fails."""
        if got is None:
            fails.append(f"{cn}: {what} not read: fewer than {MIN_PERIODS} whole periods from {t_read * 1e9:g} ns "
                         f"to {tstop * 1e9:g} ns, or a period without a figure")
            return None
        m, spread, ok = got
        if not ok:
            fails.append(f"{cn}: {what} still settling from {t_read * 1e9:g} ns to {tstop * 1e9:g} ns (its periods "
                         f"spread {spread:.2f} {unit} > {tol} {unit})")
            return None
        return m

    for cn in JUDGED:
        res, vdd = sims[cn]
        t = res["s0"]["t"]
        st = [read(cn, f"supply current with the input held {'low' if s == 's0' else 'high'}",
                   steady_current(t, res[s]["i"], tstop / 8, t_read, tstop), "%", SETTLE_CURRENT_PCT)
              for s in ("s0", "s1")]
        st = [None if v is None else v * 1e6 for v in st]
        cur = {}
        for r in RATES_GBPS:
            w = res[f"r{int(r * 10)}"]
            v = read(cn, f"supply current at {r:g} Gb/s", steady_current(w["t"], w["i"], 2e-9 / r, t_read, tstop), "%",
                     SETTLE_CURRENT_PCT)
            cur[r] = None if v is None else v * 1e6
        w5 = res[f"r{int(fast * 10)}"]
        duty = {o: read(cn, f"duty cycle of {o.upper()}", steady_duty(w5, vdd, o, t_read, tstop), "points",
                        SETTLE_DUTY_PCT) for o in outs}
        skew = None
        if "zn" in outs:
            cz = [x for x in _cross(w5["t"], w5["z"] - vdd / 2) if x[0] > 0.4e-9]
            czn = [x for x in _cross(w5["t"], w5["zn"] - vdd / 2) if x[0] > 0.4e-9]
            sk = []
            for tz, dz in cz:
                nb = [tn for tn, dn in czn if dn == -dz and abs(tn - tz) < 0.1e-9]
                if nb:
                    sk.append((nb[0] - tz) * 1e12)
            skew = max(sk, key=abs) if sk else None
            # an edge of one output with no edge of the other within 100 ps is a skew beyond what pairs up
            # (edges within 100 ps of the window's ends may have their partner outside it)
            t_end = float(w5["t"][-1])
            alone = [(name, t) for name, mine, other in (("Z", cz, czn), ("ZN", czn, cz)) for t, d in mine
                     if 0.5e-9 < t < t_end - 0.1e-9
                     and not any(d2 == -d and abs(t2 - t) < 0.1e-9 for t2, d2 in other)]
            if alone:
                fails.append(f"{cn}: {len(alone)} edges of Z/ZN without an opposite edge of the other within 100 ps "
                             f"(first: {alone[0][0]} at {alone[0][1] * 1e9:.3f} ns)")
        num[cn] = {"static_ua": st, "rate_ua": cur, "duty_pct": duty, "skew_ps": skew}
        ui = 1e12 / (fast * 1e9)
        for o in outs:
            d = duty[o]
            rows.append([cn, f"duty cycle of {o.upper()} at {fast:g} Gb/s (1010), {load} fF",
                         "not read (see the check's failure)" if d is None
                         else f"{d:.1f} % (DCD {abs(d - 50) / 100 * 2 * ui:.1f} ps)"])
            if d is not None and abs(d - 50) > max_dcd:
                misses.append(f"{cn}: duty cycle of {o.upper()} {d:.1f} % outside 50 +/- {max_dcd} %")
        if "zn" in outs:
            rows.append([cn, "Z/ZN crossing skew (ZN minus Z at VDD/2, worst edge)",
                         "not measured" if skew is None else f"{skew:.1f} ps"])
            if skew is None:
                fails.append(f"{cn}: Z/ZN skew not measured (no edge of Z paired with one of ZN)")
            elif abs(skew) > max_skew:
                misses.append(f"{cn}: Z/ZN skew {skew:.1f} ps > {max_skew} ps")
        fmt = lambda v: "not read" if v is None else f"{v:.0f}"  # noqa: E731
        rows.append([cn, "supply current, input held low / high", f"{fmt(st[0])} / {fmt(st[1])} uA"])
        for r in RATES_GBPS:
            rows.append([cn, f"supply current at {r:g} Gb/s (1010), {load} fF", f"{fmt(cur[r])} uA"])
    bad = fails + misses
    return {"ok": not bad, "fails": fails, "misses": misses, "numbers": num,
            "why": (f"DCD/power: {'; '.join(bad)}, report {_status_dir(c, 'dcd_tt').parent}" if bad
                    else "DCD/power: measured"),
            "datasheet": {"title": "Duty-cycle distortion and supply current (after extraction, 300 mV input)",
                          "header": ["corner", "quantity", "value"], "rows": rows,
                          "notes": [f"Duty cycle: high time over period of the output for a 1010 input; DCD = |duty - 50 %| "
                                    f"x period (half the high/low time difference). Promised: within 50 +/- {max_dcd} % at tt and ss"
                                    + (f"; Z/ZN skew within {max_skew} ps (worst edge after the first two bits)." if "zn" in outs else "."),
                                    f"Every figure but the skew is read in periodic steady state: the run is {DCD_BITS} bits "
                                    f"at {fast:g} Gb/s ({tstop * 1e9:g} ns; the other rates and the held inputs as long), "
                                    f"each figure the mean over the whole periods of its second half, and only when each "
                                    f"period's own figure lies within {SETTLE_DUTY_PCT} points (duty cycle) or "
                                    f"{SETTLE_CURRENT_PCT} % (current) of the others'.",
                                    "Supply current: the cell's own VDD source, averaged over whole periods; the VBN "
                                    "reference (50 uA) is the bench's, not the cell's."]}}


# ---- 4. the kit comparison ---------------------------------------------------------------------------------
def kit_waves(kit_cell, cor, load_ff, run_dir, bits=SWEEP_BITS, bit=SWEEP_BIT, tstop=None, edge=EDGE):
    """A kit buffer (A driven rail to rail by bits, 30 ps edges unless edge says otherwise) into load_ff: waves
    {'t', 'd' (input minus VDD/2), 'z'} as edges() reads them, judged as run_copies' (sim.read_run)."""
    from uxel import sim
    from uxel.proc import run
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sim.spiceinit(run_dir)
    vdd = cor["vdd"]
    stop = tstop or len(bits) * bit
    k = tech.kit_tech() / "ngspice" / "models"
    spice = tech.kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    deck = [f"* {kit_cell} at {cor['name']}", f".lib {k / 'cornerMOSlv.lib'} {cor['mos']}", f".include {spice}",
            f".temp {cor['temp']}", f"VDD vdd 0 {vdd}", f"VA a 0 {_pwl(bits, 0.0, vdd, bit, edge=edge)}",
            f"X1 x a vdd 0 {kit_cell}", f"CL x 0 {load_ff}f", f".tran 2p {stop:.6g}",
            ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run", "wrdata wave.txt v(a) v(x)",
            "quit", ".endc", ".end"]
    (run_dir / "deck.cir").write_text("\n".join(deck) + "\n")
    (run_dir / "wave.txt").unlink(missing_ok=True)
    run(kit_cell, [tech.tool("ngspice"), "-b", "deck.cir"], run_dir, run_dir / "ngspice.log", timeout=300, what="ngspice")
    w = sim.read_run(kit_cell, run_dir, float(f"{stop:.6g}"), ["v(a)", "v(x)"])
    return {"t": w["time"], "d": w["v(a)"] - vdd / 2, "z": w["v(x)"]}


def _kit_delay(kit_cell, cor, load_ff, run_dir):
    """Worst delay of a kit buffer (A driven rail to rail, 30 ps edges) into load_ff, same bits as the sweep."""
    e = edges(kit_waves(kit_cell, cor, load_ff, run_dir), cor["vdd"])
    return None if not e or any(x is None for x in e) else max(x[1] - x[0] for x in e) * 1e12


def _area(gds):
    from uxel import datasheet
    wd, ht = datasheet.size(gds)
    return wd * ht


def kit_compare(c, load_ff=20):
    """This converter beside the kit buffer of its drive (sg13g2_buf_1/_2/_4) at the same load (tt): worst delay
    and area. The row is also left in build/<cell>/family/kit_row.json for the library overview's one table."""
    cor = corner("tt")
    kit_cell = CELLS[c.name]["drive"]
    res, vdd = run_copies(c.name, c.pex, cor, [{"tag": "k", "amp_mv": NOMINAL_MV, "bits": SWEEP_BITS, "bit": SWEEP_BIT,
                                                "cload_ff": load_ff}], len(SWEEP_BITS) * SWEEP_BIT, _status_dir(c, "kit"), step=2e-12)
    e = edges(res["k"], vdd)
    mine = None if not e or any(x is None for x in e) else max(x[1] - x[0] for x in e) * 1e12
    kd = _kit_delay(kit_cell, cor, load_ff, _status_dir(c, "kit") / kit_cell)
    row = {"cell": c.name, "area": round(_area(c.gds), 2), "delay": mine, "kit": kit_cell,
           "kit_area": round(KIT_AREA[kit_cell], 2), "kit_delay": kd, "when": time.strftime("%Y-%m-%d %H:%M")}
    (_status_dir(c, "kit")).mkdir(parents=True, exist_ok=True)
    (_status_dir(c, "kit").parent / "kit_row.json").write_text(json.dumps(row))
    fmt = lambda v: "missed edge" if v is None else f"{v:.0f}"  # noqa: E731
    rows = [[c.name, f"{row['area']:.1f}", fmt(mine), kit_cell, f"{row['kit_area']:.1f}", fmt(kd)]]
    fails = []
    if mine is None:
        fails.append(f"{c.name} missed or inverted an edge at {load_ff} fF")
    if kd is None:
        fails.append(f"{kit_cell} did not simulate")
    return {"ok": not fails, "row": row,
            "why": (f"kit comparison: {'; '.join(fails)}, report {_status_dir(c, 'kit')}" if fails
                    else f"kit comparison: {mine:.0f} ps vs {kit_cell} {kd:.0f} ps"),
            "datasheet": {"title": f"Beside the kit's buffers ({load_ff} fF, tt)",
                          "header": ["Uxel cell", "area (um2)", "worst delay (ps)", "kit cell", "area (um2)",
                                     "worst delay (ps)"],
                          "rows": rows,
                          "notes": [f"Uxel: extracted (Magic, C), {NOMINAL_MV} mV CML input; kit: its spice netlist "
                                    "(sg13g2_stdcell.spice, no layout parasitics), rail-to-rail input; both 30 ps input "
                                    "edges, worst of four edges. docs/README.md puts every converter's row in one table."]}}
