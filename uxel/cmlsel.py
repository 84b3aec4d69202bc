"""The 4:1 CML selector on uxel_isteer4: a tail-less CML pair (uxel_cmlpair_1) and its shared loads
(uxel_cmlload_1), their layout generators and the selector's family check.

  uxel_cmlpair_1  two sg13_lv_nmos 2 x 1.0/0.13 um (the pair of uxel_cmlbuf_1): AP -> drain ZN, AN -> drain ZP
                  (open drains: ZP follows AP once loaded), common source T (a tail current input, e.g. one of
                  uxel_isteer4's I0..I3), inside a closed p+ guard ring (VSS); NMOS only, no NWell.
  uxel_cmlload_1  the two 3.6 kohm rppd loads of uxel_cmlbuf_1 (w 0.5 um, l 6.73 um), VDD -> ZP and VDD -> ZN.

A 4:1 selector = one uxel_isteer4 + four uxel_cmlpair_1 (tails on I0..I3, drains on one ZP/ZN pair) + one
uxel_cmlload_1. check_selector simulates exactly that, every cell extracted, at tt and ss; it is
uxel_cmlpair_1's family check, and uxel_cmlload_1's datasheet shows its result ([datasheet] from).

This module is imported inside KLayout (layout.py) and by the flow: only the standard library at the top.
"""
import json
import math
from pathlib import Path

from uxel import proc, tech

PAIR_CELL = "uxel_cmlpair_1"
LOAD_CELL = "uxel_cmlload_1"
STEER_CELL = "uxel_isteer4"
FANOUT_CELL = "uxel_cmlbuf_1"
SELECTOR_CELLS = (PAIR_CELL, LOAD_CELL, STEER_CELL, FANOUT_CELL)   # every cell of the selector bench

# top-row Metal1 pin lines of the pair (centres); 0.30 tall
Y_ZN, Y_ZP, Y_TP = 4.45, 4.95, 5.45
# top-row decoupling NMOS (gate VDD, channel and body VSS): Activ 6.32..7.02 as uxel_isteer4's top zone.
# It also gives VDD a device, so that the rail is a real port of the cell in LVS (a deviceless net is not).
DECAP_Y, DECAP_WF, DECAP_L, DECAP_NG = 6.32, 0.7, 1.0, 4
X_VDD_TAP = 2 * 0.48       # Metal2 (on a track) from the decap's gate line down to the VDD rail


def _frame():
    from uxel import cml, frame
    return cml, frame


