"""Step: ngspice on the extracted netlist at a kit corner, outputs digitised and compared with the
cell's Verilog model run through Icarus Verilog on the same vectors.

Bench facts (stated, the same for every cell until uxel_bias_tail exists):
  * VBN from an ideal reference mirror: 50 uA into a diode-connected sg13_lv_nmos W 1.8 um L 0.5 um,
    so each tail unit (2 x 1.8 um / 0.5 um) carries 100 uA;
  * CML inputs driven by ideal sources: high = VDD, low = VDD - [bench] input_diff_mv (default: the cell's
    promised minimum differential swing, so the input is no larger than what a Uxel cell guarantees), 30 ps edges;
  * CMOS inputs rail to rail, 30 ps edges;
  * each CML output pair loaded by the CML input of an extracted copy of the load cell (spec [bench] load);
    CMOS outputs by [bench] cload_ff (default 10 fF).
CML outputs are digitised as the sign of V(XP) - V(XN), CMOS outputs against VDD/2, at 90 % of each bit.
"""
import itertools
import json
import random
import re
import warnings
from pathlib import Path

import numpy as np

from uxel import tech
from uxel.pex import merged
from uxel.proc import run
from uxel.schematic import subckt_pins
from uxel.spec import ports
from uxel.tech import FlowError

BIT = 1.0e-9       # vector period
EDGE = 30e-12
SAMPLE = 0.9       # sample point within a bit
# the largest transient step: delays and swings agree with a 1 ps run within 0.05 ps (measured 2026-12-17 on
# every cell of the library) at half the CPU; the step itself stays 1 ps where the edges need it
TMAX = "2p"
CLOAD = 10e-15


def vectors(n_inputs, seed=1):
    """Every input combination, then the same again in a seeded shuffle, so each output toggles."""
    base = list(itertools.product((0, 1), repeat=n_inputs))
    rnd = random.Random(seed)
    extra = base[:]
    rnd.shuffle(extra)
    seq = base + list(reversed(base)) + extra
    return seq


