"""A deck and measuring code written for the tests, sharing nothing with the benches they check (bench/pvt45_cml2c.py,
bench/cml2c_study.py): its own PRBS-7, its own PWL inputs, its own crossings, run levels and duty cycle."""
import os
import re
import subprocess

import numpy as np

from uxel import sim, tech

UI, EDGE, SETTLE, TAIL = 200e-12, 50e-12, 8, 32


def prbs7():
    """x^7 + x^6 + 1 from all ones, 127 bits."""
    reg, out = [1] * 7, []
    for _ in range(127):
        b = reg[6] ^ reg[5]
        out.append(b)
        reg = [b] + reg[:6]
    return out


BITS = [0, 1] * (SETTLE // 2) + prbs7() + [1, 0] * (TAIL // 2)


def crossings(t, v, level):
    """[(time, +1 rising / -1 falling)] where v passes level, linearly interpolated."""
    s = np.where(v >= level, 1, -1)
    idx = np.nonzero(s[1:] != s[:-1])[0]
    return [(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]), int(s[i + 1])) for i in idx]


def _pwl(pts):
    return "PWL(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in pts) + ")"



def _ngspice(tmp, name, deck, timeout):
    """Write deck (lines) to tmp/name and run ngspice on it (one thread, sim.spiceinit); returns what it printed.
    ngspice exits 0 after an aborted analysis, keeping what it had: its log is judged too. The timeout is a hang
    guard: subprocess raises naming the command."""
    (tmp / name).write_text("\n".join(deck) + "\n")
    sim.spiceinit(tmp)
    r = subprocess.run([str(tech.tool("ngspice")), "-b", name], cwd=tmp, capture_output=True, text=True,
                       timeout=timeout, env=dict(os.environ, PDK="ihp-sg13g2"))
    said = r.stdout + r.stderr
    assert r.returncode == 0 and not re.search(r"^(Error|ERROR)\b|simulation\(s\) aborted", said, re.M), \
        f"ngspice (exit {r.returncode}) on {tmp / name}: {said[-2000:]}"
    return said


def run(tmp, netlist, cell, mos, res, vdd, temp, s_volt, load_ff=20, bits=None, bit=UI, edge=EDGE):
    """The cell of netlist (any netlist with .subckt cell; ports joined by name) driven by bits (BITS unless given,
    each bit long, edges of edge), each input pin between vdd - s_volt and vdd, to two bits past the last: {'t', 'd'
    (AP - AN), 'z', 'i' (the cell's own supply current)}."""
    bits = BITS if bits is None else bits
    text = re.sub(r"\n\+", " ", open(netlist).read())
    ports = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I).group(1).split()
    nodes = {"AP": "ap", "AN": "an", "Z": "z", "VBN": "vbn", "VDD": "sup", "VSS": "0"}
    lo, hi = vdd - s_volt, vdd
    pts_p, pts_n = [(0.0, hi if bits[0] else lo)], [(0.0, lo if bits[0] else hi)]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            pts_p += [(i * bit, lo if bits[i] else hi), (i * bit + edge, hi if bits[i] else lo)]
            pts_n += [(i * bit, hi if bits[i] else lo), (i * bit + edge, lo if bits[i] else hi)]
    tstop = (len(bits) + 2) * bit
    k = tech.kit_tech() / "ngspice" / "models"
    deck = [f"* independent deck for {cell}", f".lib {k / 'cornerMOSlv.lib'} {mos}", f".lib {k / 'cornerRES.lib'} {res}",
            f".include {netlist}", f".temp {temp}", ".option rshunt=1e12", f"Vsup sup 0 {vdd}", f"Vref vr 0 {vdd}",
            "Iref vr vbn 50u", "Xref vbn vbn 0 0 sg13_lv_nmos w=1.8u l=0.5u ng=1 m=1", f"Vap ap 0 {_pwl(pts_p)}",
            f"Van an 0 {_pwl(pts_n)}", f"Cl z 0 {load_ff}f", f"Xdut {' '.join(nodes[p.upper()] for p in ports)} {cell}",
            f".tran 1p {tstop:.4e} 0 2p", ".control", "run", "wrdata out.txt v(ap) v(an) v(z) i(Vsup)",
            "quit", ".endc", ".end"]
    said = _ngspice(tmp, "tb.cir", deck, timeout=900)
    assert (tmp / "out.txt").exists(), said[-2000:]
    return read_out(tmp / "out.txt", tstop)