def cmlpair(name, out):
    """Tail-less CML pair drawn as the pair of uxel_cmlbuf_1 (same devices, strips, straps, gate lines)."""
    cml, fr = _frame()
    ng = 2
    ring_x1 = tech.EDGE_KEEPOUT
    x_m1 = ring_x1 + 0.30 + 0.27 + cml.PIN_EXT
    w_pair = 0.30 + ng * 0.51
    x_m2 = x_m1 + w_pair + 0.30
    ring_x2_min = x_m2 + w_pair + cml.PIN_EXT + 0.27 + 0.30
    f = fr.Frame(name, cml.site_ceil(ring_x2_min + tech.EDGE_KEEPOUT))
    ring_x2 = f.W - tech.EDGE_KEEPOUT
    m1 = f.mos("nmos", cml.PAIR_WF, cml.PAIR_L, ng, x_m1, cml.Y_DEV)
    m2 = f.mos("nmos", cml.PAIR_WF, cml.PAIR_L, ng, x_m2, cml.Y_DEV)
    f.guard_ring(ring_x1, -0.15, ring_x2, cml.RING_TOP)
    # sources to the Metal2 T bar, drains up to the output lines
    for d in (m1, m2):
        for k in d.sources:
            f.strip_via(d, k, cml.Y_T)
        for k in d.drains:
            f.strip_via(d, k, cml.Y_D)
    f.m2h(cml.Y_T, m1.strip_cx(0) - 0.145, m2.strip_cx(ng) + 0.145)
    # the inner source pads of the two devices as one Metal2 block (no notch beside the T riser)
    f.box("Metal2", m1.strip_cx(ng) - 0.145, cml.Y_T - 0.145, m2.strip_cx(0) + 0.145, cml.Y_T + 0.145)
    ap = f.gate_bar(m1, extend_left=cml.PIN_EXT)
    an = f.gate_bar(m2, extend_right=cml.PIN_EXT)
    f.pin("AP", "Metal1", *ap)
    f.pin("AN", "Metal1", *an)
    # top row: ZN, ZP, T as short Metal1 lines, each over three Metal2 tracks that no other riser takes.
    # Risers go up on tracks (x = 0.48 k) so that each blocks only its own track: ZN just right of m1's drain,
    # ZP just left of m2's drain, T straight up from the T bar; the lines barely overlap (little coupling).
    tr = tech.M2_PITCH
    x_zn = math.ceil(m1.strip_cx(1) / tr - 1e-9) * tr
    x_zp = math.floor(m2.strip_cx(1) / tr + 1e-9) * tr
    x_t = round((x_zn + x_zp) / 2 / tr) * tr
    assert x_zn < x_t < x_zp and m1.strip_cx(ng) < x_t < m2.strip_cx(ng), "T riser off the T bar"
    for net, d, xr, yc in (("ZN", m1, x_zn, Y_ZN), ("ZP", m2, x_zp, Y_ZP)):
        for k in d.drains:
            xd = d.strip_cx(k)
            f.box("Metal2", min(xd, xr) - 0.145, cml.Y_D - 0.145, max(xd, xr) + 0.145, cml.Y_D + 0.145)
        f.m2v(xr, cml.Y_D, yc)
        f.via1(xr, yc)
    f.m2v(x_t, cml.Y_T, Y_TP)
    f.via1(x_t, Y_TP)
    f.pin("ZN", "Metal1", x_zn - 3 * tr - 0.16, Y_ZN - 0.15, x_zn + 0.17, Y_ZN + 0.15)
    f.pin("ZP", "Metal1", x_zp - 0.17, Y_ZP - 0.15, x_zp + 3 * tr + 0.16, Y_ZP + 0.15)
    f.pin("T", "Metal1", x_zn - 0.17, Y_TP - 0.15, x_zp + 0.17, Y_TP + 0.15)
    _decap(f)
    f.write(out)
    return f


def _decap(f):
    """NMOS gate capacitor VDD -> VSS in the top row: channel strips up to the top VSS rail, gate line below
    it, joined to the VDD rail by Metal2 on X_VDD_TAP."""
    d = f.mos("nmos", DECAP_WF, DECAP_L, DECAP_NG, tech.EDGE_KEEPOUT + 0.12, DECAP_Y)
    if d.x + d.width > f.W - tech.EDGE_KEEPOUT + 1e-6:
        raise ValueError(f"decap too wide ({d.x + d.width:.2f} um in {f.W:.2f} um)")
    for k in range(d.ng + 1):
        x = d.strips[k]
        f.box("Metal1", x, d.top - 0.01, x + 0.16, tech.CELL_H - tech.RAIL_W / 2 + 0.01)
    yb = d.y - 0.18 - 0.30
    gx = [g + d.l / 2 for g in d.gates]
    f.box("GatPoly", min(gx[0] - 0.15, d.gates[0]), yb, max(gx[-1] + 0.15, d.gates[-1] + d.l), yb + 0.30)
    for cx in gx:
        f.box("Cont", cx - 0.08, yb + 0.07, cx + 0.08, yb + 0.23)
    x1 = min(gx[0] - 0.15, X_VDD_TAP - 0.145)
    f.box("Metal1", x1, yb + 0.02, gx[-1] + 0.15, yb + 0.28)
    yc = yb + 0.15
    f.via1(X_VDD_TAP, yc)
    f.m2v(X_VDD_TAP, tech.ROW_H, yc)
    f.via1(X_VDD_TAP, tech.ROW_H, m1=False)


