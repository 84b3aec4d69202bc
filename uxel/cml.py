"""Layout generators for the CML family, drawn on the Uxel frame (used by cells/*/layout.py)."""

from uxel import tech
from uxel.frame import Frame

# One tail unit: 100 uA from an sg13_lv_nmos of 2 fingers x 1.8 um, L 0.5 um, mirrored from VBN.
TAIL_L = 0.5
TAIL_WF = 1.8
PAIR_L = 0.13
PAIR_WF = 1.0
Y_DEV = 0.50          # Activ bottom of every device in the bottom row
Y_T = 0.75            # Via1 height on tail-node strips (Metal2 bar T)
Y_D = 1.25            # Via1 height on pair drain strips
RING_TOP = 3.24       # guard ring outer top edge (ring 0.30 wide)
PIN_EXT = 1.05        # AP/AN gate lines run this far past the pair, clear of any Metal2: >= 2 free Metal2 tracks


rppd_r, rppd_l, site_ceil = tech.rppd_r, tech.rppd_l, tech.site_ceil


def cmlbuf(name, n, r_load, w_res, out):
    """CML buffer with tail n x 100 uA: NMOS pair (AP -> ZN drain side, AN -> ZP), rppd loads to VDD,
    NMOS tail on VBN, guard ring around pair and tail."""
    l_res = rppd_l(w_res, r_load)
    ng = 2 * n
    # ---- x plan --------------------------------------------------------------
    ring_x1 = tech.EDGE_KEEPOUT
    x_tail = ring_x1 + 0.30 + 0.27
    pitch_t = 0.88
    w_tail = 0.30 + ng * pitch_t
    x_m1 = x_tail + w_tail + 0.30 + PIN_EXT
    w_pair = 0.30 + ng * 0.51
    x_m2 = x_m1 + w_pair + 0.30
    ring_x2_min = x_m2 + w_pair + PIN_EXT + 0.27 + 0.30
    res_right = 1.2 + l_res + 0.43 + 0.61
    sites = site_ceil(max(ring_x2_min, res_right) + tech.EDGE_KEEPOUT)
    f = Frame(name, sites)
    ring_x2 = f.W - tech.EDGE_KEEPOUT

    # ---- devices ---------------------------------------------------------------
    tail = f.mos("nmos", TAIL_WF, TAIL_L, ng, x_tail, Y_DEV)
    m1 = f.mos("nmos", PAIR_WF, PAIR_L, ng, x_m1, Y_DEV)
    m2 = f.mos("nmos", PAIR_WF, PAIR_L, ng, x_m2, Y_DEV)
    f.guard_ring(ring_x1, -0.15, ring_x2, RING_TOP)

    # tail: sources to VSS, drains to the T bar, gate line to VBN
    for k in tail.sources:
        f.strip_to_rail(tail, k)
    for k in tail.drains:
        f.strip_via(tail, k, Y_T)
    gl = f.gate_bar(tail, extend_left=tail.gates[0] + TAIL_L / 2 - 0.15 - (tech.BIAS_TRACK_X - 0.195))
    yc_vbn = (gl[1] + gl[3]) / 2
    f.via1(tech.BIAS_TRACK_X, yc_vbn, m1=False)
    f.bias_pin(1.0, gl[3] + 0.05)

    # pair: sources to the T bar, drains up to the loads
    for d in (m1, m2):
        for k in d.sources:
            f.strip_via(d, k, Y_T)
        for k in d.drains:
            f.strip_via(d, k, Y_D)
    f.m2h(Y_T, tail.strip_cx(1) - 0.145, m2.strip_cx(ng) + 0.145)
    ap = f.gate_bar(m1, extend_left=PIN_EXT)
    an = f.gate_bar(m2, extend_right=PIN_EXT)
    f.pin("AP", "Metal1", *ap)
    f.pin("AN", "Metal1", *an)

    # ---- loads in the top row ----------------------------------------------------
    xl = 1.2
    yc_a = max(4.45, tech.ROW_H + tech.RAIL_W / 2 + 0.18 + (w_res - 0.04) / 2)   # heads clear of VDD
    yc_b = yc_a + w_res + 0.90   # SalBlock space 0.42
    (la, ra) = f.rppd_h(w_res, l_res, xl, yc_a)
    (lb, rb) = f.rppd_h(w_res, l_res, xl, yc_b)
    # VDD heads: one Metal1 strap from both left heads down to the centre rail
    f.box("Metal1", la[0] - 0.15, tech.ROW_H, la[0] + 0.15, yc_b + w_res / 2 - 0.02)
    # output buses: ZN at yc_a (drains of m1 and right head of A), ZP at yc_b
    for net, d, yc, head in (("ZN", m1, yc_a, ra), ("ZP", m2, yc_b, rb)):
        xs = [d.strip_cx(k) for k in d.drains]
        for x in xs:
            f.m2v(x, Y_D, yc)
            f.via1(x, yc)
        x1 = min(xs + [head[0]]) - 0.15
        x2 = max(xs + [head[0]]) + 0.15
        f.pin(net, "Metal1", x1, yc - 0.15, x2, yc + 0.15)
    f.write(out)
    return f
