"""CMOS-to-CML converters: layout generators (used by cells/uxel_c2cml_*/layout.py under klayout)
and the family checks named in their spec.toml [checks] extra (run by the flow in plain Python).

Circuit (merged current switch, MCSL gate of the multiplexer paper, figure 5a): the CMOS input drives the
gate of one NMOS of the switching pair directly; the other gate is driven by ONE static CMOS inverter inside
the cell (the complement). There is no inverter chain and no static-current level shifter: the inverter
draws no current once it has switched, and the tail stays on in every input state.

Frame: the bottom row holds the NMOS core (tail, switches, guard ring) as the CML buffers; the top row is a
kit row in MX orientation: NWell (-0.24, 3.39)-(W+0.24, 5.81) exactly as a kit cell placed there, n-tap under
VDD, the inverters' PMOS in that well and their NMOS near the top VSS rail. The rppd loads lie in the top row
too, their bodies wholly inside the well (raised over them): the kit LVS deck gives an rppd the well it sits
on as its third terminal, so the schematics state body=VDD (a body straddling the well edge shorts VDD to VSS).
"""
import json
import re
from pathlib import Path

from uxel import tech

# ---------------------------------------------------------------------------------------------------------
# geometry (um)
Y_DEV = 0.48          # Activ bottom of every bottom-row device (pSD.j: 0.30 from the rail tap's pSD)
L0 = Y_DEV + 0.34     # Metal2 bar level 0 on strips (Via1 centre)
L1 = Y_DEV + 0.84     # level 1
L2 = Y_DEV + 1.34     # level 2
RING_TOP = 3.15       # guard ring outer top: NW.f 0.24 below the top-row NWell (3.39)
RING_M1_GAP = 0.02    # the ring's top side Metal1 starts this far above its Activ (gate lines 0.18 below)
NW_Y1, NW_Y2 = 3.39, 5.81
TAIL_L, TAIL_WF, PITCH_T = 0.5, 1.8, 0.88
SW_WF = 1.8           # switch finger width (pair, enable switch, dummy)
P_Y, P_W = 4.26, 1.14     # inverter PMOS Activ (pSD.i 0.30 below it stays 0.03 clear of the n-tap)
N_Y, N_W = 6.14, 0.92     # inverter NMOS Activ (NW.d 0.31 above the well, pSD.j 0.30 below the top tap)
Y_IN = 5.77           # inverter input / output via height (between the PMOS and NMOS gate end caps)
INV_DX = 0.58         # input column sits this far from the output (drain) column
Y_ZP_H = 6.55         # Metal2 run of ZP in the top row
Y_ZN_H = 7.05         # Metal2 run of ZN in the top row
PIN_EXT = 1.6         # output pins run this far along the resistor (>= 2 free Metal2 tracks)
PIN_IN = 1.0          # input pins: a Metal1 bar from the inverter's input contact


rppd_r, rppd_l, site_ceil = tech.rppd_r, tech.rppd_l, tech.site_ceil


def _frame_cls():
    from uxel.frame import Frame

    class TopRowFrame(Frame):
        """Frame whose top row carries a kit MX-row NWell with the n-tap under VDD; bottom row NMOS only."""

        # via with its own pad sizes (Metal1 / Metal2 enclosure of Via1 0.01 / 0.05 endcap)
        def via(self, x, y, m1=(0.29, 0.29), m2=(0.29, 0.29)):
            self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            if m1:
                self.box("Metal1", x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)
            if m2:
                self.box("Metal2", x - m2[0] / 2, y - m2[1] / 2, x + m2[0] / 2, y + m2[1] / 2)

        def column(self, x, y1, y2, m1_top=True, m1_bot=True):
            """Metal2 column from a via at (x, y1) to a via at (x, y2)."""
            self.via(x, y1, m1=(0.29, 0.29) if m1_bot else None)
            self.via(x, y2, m1=(0.29, 0.29) if m1_top else None)
            self.m2v(x, min(y1, y2), max(y1, y2))

        def gate_line(self, d, x1=None, x2=None):
            """Poly bar over device d's gates with a contact on each, a 0.16 um Metal1 line on the contacts
            (endcap 0.05 along the line) from x1 to x2 (default: 0.15 past the outer gate centres).
            Returns (x1, x2, y_via): vias on the line sit at y_via with a 0.21 um pad."""
            yb = d.top + 0.18
            gx = [g + d.l / 2 for g in d.gates]
            self.box("GatPoly", min(gx[0] - 0.15, d.gates[0]), yb, max(gx[-1] + 0.15, d.gates[-1] + d.l), yb + 0.30)
            for cx in gx:
                self.box("Cont", cx - 0.08, yb + 0.07, cx + 0.08, yb + 0.23)
            x1 = gx[0] - 0.15 if x1 is None else x1
            x2 = gx[-1] + 0.15 if x2 is None else x2
            self.box("Metal1", x1, yb + 0.07, x2, yb + 0.23)
            return x1, x2, yb + 0.12

        def line_via(self, x, y, m2=True):
            """Via1 on a 0.16 um gate line: Metal1 pad 0.29 x 0.21 (V1.c 0.01, endcap 0.05)."""
            self.via(x, y, m1=(0.29, 0.21), m2=(0.29, 0.29) if m2 else None)

        def ring(self, x1, x2, w=0.30):
            """Closed p+ guard ring from the rail tap (bottom side) to RING_TOP; the top side's Metal1 starts
            RING_M1_GAP above its Activ so that gate lines may run 0.18 below it."""
            import klayout.db as kdb
            y1, y2 = -0.15, RING_TOP
            um = lambda v: round(v * 1000)
            ring = kdb.Region(kdb.Box(um(x1), um(y1), um(x2), um(y2))) - \
                kdb.Region(kdb.Box(um(x1 + w), um(y1 + w), um(x2 - w), um(y2 - w)))
            self.top.shapes(self.li["Activ"]).insert(ring)
            self.top.shapes(self.li["pSD"]).insert(ring.sized(30))
            m1 = ring - kdb.Region(kdb.Box(um(x1 + w), um(y2 - w), um(x2 - w), um(y2 - w + RING_M1_GAP)))
            self.top.shapes(self.li["Metal1"]).insert(m1)
            c = w / 2
            self.cont_col(x1 + c, y1 + w, y2 - w)
            self.cont_col(x2 - c, y1 + w, y2 - w)
            self.cont_row(x1 + w, x2 - w, y2 - c)

        def trim_psd(self):
            """The PMOS PCell's pSD reaches 0.30 below its Activ: keep it off the n-tap (pSD.d1 0.03)."""
            import klayout.db as kdb
            self.top.flatten(-1, True)
            li = self.li["pSD"]
            r = kdb.Region(self.top.shapes(li))
            cut = kdb.Region(kdb.Box(-10000, round((tech.ROW_H - 0.18) * 1000), round(self.W * 1000) + 10000,
                                     round((tech.ROW_H + 0.18) * 1000)))
            self.top.shapes(li).clear()
            self.top.shapes(li).insert((r - cut).merged())

    return TopRowFrame