def spiceinit(run_dir):
    """.spiceinit of every ngspice run: the kit's OSDI models, and one thread. ngspice otherwise starts an
    OpenMP thread per core it may use, and with several runs per core their barriers spin: on 2 cores a 4 s
    deck took 40 s to 5 min."""
    k = tech.kit_tech() / "ngspice"
    lines = ["set num_threads=1"] + [f"osdi '{k / 'osdi' / f}'" for f in
                                     ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (Path(run_dir) / ".spiceinit").write_text("\n".join(lines) + "\n")


def _pwl(node, bits, lo, hi):
    pts = [(0.0, hi if bits[0] else lo)]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            t = i * BIT
            pts.append((t, hi if bits[i - 1] else lo))
            pts.append((t + EDGE, hi if bits[i] else lo))
    body = " ".join(f"{t:.4g} {v:.4g}" for t, v in pts)
    return f"V{node} {node} 0 PWL({body})"


def _inst(name, subckt, pins, nodes):
    missing = [p for p in pins if p not in nodes]
    if missing:
        raise FlowError(subckt, "bench", f"no bench node for pins {missing}")
    return f"{name} " + " ".join(nodes[p] for p in pins) + f" {subckt}"


def deck(cell, spec, pex, corner, load_pex=None, seq=None, vbn_ua=50.0):
    c = tech.CORNERS[corner]
    vdd = c["vdd"]
    ins, outs = ports(spec)
    p = spec["pins"]
    fixed = bench_fixed(spec)
    logical_in = [x for x in p["cml_in"] + p["cmos_in"] if x not in fixed]
    seq = seq or vectors(len(logical_in))
    n = len(seq)
    bench = spec.get("bench", {})
    swing = bench.get("input_diff_mv", spec.get("swing", {}).get("min_diff_mv", 300)) / 1000.0
    cload = bench.get("cload_ff", CLOAD * 1e15) * 1e-15
    k = tech.kit_tech() / "ngspice" / "models"
    lines = [f"* {cell} at {corner}: mos {c['mos']}, res {c['res']}, VDD {vdd} V, {c['temp']} C",
             f".lib {k / 'cornerMOSlv.lib'} {c['mos']}",
             f".lib {k / 'cornerRES.lib'} {c['res']}",
             f".include {merged(pex).resolve()}"]
    if load_pex and Path(load_pex).resolve() != Path(pex).resolve():
        lines.append(f".include {merged(load_pex).resolve()}")
    lines += [f".temp {c['temp']}", ".option rshunt=1e12",
              f"VDD vdd 0 {vdd}",
              "* ideal reference mirror for VBN (stated bench fact)",
              f"IREF vdd vbn {vbn_ua}u",
              "XMREF vbn vbn 0 0 sg13_lv_nmos w=1.8u l=0.5u ng=1 m=1"]
    lines.append("VDUT vdut 0 {}".format(vdd))   # the cell under test has a supply of its own
    nodes = {"VDD": "vdut", "VSS": "0", "VBN": "vbn"}
    for j, name in enumerate(logical_in):
        bits = [v[j] for v in seq]
        if name in p["cml_in"]:
            lines.append(_pwl(f"{name.lower()}p", bits, vdd - swing, vdd))
            lines.append(_pwl(f"{name.lower()}n", [1 - b for b in bits], vdd - swing, vdd))
            nodes[name + "P"], nodes[name + "N"] = f"{name.lower()}p", f"{name.lower()}n"
        else:
            lines.append(_pwl(name.lower(), bits, 0.0, vdd))
            nodes[name] = name.lower()
    for name, val in fixed.items():   # CMOS inputs held at a fixed level during the logic bench
        lines.append(f"V{name.lower()} {name.lower()} 0 {vdd if val else 0.0}")
        nodes[name] = name.lower()
    for o in outs:
        nodes[o] = o.lower()
    pins = subckt_pins(Path(pex), cell)
    lines.append(_inst("XDUT", cell, pins, nodes))
    # loads
    load_cell = spec.get("bench", {}).get("load", "self")
    load_cell = cell if load_cell == "self" else load_cell
    for x in p["cml_out"]:
        lp = subckt_pins(Path(load_pex or pex), load_cell)
        ln = {"VDD": "vdd", "VSS": "0", "VBN": "vbn", "AP": f"{x.lower()}p", "AN": f"{x.lower()}n"}
        for q in lp:
            ln.setdefault(q, f"load_{x.lower()}_{q.lower()}")
        lines.append(_inst(f"XLOAD{x}", load_cell, lp, ln))
    for x in p["cmos_out"]:
        lines.append(f"CL{x} {x.lower()} 0 {cload}")
    tstop = n * BIT
    probes = " ".join(f"v({nodes[o]})" for o in outs) + " i(VDUT)"
    lines += [f".tran 1p {tstop:.4g} 0 {TMAX}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", "run", f"wrdata wave.txt {probes}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", seq


def bench_fixed(spec):
    """[bench] fixed = {EN = 1}: CMOS inputs held constant in the logic bench (checked elsewhere)."""
    return {k: int(v) for k, v in spec.get("bench", {}).get("fixed", {}).items()}


def tmean(t, y, m):
    """Time average of y over the samples m (the solver's steps are not evenly spaced)."""
    tt, yy = t[m], y[m]
    return float(_trapz(yy, tt) / (tt[-1] - tt[0]))


_trapz = getattr(np, "trapezoid", None) or getattr(np, "trapz")


NGSPICE_FAILED = re.compile(r"^(?:Error|ERROR)\b.*$|^.*simulation\(s\) aborted.*$|^.*Timestep too small.*$", re.M)


def ngspice_failed(cell, log):
    """FlowError naming the log when ngspice says that a command or an analysis failed. ngspice -b exits 0
    after an aborted analysis (and writes the samples it had) and after a failed `let` (the vector keeps its
    last value): its exit code alone does not tell."""
    log = Path(log)
    m = NGSPICE_FAILED.search(log.read_text(errors="replace")) if log.exists() else None
    if m:
        raise FlowError(cell, log, f"ngspice: {m.group(0).strip()[:200]}")


def read_columns(path, n, until=None, cell="-", skip=0):
    """The samples (rows: time, then the vectors) of an ngspice wrdata file written with wr_singlescale, after
    skip header lines. Every line must hold n finite numbers, the file at least two samples, and its time must
    reach until (s): a missing, garbled, cut or empty wave raises FlowError naming it."""
    path = Path(path)
    if not path.exists():
        raise FlowError(cell, path, "waveform unreadable: ngspice wrote no waveform")
    try:
        with warnings.catch_warnings():     # an empty file is judged below, not warned about
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, skiprows=skip, ndmin=2)
    except ValueError:
        data = None
    if data is None or (data.size and data.shape[1] != n):
        for k, ln in enumerate(path.read_text(errors="replace").splitlines()[skip:], skip + 1):
            try:
                ok = len([float(x) for x in ln.split()]) == n
            except ValueError:
                ok = False
            if ln.strip() and not ok:
                raise FlowError(cell, path, f"waveform unreadable: line {k} is not {n} numbers: {ln.strip()[:80]}")
        raise FlowError(cell, path, f"waveform unreadable: not {n} numbers a line")
    if data.shape[0] < 2:
        raise FlowError(cell, path, f"waveform holds {data.shape[0] if data.size else 0} samples")
    if not np.isfinite(data).all():
        raise FlowError(cell, path, "waveform holds a value that is not a number")
    if until is not None and data[-1, 0] < until * (1 - 1e-9):
        raise FlowError(cell, path, f"waveform ends at {data[-1, 0] * 1e9:.4g} ns, the run was to reach "
                        f"{until * 1e9:.4g} ns")
    return data


def read_wave(path, until=None, cell="-"):
    """{vector name: samples} of an ngspice wrdata file written with wr_singlescale and wr_vecnames (its first
    line names the vectors, time first), read and judged by read_columns."""
    path = Path(path)
    head = path.read_text(errors="replace").split("\n", 1)[0].split() if path.exists() else ["time"]
    if not head:
        raise FlowError(cell, path, "waveform holds 0 samples and no line of vector names")
    if head[0].lower() != "time":
        raise FlowError(cell, path, f"waveform's first line names {head[:8]}, not time first")
    data = read_columns(path, len(head), until, cell, skip=1)
    return {h.lower(): data[:, i] for i, h in enumerate(head)}


def read_run(cell, run_dir, until, vectors=()):
    """{vector name: samples} of run_dir/wave.txt after an ngspice run in run_dir (log ngspice.log) that was to
    reach until (s) and write vectors. ngspice exits 0 after an aborted transient and writes the samples it had:
    a log that says a command or an analysis failed (ngspice_failed), no wave, or a wave that is garbled, ends
    before until or lacks one of vectors raises FlowError naming the log or the wave."""
    run_dir = Path(run_dir)
    ngspice_failed(cell, run_dir / "ngspice.log")
    if not (run_dir / "wave.txt").exists():
        raise FlowError(cell, run_dir / "ngspice.log", "ngspice wrote no waveform")
    w = read_wave(run_dir / "wave.txt", until=until, cell=cell)
    lost = [v for v in vectors if v.lower() not in w]
    if lost:
        raise FlowError(cell, run_dir / "wave.txt", f"waveform lacks {lost[:4]}")
    return w

def simulate(cell, spec, pex, corner, run_dir, load_pex=None):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit(run_dir)
    text, seq = deck(cell, spec, pex, corner, load_pex)
    (run_dir / "bench.cir").write_text(text)
    (run_dir / "wave.txt").unlink(missing_ok=True)
    run(cell, [tech.tool("ngspice"), "-b", "bench.cir"], run_dir, run_dir / "ngspice.log", timeout=600,
        what="ngspice")
    w = read_run(cell, run_dir, len(seq) * BIT)
    return measure(cell, spec, corner, w, seq)


def _cross(t, sig, t_in):
    """The last zero crossing of sig within one bit after t_in (linearly interpolated), or None: an output that
    passes zero more than once there is read where it stays on its new side, at its widest, as the
    characterisation reads it."""
    m = (t > t_in) & (t < t_in + BIT)
    tt_, ss_ = t[m], sig[m]
    cross = np.nonzero(np.diff(np.sign(ss_)) != 0)[0]
    if not len(cross):
        return None
    a = cross[-1]
    return tt_[a] - ss_[a] * (tt_[a + 1] - tt_[a]) / (ss_[a + 1] - ss_[a])


def measure(cell, spec, corner, w, seq):
    """Outputs digitised, least swing, delays and supply current from one run's waves. Every output that
    changes between two samples must cross within the bit after an input edge: one that does not (no input
    changed, or no crossing found) is a missed edge, listed in missed_edges, and the run then has no delay
    figures (None): a delay measured on the edges that were found is not the cell's worst."""
    vdd = tech.CORNERS[corner]["vdd"]
    t = w["time"]
    p = spec["pins"]
    logical_in = [x for x in p["cml_in"] + p["cmos_in"] if x not in bench_fixed(spec)]
    res = {"corner": corner, "vectors": ["".join(map(str, v)) for v in seq], "outputs": {}}
    ts = [(i + SAMPLE) * BIT for i in range(len(seq))]
    swings = []
    for x in p["cml_out"]:
        d = w[f"v({x.lower()}p)"] - w[f"v({x.lower()}n)"]
        ds = np.interp(ts, t, d)
        res["outputs"][x] = "".join("1" if v > 0 else "0" for v in ds)
        swings += list(np.abs(ds))
    for x in p["cmos_out"]:
        v = np.interp(ts, t, w[f"v({x.lower()})"])
        res["outputs"][x] = "".join("1" if u > vdd / 2 else "0" for u in v)
    # the figures as shown (0.1 mV, 0.01 ps) and as judged (to 1e-6 of the unit, which sheds only the float
    # arithmetic's noise: a swing 0.04 mV under its promise is under it, though it shows as the promise)
    judged = {"min_swing_mv": round(float(min(swings)) * 1000, 6) if swings else None}
    res["min_swing_mv"] = round(judged["min_swing_mv"], 1) if swings else None

    def sig(x):
        return (w[f"v({x.lower()}p)"] - w[f"v({x.lower()}n)"]) if x in p["cml_out"] else w[f"v({x.lower()})"] - vdd / 2

    # delay: input zero crossing (mid-edge) to the output's differential zero crossing / VDD/2 crossing
    delays = []
    for j, _ in enumerate(logical_in):
        for i in range(1, len(seq)):
            if seq[i][j] == seq[i - 1][j]:
                continue
            t_in = i * BIT + EDGE / 2
            for x in p["cml_out"] + p["cmos_out"]:
                tc = _cross(t, sig(x), t_in)
                if tc is not None:
                    delays.append(tc - t_in)
    missed = []
    for x in p["cml_out"] + p["cmos_out"]:
        bits = res["outputs"][x]
        for i in range(1, len(seq)):
            if bits[i] != bits[i - 1] and (tuple(seq[i]) == tuple(seq[i - 1])
                                           or _cross(t, sig(x), i * BIT + EDGE / 2) is None):
                missed.append(f"{x} at vector {i}")
    res["missed_edges"] = missed
    judged["max_delay_ps"] = round(float(max(delays)) * 1e12, 6) if delays and not missed else None
    res["max_delay_ps"] = round(judged["max_delay_ps"], 2) if judged["max_delay_ps"] is not None else None
    res["judged"] = judged
    res["mean_delay_ps"] = round(float(np.mean(delays)) * 1e12, 2) if delays and not missed else None
    i = -w["i(vdut)"]
    res["supply_ua"] = round(tmean(t, i, t > BIT) * 1e6, 1)
    return res


# ---- the Verilog side ---------------------------------------------------------

def run_verilog(tb, models, run_dir, cell="tb"):
    """Write the testbench tb (Verilog text) to run_dir/tb.v, compile it with the models in Icarus
    (-g2012) and run it; returns the lines vvp printed (also in run_dir/vvp.log). cell names the cell
    in a failure message."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "tb.v").write_text(tb)
    run(cell, [tech.tool("iverilog"), "-g2012", "-o", "tb.vvp", "tb.v", *(Path(m).resolve() for m in models)],
        run_dir, run_dir / "iverilog.log", timeout=60, what="iverilog")
    run(cell, [tech.tool("vvp"), "-n", "tb.vvp"], run_dir, run_dir / "vvp.log", timeout=60, what="vvp")
    return (run_dir / "vvp.log").read_text().splitlines()


def verilog_outputs(cell, spec, model, seq, run_dir):
    """Run the cell's Verilog model in Icarus on the vectors; returns {output: bitstring}."""
    p = spec["pins"]
    fixed = bench_fixed(spec)
    logical_in = [x for x in p["cml_in"] + p["cmos_in"] if x not in fixed]
    ins, outs = ports(spec)
    decl = "\n".join(f"  reg {x};" for x in ins) + "\n" + "\n".join(f"  wire {x};" for x in outs)
    conn = ", ".join(f".{x}({x})" for x in ins + outs)
    body = [f"    {k} = 1'b{v};" for k, v in fixed.items()]
    for v in seq:
        for j, name in enumerate(logical_in):
            if name in p["cml_in"]:
                body.append(f"    {name}P = 1'b{v[j]}; {name}N = 1'b{1 - v[j]};")
            else:
                body.append(f"    {name} = 1'b{v[j]};")
        show = " ".join("%b" for _ in p["cml_out"] + p["cmos_out"])
        args = ", ".join((x + "P") if x in p["cml_out"] else x for x in p["cml_out"] + p["cmos_out"])
        body.append(f'    #1 $display("V {show}", {args});')
        # CML pairs must also come out complementary in the model
        for x in p["cml_out"]:
            body.append(f'    if ({x}P !== ~{x}N) $display("NONCOMPLEMENTARY {x}");')
    tb = f"""`timescale 1ns/1ps
module tb;
{decl}
  {cell} dut({conn});
  initial begin
{chr(10).join(body)}
    $finish;
  end
endmodule
"""
    lines = run_verilog(tb, [model], run_dir, cell=cell)
    if any(ln.startswith("NONCOMPLEMENTARY") for ln in lines):
        raise FlowError(cell, model, "model drives a CML output pair non-complementary")
    vals = [ln.split()[1:] for ln in lines if ln.startswith("V ")]
    names = p["cml_out"] + p["cmos_out"]
    if len(vals) != len(seq) or any(len(v) != len(names) for v in vals):
        raise FlowError(cell, Path(run_dir) / "vvp.log", f"the model printed {len(vals)} of {len(seq)} vectors "
                        f"(each with {len(names)} outputs)")
    return {x: "".join(v[i] for v in vals) for i, x in enumerate(names)}


def shown(rounded, exact, limit):
    """A judged figure in a message: as rounded, unless that equals the limit it was judged past; then the exact
    figure with the digits that tell it from the limit (at most 6)."""
    if rounded is None or exact is None or float(rounded) != float(limit):
        return rounded
    for nd in range(2, 7):
        if round(exact, nd) != float(limit):
            return f"{exact:.{nd}f}"
    return f"{exact:.6f}"


def check(cell, spec, pex, corner, run_dir, load_pex=None, model=None):
    """The extracted-netlist-versus-Verilog check at one corner, with the swing and delay promises."""
    model = Path(model or tech.CELLS / cell / f"{cell}.v")
    r = simulate(cell, spec, pex, corner, Path(run_dir), load_pex)
    seq = [tuple(int(c) for c in v) for v in r["vectors"]]
    r["verilog"] = verilog_outputs(cell, spec, model, seq, Path(run_dir) / "verilog")
    r["logic_ok"] = r["verilog"] == r["outputs"]
    fails = []
    if not r["logic_ok"]:
        fails.append("outputs differ from the Verilog model")
    # each promise judged on the unrounded figure (measure's "judged"); the message shows the figure as shown, or
    # with the digits that tell it from the promise when it shows as the promise
    j = r["judged"]
    sw = spec.get("swing", {}).get("min_diff_mv")
    if sw and spec["pins"]["cml_out"] and (j["min_swing_mv"] is None or j["min_swing_mv"] < sw):
        fails.append(f"differential swing {shown(r['min_swing_mv'], j['min_swing_mv'], sw)} mV < {sw} mV")
    if r["missed_edges"]:
        fails.append(f"{len(r['missed_edges'])} output edges with no crossing in the bit after an input edge "
                     f"(first: {r['missed_edges'][0]}): no delay measured")
    dl = spec.get("delay", {}).get("max_ps")
    if dl and not r["missed_edges"] and (j["max_delay_ps"] is None or j["max_delay_ps"] > dl):
        fails.append(f"delay {shown(r['max_delay_ps'], j['max_delay_ps'], dl)} ps > {dl} ps")
    r["fails"] = fails
    r["ok"] = not fails
    (Path(run_dir) / "result.json").write_text(json.dumps(r, indent=1))
    return r