def read_out(path, tstop):
    """The columns of run()'s wrdata file: every line 8 numbers, time reaching tstop."""
    out = np.loadtxt(path, ndmin=2)
    assert out.shape[0] >= 2 and out.shape[1] == 8 and np.isfinite(out).all(), f"{path}: {out.shape} garbled"
    assert out[-1, 0] >= tstop * (1 - 1e-9), f"{path}: ends at {out[-1, 0]:.4g} s, the run was to reach {tstop:.4g} s"
    return {"t": out[:, 0], "d": out[:, 1] - out[:, 3], "z": out[:, 5], "i": -out[:, 7]}


def measure(w, vdd):
    """Worst delay (ps), mean supply current after the settling bits (uA), the least peak of the runs of ones and the
    greatest trough of the runs of zeros after the settling bits (V), and the final 1010's duty cycle (%) over the
    whole periods of its second half (its last TAIL / 2 bits: the first half follows the PRBS and may still be
    settling)."""
    t, z = w["t"], w["z"]
    cin = crossings(t, w["d"], 0.0)
    assert cin, "the input never crosses"
    cout = [c for c in crossings(t, z, vdd / 2) if c[0] > cin[0][0]]
    assert len(cin) == len(cout) and all(a[1] == b[1] for a, b in zip(cin, cout)), (len(cin), len(cout))
    worst = max(b[0] - a[0] for a, b in zip(cin, cout)) * 1e12
    m = t > SETTLE * UI
    trap = getattr(np, "trapezoid", None) or np.trapz
    current = trap(w["i"][m], t[m]) / (t[m][-1] - t[m][0]) * 1e6
    peaks, troughs = [], []
    bounds = [c[0] for c in cout] + [t[-1]]
    for (a, sense), b in zip(cout, bounds[1:]):
        if b < SETTLE * UI:
            continue
        seg = z[(t >= a) & (t <= b)]
        (peaks if sense > 0 else troughs).append(seg.max() if sense > 0 else seg.min())
    t0 = (len(BITS) - TAIL // 2) * UI
    tail = [c for c in cout if c[0] > t0]
    ups = [c[0] for c in tail if c[1] > 0]
    downs = [c[0] for c in tail if c[1] < 0]
    # every figure is measured or the measurement fails: a duty cycle of no edges is no number to compare
    assert peaks and troughs, f"runs after the settling bits: {len(peaks)} of ones, {len(troughs)} of zeros"
    assert len(ups) >= 2 and all(any(d > u for d in downs) for u in ups[:-1]), \
        f"the final 1010 gives {len(ups)} rising and {len(downs)} falling output edges"
    highs = [min(d for d in downs if d > u) - u for u in ups[:-1]]
    duty = 100.0 * np.mean(highs) / np.mean(np.diff(ups))
    return {"worst_delay_ps": worst, "current_ua": current, "ones": min(peaks), "zeros": max(troughs), "duty": duty}


def vgs_at(tmp, mos, temp, kind, vgs):
    """Drain current (uA) of a 1/0.13 um sg13_lv_<kind>mos at |VGS| = vgs, |VDS| = 0.6 V, by an operating point."""
    k = tech.kit_tech() / "ngspice" / "models"
    sgn = 1 if kind == "n" else -1
    deck = [f"* op of one {kind}mos", f".lib {k / 'cornerMOSlv.lib'} {mos}", f".temp {temp}", f"VD d 0 {0.6 * sgn}",
            f"VG g 0 {vgs * sgn:.4f}", f"X1 d g 0 0 sg13_lv_{kind}mos w=1u l=0.13u ng=1 m=1", ".control", "op",
            "print i(VD)", "quit", ".endc", ".end"]
    said = _ngspice(tmp, "op.cir", deck, timeout=120)
    m = re.search(r"i\(vd\)\s*=\s*(\S+)", said, re.I)
    assert m, said[-1000:]
    return abs(float(m.group(1))) * 1e6