# ---------------------------------------------------------------------------------------------------------
# building blocks

def inverter(f, x_col, flip=False, ng=2, pin_ext=PIN_IN):
    """Static CMOS inverter in the top row (PMOS in the well near VDD, NMOS near the top VSS rail, as a kit
    cell in an MX row). Its output (drain) column is at x_col; its input contact at x_col + INV_DX
    (x_col - INV_DX when flip). Both have a Via1 at Y_IN. ng = 1 or an even number of fingers. The input
    contact carries a Metal1 bar running pin_ext away from the output (the cell's input pin, clear of
    other Metal1 and Metal2). Returns the bar (x1, y1, x2, y2)."""
    if ng % 2 == 0:               # sources on even strips; output column on the drain next to the input
        x = x_col - 0.66 if flip else x_col - 0.15 - (ng - 1) * 0.51
        ks, kd = tuple(range(0, ng + 1, 2)), tuple(range(1, ng, 2))
    elif not flip:
        x = x_col - 0.66          # strip 0 = source, strip 1 = drain
        ks, kd = (0,), (1,)
    else:
        x = x_col - 0.15          # strip 0 = drain, strip 1 = source
        ks, kd = (1,), (0,)
    x_in = x_col - INV_DX if flip else x_col + INV_DX
    p = f.mos("pmos", P_W, 0.13, ng, x, P_Y)
    f.mos("nmos", N_W, 0.13, ng, x, N_Y)
    for k in ks:                  # sources to the rails
        xs = p.strips[k]
        f.box("Metal1", xs, tech.ROW_H + 0.1, xs + 0.16, P_Y + 0.01)
        f.box("Metal1", xs, N_Y + N_W - 0.01, xs + 0.16, tech.CELL_H - 0.1)
    for k in kd:                  # drains joined across the gap between the devices
        xd = p.strips[k]
        f.box("Metal1", xd, P_Y + P_W - 0.01, xd + 0.16, N_Y + 0.01)
    if len(kd) > 1:
        f.box("Metal1", p.strips[kd[0]], Y_IN - 0.13, p.strips[kd[-1]] + 0.16, Y_IN + 0.13)
    # gate strap from the PMOS end caps to the NMOS end caps, out to the input contact
    yb, yt = P_Y + P_W + 0.18, N_Y - 0.18
    xa = min(p.gates[0], x_in - 0.15)
    xb = max(p.gates[-1] + 0.13, x_in + 0.15)
    f.box("GatPoly", xa, yb, xb, yt)
    f.box("Cont", x_in - 0.08, Y_IN - 0.08, x_in + 0.08, Y_IN + 0.08)
    f.via(x_in, Y_IN, m1=(0.30, 0.31))
    f.via(x_col, Y_IN)
    bar = (x_in - 0.15 - pin_ext, Y_IN - 0.13, x_in + 0.15) if flip else (x_in - 0.15, Y_IN - 0.13, x_in + 0.15 + pin_ext)
    bar = (bar[0], bar[1], bar[2], Y_IN + 0.13)
    f.box("Metal1", *bar)
    return bar


def res_rows(w_res):
    """Centres of the two load resistors: both bodies inside the NWell (their substrate terminal is the
    well, VDD), SalBlock 0.20 clear of the n-tap (Sal.d/Sal.e), SalBlock spacing 0.42 (Sal.b)."""
    yc_a = tech.ROW_H + 0.15 + 0.20 + 0.20 + w_res / 2
    yc_b = yc_a + w_res + 0.40 + 0.42
    return yc_a, yc_b