def cmlload(name, out, r_load=3600.0, w_res=0.5):
    """The loads of uxel_cmlbuf_1, drawn as there (top row, VDD strap on the left heads), with ZN/ZP lines."""
    cml, fr = _frame()
    l_res = cml.rppd_l(w_res, r_load)
    xl = 1.2
    res_right = xl + l_res + 0.43 + 0.61
    f = fr.Frame(name, cml.site_ceil(res_right + tech.EDGE_KEEPOUT))
    yc_a = max(4.45, tech.ROW_H + tech.RAIL_W / 2 + 0.18 + (w_res - 0.04) / 2)
    yc_b = yc_a + w_res + 0.90
    (la, ra) = f.rppd_h(w_res, l_res, xl, yc_a)
    (lb, rb) = f.rppd_h(w_res, l_res, xl, yc_b)
    f.box("Metal1", la[0] - 0.15, tech.ROW_H, la[0] + 0.15, yc_b + w_res / 2 - 0.02)
    x1 = la[0] + 0.15 + 0.60            # clear of the VDD strap
    for net, yc, head in (("ZN", yc_a, ra), ("ZP", yc_b, rb)):
        f.pin(net, "Metal1", x1, yc - 0.15, head[0] + 0.15, yc + 0.15)
    f.write(out)
    return f


# ---- the selector check (run by the flow after extraction: fn(cell) -> dict) -------------------------------
BIT = 1.5e-9                # one vector
EDGE = 30e-12
SAMPLE = 0.9                # digitised at 90 % of each vector
TMAX = "5p"                 # the largest transient step (the delays agree with a 2 ps run, see uxel/sim.py TMAX)
SEL_PATH = (0, 1, 2, 3, 0, 2, 1, 3, 2, 0, 3, 1, 0)   # every ordered change of selection once
STEER_PINS = {"VDD": "vsel", "VSS": "0", "VBN": "vbn", "I0": "t0", "I1": "t1", "I2": "t2", "I3": "t3",
              "S0": "s0", "S1": "s1", "EN": "vsel"}


def vectors():
    """[(S1, S0, D0, D1, D2, D3, kind)], kind: 'start', 'select' (only S changes; the newly selected input has
    the other sign, so the output must flip), 'data' (only the selected input toggles), 'others' (only
    unselected inputs change: the output must hold). Every pair is selected, toggled and deselected."""
    d = [0, 1, 1, 1]
    out = []

    def emit(k, kind):
        out.append((k >> 1, k & 1, *d, kind))

    def dwell(k):
        v = d[k]
        d[k] ^= 1
        emit(k, "data")
        for j in range(4):
            if j != k:
                d[j] = 1 - v
        emit(k, "others")
        d[k] ^= 1
        emit(k, "data")

    emit(SEL_PATH[0], "start")
    dwell(SEL_PATH[0])
    for k in SEL_PATH[1:]:
        emit(k, "select")
        dwell(k)
    return out


def _pwl(node, bits, lo, hi):
    pts = [(0.0, hi if bits[0] else lo)]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            t = i * BIT
            pts += [(t, hi if bits[i - 1] else lo), (t + EDGE, hi if bits[i] else lo)]
    return f"V{node} {node} 0 PWL(" + " ".join(f"{t:.5g} {v:.5g}" for t, v in pts) + ")"


def parts(c):
    """Extracted netlists of the selector's cells: this cell's own extraction; each of the others the flow's
    own extraction if it is up to date (pex.current), else built from source into this cell's build folder
    (so a damaged copy of one cell is simulated with the real others)."""
    from uxel import layout, pex
    out = {}
    for cell in SELECTOR_CELLS:
        if cell == c.name:
            out[cell] = Path(c.pex)
            continue
        out[cell] = pex.current(cell)
        if out[cell] is None:
            d = Path(c.dir) / "selector" / cell
            d.mkdir(parents=True, exist_ok=True)
            gds = layout.build(cell, out=d / f"{cell}.gds")
            out[cell] = pex.extract(cell, gds, d / "pex")
    return out