def loads(f, xl, w_res, l_res, zp_from, zn_from):
    """Two rppd loads in the top row (ZN lower at yc_a, ZP upper at yc_b) with their VDD heads strapped to
    the centre rail; the NWell is raised over them so both bodies lie in the well. zp_from / zn_from:
    (x, y) where the ZP / ZN Metal2 risers leave the core. ZP runs in Metal2 at Y_ZP_H, ZN at Y_ZN_H,
    each then drops onto its resistor's right head. Returns the output pin boxes."""
    yc_a, yc_b = res_rows(w_res)
    (la, ra) = f.rppd_h(w_res, l_res, xl, yc_a)
    (lb, rb) = f.rppd_h(w_res, l_res, xl, yc_b)
    f.box("NWell", xl - 0.40, NW_Y2 - 0.1, xl + l_res + 0.40, yc_b + w_res / 2 + 0.30)
    f.box("Metal1", la[0] - 0.15, tech.ROW_H, la[0] + 0.15, yc_b + 0.10)
    xh = ra[0]
    x_zp, x_zn = xh + 0.25, xh - 0.25
    # ZP: riser -> Y_ZP_H -> leg down at x_zp -> head of the upper resistor
    f.m2v(zp_from[0], zp_from[1], Y_ZP_H + 0.10)
    f.m2h(Y_ZP_H, x_zp - 0.10, zp_from[0] + 0.10)
    f.m2v(x_zp, yc_b, Y_ZP_H + 0.10)
    f.via(x_zp, yc_b)
    # ZN: riser -> Y_ZN_H -> leg down at x_zn -> head of the lower resistor
    f.m2v(zn_from[0], zn_from[1], Y_ZN_H + 0.10)
    f.m2h(Y_ZN_H, x_zn - 0.10, zn_from[0] + 0.10)
    f.m2v(x_zn, yc_a, Y_ZN_H + 0.10)
    f.via(x_zn, yc_a)
    # output pins: Metal1 along the resistor from its head (Metal1 over the salicide-blocked body is allowed)
    zp = (xh - PIN_EXT, yc_b - 0.15, x_zp + 0.145, yc_b + 0.15)
    zn = (xh - PIN_EXT, yc_a - 0.15, xh + 0.15, yc_a + 0.15)
    return zp, zn


def tail_block(f, n, x_tail):
    """Tail of n x 100 uA (2n fingers 1.8/0.5 um) with sources to VSS, drains on level L0, gate to VBN."""
    ng = 2 * n
    tail = f.mos("nmos", TAIL_WF, TAIL_L, ng, x_tail, Y_DEV)
    for k in tail.sources:
        f.strip_to_rail(tail, k)
    for k in tail.drains:
        f.strip_via(tail, k, L0)
    _, _, yv = f.gate_line(tail, x1=tech.BIAS_TRACK_X - 0.145)
    f.line_via(tech.BIAS_TRACK_X, yv)
    f.bias_pin(1.0, yv + 0.145)
    return tail


def dev_width(ng, pitch=0.51):
    return 0.30 + ng * pitch


# ---------------------------------------------------------------------------------------------------------
# uxel_c2cml_N

def c2cml(name, n, r_load, w_res, out):
    """CMOS A -> CML Z: tail n x 100 uA, pair of 2n fingers x 1.8 um; A on the ZN-side gate directly, the
    complement AB from one inverter on the ZP-side gate. ZP follows A."""
    Frame = _frame_cls()
    l_res = rppd_l(w_res, r_load)
    ng = 2 * n
    ring_x1 = tech.EDGE_KEEPOUT
    x_tail = ring_x1 + 0.57
    w_tail = 0.30 + ng * PITCH_T
    w_pair = dev_width(ng)
    xl = 1.2
    x_head = xl + l_res + 0.28
    # x0: output column of the inverter = AB column, at the junction of the two pair devices
    x_zp0 = x_tail + w_tail + 0.30            # earliest left edge of the ZP-side device
    x0_min = x_head + 1.56                    # inverter clear of the loads (EXTBlock / pSD / legs / well)
    x_zp = max(x_zp0, x0_min - 0.01 - 0.15 - ng * 0.51)
    x_zn = x_zp + w_pair + 0.30
    ring_x2_min = x_zn + w_pair + 0.27 + 0.30 + 0.20
    sites = site_ceil(ring_x2_min + tech.EDGE_KEEPOUT)
    f = Frame(name, sites, nwell="top")
    ring_x2 = f.W - tech.EDGE_KEEPOUT

    tail = tail_block(f, n, x_tail)
    mp = f.mos("nmos", SW_WF, 0.13, ng, x_zp, Y_DEV)    # gate AB, drain ZP
    mn = f.mos("nmos", SW_WF, 0.13, ng, x_zn, Y_DEV)    # gate A, drain ZN
    f.ring(ring_x1, ring_x2)
    for d in (mp, mn):
        for k in d.sources:
            f.strip_via(d, k, L0)
        for k in d.drains:
            f.strip_via(d, k, L1)
    f.m2h(L0, tail.strip_cx(1) - 0.145, mn.strip_cx(ng) + 0.145)
    f.m2h(L1, mp.strip_cx(1) - 0.145, mp.strip_cx(ng - 1) + 0.145)
    x_r = mn.strip_cx(ng) + 0.30
    f.m2h(L1, mn.strip_cx(1) - 0.145, x_r + 0.10)

    x0 = mp.strip_cx(ng) + 0.01
    x_a = x0 + INV_DX
    _, _, yv = f.gate_line(mp, x2=x0 + 0.145)
    f.gate_line(mn, x1=x_a - 0.145)
    bar = inverter(f, x0, ng=2 if n <= 2 else 4)
    f.line_via(x0, yv)
    f.line_via(x_a, yv)
    f.m2v(x0, yv, Y_IN)
    f.m2v(x_a, yv, Y_IN)
    f.pin("A", "Metal1", *bar)

    zp, zn = loads(f, xl, w_res, l_res, (mp.strip_cx(1), L1), (x_r, L1))
    f.pin("ZP", "Metal1", *zp)
    f.pin("ZN", "Metal1", *zn)
    f.trim_psd()
    f.write(out)
    return f


# ---------------------------------------------------------------------------------------------------------
# uxel_c2cml_en_2

def c2cml_en(name, n, r_load, w_res, out, ng_pair=None, ng_en=None, ng_inv_a=2):
    """As c2cml with a CMOS enable: the pair's common source Tm is fed from the tail through an enable
    switch (gate EN); when EN is low the tail current is steered into a dummy device (gate ENB, drain
    VDD), not through the loads, so both outputs rise to VDD and the tail never starves.
    Bottom row: tail | dummy | enable switch | ZP-side (AB) | ZN-side (A)."""
    Frame = _frame_cls()
    l_res = rppd_l(w_res, r_load)
    ng = 2 * n                    # tail and dummy fingers
    ngp = ng_pair or ng           # pair fingers (each side)
    ng_en = ng_en or 2 * ng
    ring_x1 = tech.EDGE_KEEPOUT
    x_tail = ring_x1 + 0.57
    w_tail = 0.30 + ng * PITCH_T
    xl = 1.2
    x_head = xl + l_res + 0.28
    x_dm = x_tail + w_tail + 0.30
    # the ENB column (dummy | EN junction) must clear the loads as the AB column in c2cml
    x_dm = max(x_dm, x_head + 1.56 - 0.01 - 0.15 - ng * 0.51)
    x_en = x_dm + dev_width(ng) + 0.30
    x_zp = x_en + dev_width(ng_en) + 0.30
    x_zn = x_zp + dev_width(ngp) + 0.30
    ring_x2_min = x_zn + dev_width(ngp) + 0.27 + 0.30 + 0.20
    sites = site_ceil(ring_x2_min + tech.EDGE_KEEPOUT)
    f = Frame(name, sites, nwell="top")
    ring_x2 = f.W - tech.EDGE_KEEPOUT

    tail = tail_block(f, n, x_tail)
    dm = f.mos("nmos", SW_WF, 0.13, ng, x_dm, Y_DEV)       # gate ENB, drain VDD
    en = f.mos("nmos", SW_WF, 0.13, ng_en, x_en, Y_DEV)    # gate EN, drain Tm
    mp = f.mos("nmos", SW_WF, 0.13, ngp, x_zp, Y_DEV)      # gate AB, drain ZP
    mn = f.mos("nmos", SW_WF, 0.13, ngp, x_zn, Y_DEV)      # gate A, drain ZN
    f.ring(ring_x1, ring_x2)
    for d in (dm, en, mp, mn):
        for k in d.sources:
            f.strip_via(d, k, L0)
    for d in (en, mp, mn):
        for k in d.drains:
            f.strip_via(d, k, L1)
    # T: tail drains, dummy and enable-switch sources
    f.m2h(L0, tail.strip_cx(1) - 0.145, en.strip_cx(ng_en) + 0.145)
    # Tm: enable-switch drains on L1, down to L0 in the gap, pair sources
    x_g = en.strip_cx(ng_en) + 0.555
    f.m2h(L1, en.strip_cx(1) - 0.145, x_g + 0.10)
    f.m2v(x_g, L0 - 0.10, L1 + 0.10)
    f.m2h(L0, x_g - 0.10, mn.strip_cx(ngp) + 0.145)
    # dummy drains straight up to the VDD rail
    for k in dm.drains:
        x = dm.strip_cx(k)
        f.via(x, L1)
        f.m2v(x, L1, tech.ROW_H)
        f.via(x, tech.ROW_H, m1=None)
    # outputs
    f.m2h(L1, mp.strip_cx(1) - 0.145, mp.strip_cx(ngp - 1) + 0.145)
    x_r = mn.strip_cx(ngp) + 0.30
    f.m2h(L1, mn.strip_cx(1) - 0.145, x_r + 0.10)

    # gate lines and the two inverters (EN -> ENB at the dummy | EN junction, A -> AB at the pair junction)
    x1 = dm.strip_cx(ng) + 0.01
    _, _, yv = f.gate_line(dm, x2=x1 + 0.145)
    f.gate_line(en, x1=x1 + INV_DX - 0.145)
    x0 = mp.strip_cx(ngp) + 0.01
    f.gate_line(mp, x2=x0 + 0.145)
    f.gate_line(mn, x1=x0 + INV_DX - 0.145)
    for xc, ngi, net in ((x1, 2, "EN"), (x0, ng_inv_a, "A")):
        f.pin(net, "Metal1", *inverter(f, xc, ng=ngi))
        for x in (xc, xc + INV_DX):
            f.line_via(x, yv)
            f.m2v(x, yv, Y_IN)

    zp, zn = loads(f, xl, w_res, l_res, (mp.strip_cx(1), L1), (x_r, L1))
    f.pin("ZP", "Metal1", *zp)
    f.pin("ZN", "Metal1", *zn)
    f.trim_psd()
    f.write(out)
    return f


# ---------------------------------------------------------------------------------------------------------
# family checks (plain Python, run by the flow after the simulations)

EDGE = 30e-12