def deck(corner, px, seq, swing):
    from uxel.schematic import subckt_pins
    from uxel.pex import merged
    from uxel.sim import _inst
    cn = tech.CORNERS[corner]
    vdd = cn["vdd"]
    k = tech.kit_tech() / "ngspice" / "models"
    lines = [f"* 4:1 CML selector (extracted {STEER_CELL} + 4 x {PAIR_CELL} + {LOAD_CELL}) at {corner}",
             f".lib {k / 'cornerMOSlv.lib'} {cn['mos']}", f".lib {k / 'cornerRES.lib'} {cn['res']}"]
    lines += [f".include {merged(p).resolve()}" for p in px.values()]
    lines += [f".temp {cn['temp']}", ".option rshunt=1e12", f"VDD vdd 0 {vdd}",
              "* ideal reference mirror for VBN (stated bench fact)",
              "IREF vdd vbn 50u", "XMREF vbn vbn 0 0 sg13_lv_nmos w=1.8u l=0.5u ng=1 m=1",
              f"VSEL vsel 0 {vdd}"]
    lines.append(_pwl("s1", [v[0] for v in seq], 0.0, vdd))
    lines.append(_pwl("s0", [v[1] for v in seq], 0.0, vdd))
    for j in range(4):
        bits = [v[2 + j] for v in seq]
        lines.append(_pwl(f"d{j}p", bits, vdd - swing, vdd))
        lines.append(_pwl(f"d{j}n", [1 - b for b in bits], vdd - swing, vdd))
    pins = {cell: subckt_pins(Path(p), cell) for cell, p in px.items()}
    lines.append(_inst("XSTEER", STEER_CELL, pins[STEER_CELL], STEER_PINS))
    for j in range(4):
        lines.append(_inst(f"XPAIR{j}", PAIR_CELL, pins[PAIR_CELL], {
            "AP": f"d{j}p", "AN": f"d{j}n", "ZP": "zp", "ZN": "zn", "T": f"t{j}", "VDD": "vsel", "VSS": "0"}))
    lines.append(_inst("XLOAD", LOAD_CELL, pins[LOAD_CELL], {"ZP": "zp", "ZN": "zn", "VDD": "vsel", "VSS": "0"}))
    lines.append("* the selector drives the CML input of an extracted uxel_cmlbuf_1")
    lines.append(_inst("XFAN", FANOUT_CELL, pins[FANOUT_CELL], {
        "AP": "zp", "AN": "zn", "ZP": "fzp", "ZN": "fzn", "VBN": "vbn", "VDD": "vdd", "VSS": "0"}))
    tstop = len(seq) * BIT
    lines += [".control", "option numdgt=7", f"tran 2p {tstop:.5g} 0 {TMAX}", "set wr_singlescale", "set wr_vecnames",
              "wrdata wave.txt v(zp) v(zn) v(s0) v(s1) i(VSEL)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def verilog_words(c, seq, run_dir):
    """The cells' Verilog models wired as the selector, in Icarus, on the same vectors: '1' for ZP = 1 and
    ZN = 0, '0' for ZP = 0 and ZN = 1, 'x' otherwise."""
    from uxel.sim import run_verilog
    run_dir = Path(run_dir)
    body = []
    for v in seq:
        s1, s0, *d = v[:6]
        body.append(f"    S1 = 1'b{s1}; S0 = 1'b{s0}; D = 4'b{d[3]}{d[2]}{d[1]}{d[0]};")
        body.append('    #1 $display("V %b%b", ZP, ZN);')
    pairs = "\n".join(f"  {PAIR_CELL} p{j} (.AP(D[{j}]), .AN(~D[{j}]), .ZP(ZP), .ZN(ZN), .T(I[{j}]));"
                      for j in range(4))
    tb = f"""`timescale 1ns/1ps
module tb;
  reg S0, S1;
  reg [3:0] D;
  wire [3:0] I;
  tri ZP, ZN;
  {STEER_CELL} st (.S0(S0), .S1(S1), .EN(1'b1), .I0(I[0]), .I1(I[1]), .I2(I[2]), .I3(I[3]), .VBN(1'b0));
{pairs}
  {LOAD_CELL} ld (.ZP(ZP), .ZN(ZN));
  initial begin
{chr(10).join(body)}
    $finish;
  end
endmodule
"""
    models = [tech.CELLS / n / f"{n}.v" for n in (STEER_CELL, PAIR_CELL, LOAD_CELL)]
    word = ""
    for ln in run_verilog(tb, models, run_dir, cell=c.name):
        if ln.startswith("V "):
            zp_zn = ln.split()[1]
            word += {"10": "1", "01": "0"}.get(zp_zn, "x")
    if len(word) != len(seq):
        raise tech.FlowError(c.name, run_dir / "vvp.log", f"model gave {len(word)} of {len(seq)} vectors")
    return word


def _last_cross(t, y, t0, t1):
    import numpy as np
    m = (t > t0) & (t < t1)
    tt, yy = t[m], y[m]
    cr = np.nonzero(np.diff(np.sign(yy)) != 0)[0]
    if not len(cr):
        return None
    a = cr[-1]
    return tt[a] - yy[a] * (tt[a + 1] - tt[a]) / (yy[a + 1] - yy[a])


def simulate(c, corner, px, seq, lim, run_dir):
    """One corner: digitised output word, swing, data and select delays, supply."""
    import numpy as np
    from uxel.proc import run
    from uxel.sim import read_run, spiceinit, tmean
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit(run_dir)
    swing_in = lim["min_diff_mv"] / 1000.0
    (run_dir / "bench.cir").write_text(deck(corner, px, seq, swing_in))
    (run_dir / "wave.txt").unlink(missing_ok=True)
    run(c.name, [tech.tool("ngspice"), "-b", "bench.cir"], run_dir, run_dir / "ngspice.log", timeout=900,
        what="ngspice")
    w = read_run(c.name, run_dir, len(seq) * BIT)
    t = w["time"]
    diff = w["v(zp)"] - w["v(zn)"]
    ts = [(i + SAMPLE) * BIT for i in range(len(seq))]
    ds = np.interp(ts, t, diff)
    word = "".join("1" if v > 0 else "0" for v in ds)
    data_d, sel_d = [], []
    for i in range(1, len(seq)):
        kind = seq[i][6]
        if kind not in ("data", "select"):
            continue
        t_in = i * BIT + EDGE / 2
        tc = _last_cross(t, diff, t_in - EDGE, (i + SAMPLE) * BIT)
        (data_d if kind == "data" else sel_d).append(None if tc is None else (tc - t_in) * 1e12)
    isup = -w["i(vsel)"]
    per_sel = {}
    for v, x in zip(seq, ds):
        k = 2 * v[0] + v[1]
        per_sel[k] = min(per_sel.get(k, 1e9), abs(x) * 1000)
    return {"corner": corner, "word": word, "min_swing_mv": round(float(np.min(np.abs(ds))) * 1000, 1),
            "swing_by_select_mv": {f"I{k}": round(v, 1) for k, v in sorted(per_sel.items())},
            "data_delays_ps": data_d, "select_delays_ps": sel_d,
            "supply_ua": round(tmean(t, isup, t > BIT) * 1e6, 1)}


def check_selector(c):
    """The 4:1 selector after extraction at tt and ss: output word against the cells' Verilog models wired
    the same way, differential swing, data and select delays (limits in uxel_cmlpair_1's spec.toml
    [selector]). The flow runs it once, as uxel_cmlpair_1's check; c may be any selector cell (a damaged
    copy of uxel_cmlload_1 runs it too)."""
    from uxel import spec
    s = c.spec if c.name == PAIR_CELL else spec.load(PAIR_CELL)
    lim = s.get("selector")
    if not isinstance(lim, dict) or not all(k in lim for k in ("min_diff_mv", "data_max_ps", "select_max_ps")):
        raise tech.FlowError(c.name, s["path"], "[selector] limits missing")
    px = parts(c)
    seq = vectors()
    run = Path(c.dir) / "selector"
    ver = verilog_words(c, seq, run / "verilog")
    fails, res, rows = [], {}, []

    def worst(xs):
        return None if not xs or any(x is None for x in xs) else max(xs)

    # the corners' transient runs are independent ngspice processes: side by side
    with proc.threads(len(tech.CORNERS)) as ex:
        sims = dict(zip(tech.CORNERS, ex.map(lambda cn: simulate(c, cn, px, seq, lim, run / f"tran_{cn}"),
                                             tech.CORNERS)))
    for corner in tech.CORNERS:
        r = sims[corner]
        r["verilog"] = ver
        r["logic_ok"] = r["word"] == ver
        bad = [i for i, (a, b) in enumerate(zip(r["word"], ver)) if a != b]
        r["mismatch_vectors"] = bad
        if not r["logic_ok"]:
            sels = sorted({f"S1S0={seq[i][0]}{seq[i][1]}" for i in bad})
            fails.append(f"{corner}: output differs from the Verilog model in {len(bad)} of {len(seq)} vectors "
                         f"({', '.join(sels)})")
        if r["min_swing_mv"] < lim["min_diff_mv"]:
            fails.append(f"{corner}: selector swing {r['min_swing_mv']} mV < {lim['min_diff_mv']} mV")
        dd, sd = worst(r["data_delays_ps"]), worst(r["select_delays_ps"])
        if dd is None or dd > lim["data_max_ps"]:
            fails.append(f"{corner}: data delay {dd if dd is None else round(dd, 1)} ps > {lim['data_max_ps']} ps")
        if sd is None or sd > lim["select_max_ps"]:
            fails.append(f"{corner}: select delay {sd if sd is None else round(sd, 1)} ps > "
                         f"{lim['select_max_ps']} ps")
        r["max_data_ps"] = None if dd is None else round(dd, 1)
        r["max_select_ps"] = None if sd is None else round(sd, 1)
        ok_d = [x for x in r["data_delays_ps"] if x is not None]
        ok_s = [x for x in r["select_delays_ps"] if x is not None]
        r["mean_data_ps"] = round(sum(ok_d) / len(ok_d), 1) if ok_d else None
        r["mean_select_ps"] = round(sum(ok_s) / len(ok_s), 1) if ok_s else None
        res[corner] = r
        sw = r["swing_by_select_mv"]
        rows.append([corner, "match" if r["logic_ok"] else "MISMATCH", r["min_swing_mv"],
                     " / ".join(f"{sw[f'I{k}']:.0f}" for k in range(4)), r["max_data_ps"], r["mean_data_ps"],
                     r["max_select_ps"], r["mean_select_ps"], r["supply_ua"]])
    out = {"ok": not fails, "corners": res,
           "why": ("selector: " + "; ".join(fails[:3]) if fails else "selector clean") + f", report {run}"}
    out["datasheet"] = {
        "title": "In a 4:1 CML selector after extraction (uxel_isteer4 + 4 x uxel_cmlpair_1 + uxel_cmlload_1)",
        "header": ["corner", "output vs Verilog", "min diff swing (mV)", "swing, I0 / I1 / I2 / I3 selected (mV)",
                   "max data delay (ps)", "mean data delay (ps)", "max select delay (ps)",
                   "mean select delay (ps)", "selector supply (uA)"],
        "rows": rows,
        "notes": [f"\nBench: every cell extracted (Magic, C; the wiring between the cells is not included). VBN "
                  "of uxel_isteer4 and of the load from an ideal 50 uA reference mirror (sg13_lv_nmos 1.8/0.5 um "
                  "diode); EN = VDD; S1, S0 rail to rail; the four data inputs from ideal sources swinging from "
                  f"VDD down by {lim['min_diff_mv']} mV, {EDGE * 1e12:.0f} ps edges; ZP/ZN drive the CML input "
                  f"of an extracted uxel_cmlbuf_1. {len(seq)} vectors of {BIT * 1e9:g} ns: every ordered change "
                  "of selection once (the newly selected input of the other sign, so the output must flip), "
                  "each selected input toggled alone twice, and the unselected inputs changed while the "
                  "output must hold. The output is the sign of V(ZP) - V(ZN) at 90 % of each vector, compared "
                  "with the Verilog models of the three cells wired the same way. Delays from the input edge's "
                  "middle to the output's last differential zero crossing. Supply: uxel_isteer4, the pairs and "
                  "the loads. tt: mos_tt, res_typ, 1.2 V, 25 C; ss: mos_ss, res_wcs, 1.08 V, 125 C.",
                  f"\nLimits ([selector]): swing >= {lim['min_diff_mv']} mV, data delay <= {lim['data_max_ps']} "
                  f"ps, select delay <= {lim['select_max_ps']} ps, output equal to the model in every vector."]}
    (run / "result.json").write_text(json.dumps(out, indent=1, default=str))
    return out


check_selector.needs = SELECTOR_CELLS   # the flow runs it after these cells' extractions (flow.order)