def pex_devices(pex, cell):
    """MOSFETs of the extracted subckt: [{name, d, g, s, b, model, w}] (Magic writes one per finger)."""
    text = re.sub(r"\n\+", " ", Path(pex).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise tech.FlowError(cell, pex, f"no .subckt {cell}")
    devs = []
    for ln in m.group(0).splitlines():
        p = ln.split()
        if p and p[0].upper().startswith("X") and len(p) > 5 and p[5].startswith("sg13_lv_"):
            w = re.search(r"\bw=([0-9.]+)u", ln)
            devs.append({"name": p[0].lower(), "d": p[1], "g": p[2], "s": p[3], "b": p[4], "model": p[5],
                         "w": float(w.group(1)) if w else 0.0})
    return devs


def role(dev):
    """What a device is in an enable converter, from its connections (net names of the extraction)."""
    d, g, s = dev["d"], dev["g"], dev["s"]
    if dev["model"] == "sg13_lv_pmos":
        return f"inverter {g} PMOS"
    if g == "VBN":
        return "tail"
    if g in ("A", "EN"):
        if "VSS" in (d, s):
            return f"inverter {g} NMOS"
        return "pair A (ZN side)" if g == "A" else "enable switch"
    if "ZP" in (d, s):
        return "pair AB (ZP side)"
    if "VDD" in (d, s):
        return "dummy"
    return f"unknown ({g})"


def opvar(dev, var):
    return f"@n.xdut.{dev['name']}.n{dev['model']}[{var}]"


def region(vgt, vds, vdss):
    if vgt < 0:
        return "off"
    return "saturation" if abs(vds) >= vdss else "linear"


def _deck(cell, c, corner, sources, body, extra_include=()):
    from uxel.schematic import subckt_pins
    cn = tech.CORNERS[corner]
    k = tech.kit_tech() / "ngspice" / "models"
    load = c.spec.get("bench", {}).get("load", "self")
    load_pex = c.pex if load == "self" else tech.BUILD / load / "pex" / f"{load}.pex.spice"
    if not Path(load_pex).exists():
        raise tech.FlowError(c.name, load_pex, f"load cell {load} has no extraction (build it first)")
    load = c.name if load == "self" else load
    lines = [f"* {cell} {corner}", f".lib {k / 'cornerMOSlv.lib'} {cn['mos']}",
             f".lib {k / 'cornerRES.lib'} {cn['res']}", f".include {Path(c.pex).resolve()}"]
    if Path(load_pex).resolve() != Path(c.pex).resolve():
        lines.append(f".include {Path(load_pex).resolve()}")
    vdd = cn["vdd"]
    lines += [f".temp {cn['temp']}", ".option rshunt=1e12", f"VDD vdd 0 {vdd}",
              f"IREF vdd vbn 50u", "XMREF vbn vbn 0 0 sg13_lv_nmos w=1.8u l=0.5u ng=1 m=1",
              f"VDUT vdut 0 {vdd}"]
    nodes = {"VDD": "vdut", "VSS": "0", "VBN": "vbn", "ZP": "zp", "ZN": "zn"}
    for name, src in sources.items():
        lines.append(f"V{name.lower()} {name.lower()} 0 {src}")
        nodes[name] = name.lower()
    pins = subckt_pins(Path(c.pex), cell)
    lines.append(f"XDUT {' '.join(nodes[p] for p in pins)} {cell}")
    lp = subckt_pins(Path(load_pex), load)
    ln = {"VDD": "vdd", "VSS": "0", "VBN": "vbn", "AP": "zp", "AN": "zn"}
    lines.append(f"XLOAD {' '.join(ln.get(q, 'load_' + q.lower()) for q in lp)} {load}")
    return "\n".join(lines + body + [".end"]) + "\n"


def _ngspice(cell, text, run_dir, name):
    from uxel import sim
    from uxel.proc import run
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sim.spiceinit(run_dir)
    (run_dir / f"{name}.cir").write_text(text)
    run(cell, [tech.tool("ngspice"), "-b", f"{name}.cir"], run_dir, run_dir / f"{name}.log", timeout=600,
        what="ngspice")
    sim.ngspice_failed(cell, run_dir / f"{name}.log")
    return (run_dir / f"{name}.log").read_text(errors="replace")


def op_regions(c, corner, en, a, run_dir, devs):
    """ngspice operating point with EN, A held; each device's vgt, vds, vdss, ids and region."""
    vdd = tech.CORNERS[corner]["vdd"]
    prints = [opvar(d, v) for d in devs for v in ("vgt", "vds", "vdss", "ids")]
    body = [".control", "op", "print v(zp) v(zn) v(vdut)"]
    body += [f"print {p}" for p in prints] + ["quit", ".endc"]
    text = _deck(c.name, c, corner, {"EN": vdd * en, "A": vdd * a}, body)
    log = _ngspice(c.name, text, run_dir, f"op_{corner}_en{en}_a{a}")
    val = {}
    for m in re.finditer(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        val[m.group(1).lower()] = float(m.group(2))
    out = {"zp": val.get("v(zp)"), "zn": val.get("v(zn)"), "devices": []}
    if out["zp"] is None:
        raise tech.FlowError(c.name, Path(run_dir) / f"op_{corner}_en{en}_a{a}.log", "ngspice op printed no values")
    for d in devs:
        q = {v: val.get(opvar(d, v).lower()) for v in ("vgt", "vds", "vdss", "ids")}
        if None in q.values():
            raise tech.FlowError(c.name, run_dir, f"no operating point for {d['name']}")
        q["region"] = region(q["vgt"], q["vds"], q["vdss"])
        out["devices"].append({"name": d["name"], "role": role(d), **q})
    return out


def settle_time(t, y, t0, final, span):
    """Time after t0 at which y enters (and stays in) final +/- 0.1 * span; None if it never does, or if there
    is no sample after t0 to tell (a wave that ends before t0 has not settled)."""
    import numpy as np
    band = 0.1 * abs(span)
    m = t >= t0
    tt, yy = t[m], y[m]
    if len(tt) == 0:
        return None
    out = np.nonzero(np.abs(yy - final) > band)[0]
    if len(out) == 0:
        return 0.0
    if out[-1] == len(yy) - 1:
        return None
    return float(tt[out[-1] + 1] - t0)


def enable_times(c, corner, a, run_dir, devs):
    """EN 1 -> 0 (disable) at 1 ns, 0 -> 1 (enable) at 4 ns, A held. Times from EN at 50 %: differential
    output within 10 % of its final value; tail current within 10 % of its final branch."""
    import numpy as np
    from uxel import sim
    vdd = tech.CORNERS[corner]["vdd"]
    t_dis, t_en, t_end = 1e-9, 4e-9, 7e-9
    en = f"PWL(0 {vdd} {t_dis} {vdd} {t_dis + EDGE} 0 {t_en} 0 {t_en + EDGE} {vdd})"
    dm = [d for d in devs if role(d) == "dummy"]
    sw = [d for d in devs if role(d) == "enable switch"]
    probes = ["v(zp)", "v(zn)"] + [opvar(d, "ids") for d in dm + sw]
    body = [".save " + " ".join(probes), f".tran 1p {t_end}", ".control", "set wr_singlescale",
            "set wr_vecnames", "option numdgt=7", "run", "wrdata wave.txt " + " ".join(probes), "quit", ".endc"]
    run_dir = Path(run_dir) / f"tran_{corner}_a{a}"
    (run_dir / "wave.txt").unlink(missing_ok=True) if run_dir.exists() else None
    text = _deck(c.name, c, corner, {"EN": en, "A": vdd * a}, body)
    _ngspice(c.name, text, run_dir, "tran")
    if not (run_dir / "wave.txt").exists():
        raise tech.FlowError(c.name, run_dir / "tran.log", "ngspice wrote no waveform")
    w = sim.read_wave(run_dir / "wave.txt", until=t_end, cell=c.name)
    t = w["time"]
    vd = w["v(zp)"] - w["v(zn)"]
    i_dm = sum((w[opvar(d, "ids").lower()] for d in dm), np.zeros_like(t))
    i_sw = sum((w[opvar(d, "ids").lower()] for d in sw), np.zeros_like(t))

    def at(y, tq):
        return float(np.interp(tq, t, y))

    res = {}
    for what, t0, t1, branch in (("disable", t_dis, t_en, i_dm), ("enable", t_en, t_end, i_sw)):
        t50 = t0 + EDGE / 2
        m = (t >= t0 - 0.2e-9) & (t <= t1 - 1e-12)
        tw, vw, iw = t[m], vd[m], branch[m]
        v0, vf = at(vd, t0 - 1e-12), at(vd, t1 - 1e-12)
        i_f = at(branch, t1 - 1e-12)
        res[what] = {"output_ps": _ps(settle_time(tw, vw, t50, vf, v0 - vf)),
                     "tail_ps": _ps(settle_time(tw, iw, t50, i_f, i_f)),
                     "vd_before_mv": round(v0 * 1e3, 1), "vd_after_mv": round(vf * 1e3, 1),
                     "branch_ua": round(i_f * 1e6, 1)}
    res["disabled_zp"] = at(w["v(zp)"], t_en - 1e-12)
    res["disabled_zn"] = at(w["v(zn)"], t_en - 1e-12)
    return res


def _ps(x):
    return None if x is None else round(x * 1e12, 1)


def intended(role_name, en, a):
    """The region each device of the enable converter is designed to be in, for EN and A held."""
    if role_name.startswith("inverter"):
        x = en if " EN " in role_name else a
        on = (x == 1) if role_name.endswith("NMOS") else (x == 0)
        return "linear" if on else "off"       # a static CMOS gate: the on device conducts no current
    return {
        "tail": "saturation",                                   # a current source in both states
        "dummy": "off" if en else "saturation",                 # gate = drain = VDD: never linear
        "enable switch": "linear" if en else "off",             # a series switch with full gate drive
        "pair A (ZN side)": "saturation" if (en and a) else "off",
        "pair AB (ZP side)": "saturation" if (en and not a) else "off",
    }.get(role_name, "?")


ROLES = ("tail", "dummy", "enable switch", "pair A (ZN side)", "pair AB (ZP side)")


def role_fails(roles):
    """What is wrong with the roles found in an enable converter's extraction: a device of no known role, or
    a role of ROLES that no device has (its currents would read as zero)."""
    fails = []
    unknown = [r for r in roles if r.startswith("unknown")]
    missing = [r for r in ROLES if r not in roles]
    if unknown or missing:
        fails.append(f"device roles not recognised: {roles}" + (f", no {missing}" if missing else ""))
    return fails


def disabled_fails(reg, corners):
    """The disabled state from the operating points (reg: {(role, corner, EN, A): {"ids": summed current}}):
    no current through the pair (so none in the loads), the tail current in the dummy. A role whose operating
    point is missing fails: its current is not zero, it is unknown."""
    fails = []
    for corner in corners:
        for a in (1, 0):
            keys = {"pair A": ("pair A (ZN side)", corner, 0, a), "pair AB": ("pair AB (ZP side)", corner, 0, a),
                    "dummy": ("dummy", corner, 0, a), "tail": ("tail", corner, 1, a)}
            lost = [f"{k} (EN={v[2]})" for k, v in keys.items() if v not in reg]
            if lost:
                fails.append(f"{corner} A={a}: no operating point for {', '.join(lost)}")
                continue
            i_ld = reg[keys["pair A"]]["ids"] + reg[keys["pair AB"]]["ids"]
            i_dm, i_on = reg[keys["dummy"]]["ids"], reg[keys["tail"]]["ids"]
            if abs(i_ld) > 0.01 * abs(i_on):
                fails.append(f"{corner} EN=0 A={a}: {i_ld * 1e6:.2f} uA still flows to the loads")
            if abs(i_dm) < 0.9 * abs(i_on):
                fails.append(f"{corner} EN=0 A={a}: the dummy carries {i_dm * 1e6:.2f} uA, not the tail current")
    return fails


def check_enable(c):
    """Family check of uxel_c2cml_en_*: disabled state (both outputs high, the tail current in the dummy
    branch, none in the loads), enable and disable times at tt and ss, and every device's operating region
    from the ngspice operating point with EN = 1 and EN = 0 (A = 0 and 1) against the design intent."""
    run_dir = Path(c.dir) / "enable"
    devs = pex_devices(c.pex, c.name)
    roles = sorted({role(d) for d in devs})
    fails, report = role_fails(roles), {"op": {}, "times": {}}
    rows_t, reg = [], {}
    lim = c.spec.get("enable", {}).get("max_ps")
    if not isinstance(lim, (int, float)) or lim <= 0:
        raise tech.FlowError(c.name, c.spec["path"], f"[enable] max_ps must be a positive number, got {lim!r}")
    for corner in tech.CORNERS:
        vdd = tech.CORNERS[corner]["vdd"]
        for en in (1, 0):
            for a in (1, 0):
                r = op_regions(c, corner, en, a, run_dir, devs)
                report["op"][f"{corner} EN={en} A={a}"] = r
                for d in r["devices"]:
                    if en == 0 and a == 1 and d["role"] == "pair A (ZN side)":
                        report.setdefault("tm_disabled", {})[corner] = vdd - abs(d["vds"])
                    want = intended(d["role"], en, a)
                    key = (d["role"], corner, en, a)
                    got = reg.setdefault(key, {"regions": set(), "ids": 0.0, "margin": None, "want": want})
                    got["regions"].add(d["region"])
                    got["ids"] += d["ids"]
                    if d["region"] == "saturation":
                        m = abs(d["vds"]) - d["vdss"]
                        got["margin"] = m if got["margin"] is None else min(got["margin"], m)
                    if d["region"] != want:
                        fails.append(f"{corner} EN={en} A={a}: {d['name']} ({d['role']}) is {d['region']}, "
                                     f"designed {want}")
        for a in (1, 0):
            t = enable_times(c, corner, a, run_dir, devs)
            report["times"][f"{corner} A={a}"] = t
            en_swing = abs(t["disable"]["vd_before_mv"]) / 1000.0
            hi = min(t["disabled_zp"], t["disabled_zn"])
            if hi < vdd - 0.1 * en_swing:
                fails.append(f"{corner} A={a}: disabled outputs not both high (min {hi:.3f} V, VDD {vdd} V)")
            for what in ("disable", "enable"):
                for k in ("output_ps", "tail_ps"):
                    v = t[what][k]
                    if v is None or v > lim:
                        fails.append(f"{corner} A={a}: {what} time ({k}) {v} ps > {lim} ps")
            rows_t.append([corner, a, t["disable"]["output_ps"], t["disable"]["tail_ps"],
                           t["enable"]["output_ps"], t["enable"]["tail_ps"],
                           f"{t['disabled_zp']:.3f} / {t['disabled_zn']:.3f}",
                           f"{t['disable']['branch_ua']} / {t['enable']['branch_ua']}"])
    fails += disabled_fails(reg, tech.CORNERS)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "report.json").write_text(json.dumps(report, indent=1))
    # region table (A = 1; A = 0 mirrors the pair and the A inverter)
    tab = ["| device (fingers) | intended EN=1 | tt EN=1 | ss EN=1 | intended EN=0 | tt EN=0 | ss EN=0 | "
           "min vds - vdsat in saturation (mV) |", "|---|---|---|---|---|---|---|---|"]
    for rn in roles:
        nf = sum(1 for d in devs if role(d) == rn)
        cells = []
        margins = []
        for en in (1, 0):
            cells.append(reg[(rn, "tt", en, 1)]["want"])
            for corner in tech.CORNERS:
                g = reg[(rn, corner, en, 1)]
                cells.append("/".join(sorted(g["regions"])) + f" ({g['ids'] * 1e6:.1f} uA)")
                if g["margin"] is not None:
                    margins.append(g["margin"])
        m = f"{min(margins) * 1000:.0f}" if margins else "-"
        tab.append(f"| {rn} ({nf}) | " + " | ".join(cells) + f" | {m} |")
    ok = not fails
    notes = [
        "\nDisabled (EN = 0): the tail current flows through the dummy device into VDD, none through the loads; "
        "both outputs high (ZP = ZN = 1 in the Verilog model). Times from EN at VDD/2 (30 ps edge) until the "
        "differential output stays within 10 % of its final value, and until the branch that carries the tail "
        "current in the new state (dummy on disable, enable switch on enable) stays within 10 % of its final "
        "current. Bench as the logic bench (loaded by " + c.spec.get("bench", {}).get("load", "itself") + "). "
        "While disabled the pair's common source floats up to "
        + " / ".join(f"{v:.2f} V ({k})" for k, v in report.get("tm_disabled", {}).items())
        + " (the off pair leaks it towards VDD); most of the enable time is spent pulling it back down.",
        "\nOperating regions from the ngspice operating point of the extracted netlist (PSP vgt < 0: off; "
        "vds >= vdsat: saturation; else linear), A = 1, every finger; current summed over the fingers. "
        "Each device at tt and ss with EN = 1 and 0 and A = 0 and 1 is checked against the intended region:",
        "\n" + "\n".join(tab)]
    return {"ok": ok,
            "why": ("enable check: " + ("; ".join(fails[:3]) if fails else "ok") + f", report {run_dir / 'report.json'}"),
            "fails": fails,
            "datasheet": {"title": "Enable (EN) and disabled state",
                          "header": ["corner", "A", "disable: output (ps)", "disable: tail to dummy (ps)",
                                     "enable: output (ps)", "enable: tail to pair (ps)",
                                     "disabled V(ZP) / V(ZN) (V)", "dummy / switch current (uA)"],
                          "rows": rows_t, "notes": notes}}


# ---------------------------------------------------------------------------------------------------------
# uxel_c2cml_mux2_N

MUX_WF = 1.0          # switch fingers of the selector (two Metal1 bands fit above their gate lines)


def c2cml_mux2(name, n, r_load, w_res, out, ng_sw=None, ng_sel=None):
    """2:1 selector, CMOS S, A0, A1 -> CML Z (ZP = S ? A1 : A0): one tail steered by a stacked merged
    current switch. Lower level: S1 (gate S) feeds T1, S0 (gate SB) feeds T0; upper level: the pair
    A0/A0B on T0 and the pair A1/A1B on T1, drains on the shared loads. One inverter per CMOS input makes
    its complement. Bottom row: tail | S1 | S0 | A0B (ZP) | A0 (ZN) | A1 (ZN) | A1B (ZP).
    Metal1 bands above the gate lines: B1 carries T1 from S1 to the A1 pair, B2 joins the two ZP devices."""
    Frame = _frame_cls()
    l_res = rppd_l(w_res, r_load)
    ng = 2 * n
    ngs = ng_sw or 2 * n              # data switches
    ngl = ng_sel or 2 * n             # select switches
    ring_x1 = tech.EDGE_KEEPOUT
    x_tail = ring_x1 + 0.57
    w_tail = 0.30 + ng * PITCH_T
    xl = 1.2
    x_head = xl + l_res + 0.28
    x_s1 = x_tail + w_tail + 0.30
    x_s1 = max(x_s1, x_head + 1.6 - 0.15 - ngl * 0.51)     # S inverter clear of the loads
    xs = [x_s1]
    for w in (ngl, ngl, ngs, ngs, ngs):
        xs.append(xs[-1] + dev_width(w) + 0.30)
    ring_x2_min = xs[-1] + dev_width(ngs) + 0.51 + 0.27 + 0.30 + 0.10
    sites = site_ceil(ring_x2_min + tech.EDGE_KEEPOUT)
    f = Frame(name, sites, nwell="top")
    ring_x2 = f.W - tech.EDGE_KEEPOUT

    tail = tail_block(f, n, x_tail)
    s1, s0, a0p, a0n, a1n, a1p = [f.mos("nmos", MUX_WF, 0.13, w, x, Y_DEV)
                                  for w, x in zip((ngl, ngl, ngs, ngs, ngs, ngs), xs)]
    f.ring(ring_x1, ring_x2)
    for d in (s1, s0, a0p, a0n, a1n, a1p):
        for k in d.sources:
            f.strip_via(d, k, L0)
        for k in d.drains:
            f.strip_via(d, k, L1)
    # T: tail drains and both select-switch sources
    f.m2h(L0, tail.strip_cx(1) - 0.145, s0.strip_cx(ngl) + 0.145)
    # T0: S0 drains on L1 -> down to L0 in the gap -> A0 pair sources
    x_g = s0.strip_cx(ngl) + 0.555
    f.m2h(L1, s0.strip_cx(1) - 0.145, x_g + 0.10)
    f.m2v(x_g, L0 - 0.10, L1 + 0.10)
    f.m2h(L0, x_g - 0.10, a0n.strip_cx(ngs) + 0.145)
    # T1: S1 drains on L1 -> up to band B1 -> right end -> down to L0 -> A1 pair sources
    yb = Y_DEV + MUX_WF + 0.18            # gate line poly bottom of the switches
    yb1 = yb + 0.23 + 0.18 + 0.105        # B1 centre (Metal1 0.21 tall)
    yb2 = yb1 + 0.21 + 0.18               # B2 centre
    f.m2h(L1, s1.strip_cx(1) - 0.145, s1.strip_cx(ngl - 1) + 0.145)
    x_t1a = s1.strip_cx(1)
    x_t1b = a1p.strip_cx(ngs) + 0.51
    f.box("Metal1", x_t1a - 0.145, yb1 - 0.105, x_t1b + 0.145, yb1 + 0.105)
    for x, y in ((x_t1a, L1), (x_t1b, L0)):
        f.via(x, yb1, m1=None)
        f.m2v(x, y, yb1)
    f.m2h(L0, a1n.strip_cx(0) - 0.145, x_t1b + 0.10)
    # outputs: ZP devices on L1, joined by band B2; ZN devices on one L1 bar
    f.m2h(L1, a0p.strip_cx(1) - 0.145, a0p.strip_cx(ngs - 1) + 0.145)
    f.m2h(L1, a1p.strip_cx(1) - 0.145, a1p.strip_cx(ngs - 1) + 0.145)
    f.m2h(L1, a0n.strip_cx(1) - 0.145, a1n.strip_cx(ngs - 1) + 0.145)
    x_zpa, x_zpb = a0p.strip_cx(1), a1p.strip_cx(ngs - 1)
    f.box("Metal1", x_zpa - 0.145, yb2 - 0.105, x_zpb + 0.145, yb2 + 0.105)
    for x in (x_zpa, x_zpb):
        f.via(x, yb2, m1=None)
        f.m2v(x, L1, yb2)
    x_zn = a0n.strip_cx(ngs) + 0.30
    # gate lines, junction columns and the three inverters
    for left, right, net, flip in ((s1, s0, "S", True), (a0p, a0n, "A0", False), (a1n, a1p, "A1", True)):
        xj = left.strip_cx(left.ng) + 0.01
        _, _, yv = f.gate_line(left, x2=xj + 0.145)
        f.gate_line(right, x1=xj + INV_DX - 0.145)
        f.pin(net, "Metal1", *inverter(f, xj + INV_DX if flip else xj, flip=flip, ng=2))
        for x in (xj, xj + INV_DX):
            f.line_via(x, yv)
            f.m2v(x, yv, Y_IN)

    zp, zn = loads(f, xl, w_res, l_res, (x_zpa, yb2), (x_zn, L1))
    f.pin("ZP", "Metal1", *zp)
    f.pin("ZN", "Metal1", *zn)
    f.trim_psd()
    f.write(out)
    return f
