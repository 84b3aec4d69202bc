"""The demonstration block uxel_demo: every built Uxel cell placed and routed by OpenROAD in ordinary rows.

  python3 -m uxel.block          (make block)

Steps, all results under build/block/:
  1. cells: every cell of cells/ whose layout and xschem netlist are built (others are skipped, with a note);
  2. LEF of those cells (build/block/uxel.lef) and our LEF check (rails, bias track, pins = layout): a bias pin
     on a rail stops the flow here;
  3. netlist (written to block/uxel_demo.v and build/block/uxel_demo.v): kit flip-flops and XOR logic launch
     data -> CMOS->CML converters -> CML chain (buffers, selectors) -> CML->CMOS converters -> kit
     sg13g2_dfrbp_1 capture; each CML output pair drives one CML input pair; every VBN is driven by a bias
     cell's VBN output (round robin over the bias cells);
  4. OpenROAD (block/pnr.tcl, THREADS threads and router seed SEED on every machine): floorplan with CoreSite +
     UxelDoubleSite rows, power grid, placement, repair_design (kit buffers, every timed corner's Liberty),
     CTS, global and detailed routing on Metal2..Metal5, fill with fill cells only; check_placement after each
     placement, each under its own label; DEF, CDL, and one SPEF per timed corner, each extracted with the
     OpenRCX ruleset block/constraints.toml [rc] names for it;
  5. merged GDS (build/block/uxel_demo.gds, top cell uxel_demo) from the DEF, the kit GDS and the Uxel GDS;
  6. kit DRC (run_drc.py --no_density) and kit LVS (deep) against build/block/uxel_demo.cdl;
  7. OpenSTA at tt and ss (block/sta.tcl) with the kit and Uxel Liberty and the corner's own SPEF, under the SDC
     that block/constraints.toml states (clock, port delays, driving cell, load, limits, derates): slack, the
     pins past a fanout, transition or capacitance limit (report_check_types), the drivers without parasitics;
  8. the verdict: every check above ran and passed (res["why"] lists each one that failed or did not run; a
     corner's SPEF from another ruleset and a loaded driver without parasitics are reasons too); the slack and
     the limits are figures that `make unmet` sets against block/constraints.toml; docs/block.md (and
     build/block/uxel_demo.png).
Every figure the verdict or the page uses is read from its tool's output (a "UXEL <key> <value>" line, once),
or the flow stops with a FlowError naming the file and the key. Wall seconds go to result.json only.
"""
import argparse
import json
import math
import re
import shutil
import sys
import time
from collections import deque
from pathlib import Path

from uxel import constraints
from uxel import lef as leflib
from uxel import spec as specmod
from uxel import proc, tech
from uxel.proc import run
from uxel.tech import FlowError

NAME = "uxel_demo"
BLOCK_SRC = tech.ROOT / "block"
OUT = tech.BUILD / "block"
REPORT = tech.ROOT / "docs" / "block.md"

# the cells the block must hold: the library's 21 cells; a cell of cells/ that is not in this list joins too, and
# any of these left out (not built, not in cells/, excluded) fails the block's verdict
EXPECTED = ["uxel_c2cml_1", "uxel_c2cml_2", "uxel_c2cml_4", "uxel_c2cml_mux2_2", "uxel_c2cml_en_2",
            "uxel_cmlbuf_1", "uxel_cmlbuf_2", "uxel_cmlbuf_4",
            "uxel_cml2c_1", "uxel_cml2c_2", "uxel_cml2c_4", "uxel_cml2c_cmp_1",
            "uxel_bias_tail", "uxel_bias_replica", "uxel_isteer4", "uxel_cmlpair_1", "uxel_cmlload_1",
            "uxel_fill_1", "uxel_fill_2", "uxel_fill_4", "uxel_fill_8"]

FLOP = "sg13g2_dfrbp_1"          # launch and capture
XOR = "sg13g2_xor2_1"            # launch logic
DRIVER = "sg13g2_buf_4"          # between a launch flop and a Uxel CMOS input
KIT_FILLS = ["sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8"]   # no decaps (M1.b)
# the clock, the port delays and the timed corners: block/constraints.toml, stated once
CONSTRAINTS = constraints.load()
CLOCK_NS = CONSTRAINTS["period_ns"]
IO_DELAY_NS = CONSTRAINTS["io_delay_ns"]    # input/output delays of the ports (min and max), against the clock
CORNERS = CONSTRAINTS["corners"]
LIMIT_KINDS = constraints.LIMIT_KINDS
LIMIT_UNITS = {"max_slew": "ns", "max_capacitance": "pF", "max_fanout": "loads"}
UTIL = 0.45
MARGIN_X, MARGIN_Y = 9.6, 7.56  # core inset: power ring 1..5 um from the core, >= 2.6 um clear of the pins at the die edge;
#                                 x on the Metal2 pitch, y on the double-row grid (IFP snaps the core to it)
# the 4:1 CML selector: the decoder steers one tail into one of four tail-less pairs sharing one load
SELECTOR = ("uxel_isteer4", "uxel_cmlpair_1", "uxel_cmlload_1")
LIBS = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}
# OpenROAD's threads and the routers' seeds: fixed, never the host's core count, so that the block (and its page)
# is the same on every machine (CI has 2 cores)
THREADS = 2
SEED = 1
# block/pnr.tcl's check_placement runs, each under its own label
PLACEMENT_CHECKS = {"check_placement_dp": "after detailed placement",
                    "check_placement_cts": "after clock-tree synthesis and its detailed placement",
                    "check_placement_fill": "after fill"}
SITES = ("CoreSite", "UxelDoubleSite")
ORIENTS = {"R0", "R90", "R180", "R270", "MX", "MY", "MXR90", "MYR90"}


def kit_ref():
    return tech.kit() / "libs.ref" / "sg13g2_stdcell"


def lib_path(corner):
    return tech.ROOT / "lib" / f"uxel_{LIBS[corner]}.lib"


# ---- which cells ---------------------------------------------------------------------------------

def built_cells(exclude=()):
    """(built, notes): cells with a layout and a netlist; a note for every expected cell that is missing."""
    names = sorted(set(tech.cell_names()) | set(EXPECTED))
    built, notes = [], []
    for c in names:
        if c in exclude:
            notes.append(f"{c}: left out on request (--exclude)")
            continue
        gds, sp = tech.BUILD / c / f"{c}.gds", tech.BUILD / c / f"{c}.spice"
        if not (tech.CELLS / c / "spec.toml").exists():
            notes.append(f"{c}: not in cells/ yet, skipped")
        elif not gds.exists() or not sp.exists():
            notes.append(f"{c}: not built (no {gds.name} or {sp.name}), skipped")
        else:
            built.append(c)
    return built, notes


def verilog_ports(cell):
    """{port: direction} from the module header of cells/<cell>/<cell>.v (ANSI or classic style)."""
    text = re.sub(r"//.*", "", (tech.CELLS / cell / f"{cell}.v").read_text())
    m = re.search(rf"module\s+{cell}\s*\((.*?)\)\s*;(.*?)endmodule", text, re.S)
    if not m:
        raise FlowError(cell, tech.CELLS / cell / f"{cell}.v", "no module header")
    head, body = m.group(1), m.group(2)
    ports, cur = {}, None
    for tok in [t.strip() for t in head.split(",")]:
        t = tok.split()
        if not t:
            continue
        if t[0] in ("input", "output", "inout"):
            cur = t[0]
        ports[t[-1]] = cur
    for d, names in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
        for n in names.replace("wire", "").split(","):
            if n.strip() in ports:
                ports[n.strip()] = d
    return ports


def roles(cell):
    s = specmod.load(cell)
    p = s["pins"]
    ports = verilog_ports(cell)
    bias = p.get("bias")
    ins, outs = specmod.ports(s)
    extra = {n: d for n, d in ports.items() if n not in ins and n not in outs and n != bias}
    return {"kind": s["kind"], "cml_in": p["cml_in"], "cml_out": p["cml_out"], "cmos_in": p["cmos_in"],
            "cmos_out": p["cmos_out"], "bias": bias, "bias_dir": ports.get(bias) if bias else None,
            "extra": extra}


# ---- netlist ------------------------------------------------------------------------------------

class Netlist:
    def __init__(self):
        self.insts = []            # (master, name, {pin: net})
        self.inputs, self.outputs, self.inouts = [], [], []
        self.wires = []
        self.n_launch = 0
        self.n_capture = 0
        self.pending = deque()     # CML pairs (p, n) still without a receiver
        self.n_pair = 0
        self.cml_nets = []
        self.notes = []
        self.analog = []

    def wire(self, n):
        if n not in self.wires:
            self.wires.append(n)
        return n

    def add(self, master, name, conns):
        self.insts.append((master, name, conns))

    def launch(self):
        """A CMOS data source: din[k] XOR the previous launch flop's Q -> kit flip-flop; returns its Q net."""
        k = self.n_launch
        self.n_launch += 1
        x, q = self.wire(f"lx{k}"), self.wire(f"lq{k}")
        self.add(XOR, f"u_lxor{k}", {"A": f"din[{k}]", "B": f"lq{k - 1}" if k else "LQ_LAST", "X": x})
        self.add(FLOP, f"u_launch{k}", {"CLK": "clk", "D": x, "RESET_B": "rst_n", "Q": q})
        dq = self.wire(f"ld{k}")        # a kit buffer drives the Uxel CMOS input (up to 42 fF for c2cml_4)
        self.add(DRIVER, f"u_ldrv{k}", {"A": q, "X": dq})
        return dq

    def capture(self, net):
        k = self.n_capture
        self.n_capture += 1
        self.add(FLOP, f"u_capture{k}", {"CLK": "clk", "D": net, "RESET_B": "rst_n", "Q": f"dout[{k}]"})

    def pair(self):
        k = self.n_pair
        self.n_pair += 1
        p, n = self.wire(f"cml{k}_p"), self.wire(f"cml{k}_n")
        self.cml_nets += [p, n]
        return p, n


def build_netlist(cells):
    """The block's structural netlist (text) and a description {instances, bias, notes}."""
    R = {c: roles(c) for c in cells}
    fills = [c for c in cells if R[c]["kind"] == "fill"]
    bias_src = [c for c in cells if R[c]["bias"] and R[c]["bias_dir"] == "output"]
    selector = all(c in cells for c in SELECTOR)
    used = [c for c in cells if c not in fills and c not in bias_src and not (selector and c in SELECTOR)]
    sources = [c for c in used if R[c]["cml_out"] and not R[c]["cml_in"]]
    mids = [c for c in used if R[c]["cml_in"] and R[c]["cml_out"]]
    sinks = [c for c in used if R[c]["cml_in"] and not R[c]["cml_out"]]
    others = [c for c in used if c not in sources + mids + sinks]
    N = Netlist()
    inst_of = {}
    bias_consumers = []   # (instance, pin)

    def short(c):
        return c.replace("uxel_", "")

    def name_for(c):
        k = sum(1 for _m, _n, _ in N.insts if _m == c)
        return f"u_{short(c)}" + (f"_{k}" if k else "")

    def place(c):
        r = R[c]
        name = name_for(c)
        conns = {}
        for a in r["cmos_in"]:
            conns[a] = N.launch()
        for a in r["cml_in"]:
            if not N.pending:                        # every receiver gets its own driver
                extra_source()
            p, n = N.pending.popleft()
            conns[a + "P"], conns[a + "N"] = p, n
        for a in r["cml_out"]:
            p, n = N.pair()
            conns[a + "P"], conns[a + "N"] = p, n
            N.pending.append((p, n))
        for a in r["cmos_out"]:
            if r["kind"] == "analog":          # e.g. uxel_isteer4's current outputs: no logic receiver
                top = f"{name[2:]}_{a}"
                conns[a] = top
                N.outputs.append(top)
                N.analog.append(top)
                N.notes.append(f"{name}.{a} (analog output) is the top-level pin {top}: the library has no CML "
                               "pair without its own tail for it to feed")
                continue
            net = N.wire(f"{name}_{a}".replace("u_", "c_"))
            conns[a] = net
            N.capture(net)
        if r["bias"]:
            bias_consumers.append((name, r["bias"]))
        for a, d in r["extra"].items():
            top = f"{name[2:]}_{a}"
            conns[a] = top
            {"input": N.inputs, "output": N.outputs, "inout": N.inouts}[d or "inout"].append(top)
            N.notes.append(f"{name}.{a} ({d}) is the top-level pin {top}")
        N.add(c, name, conns)
        inst_of.setdefault(c, []).append(name)
        return name

    def extra_source():
        if sources:
            place(sorted(sources)[0])
            return
        p, n = N.pair()
        N.wires.remove(p)
        N.wires.remove(n)
        N.inputs += [p, n]
        N.pending.append((p, n))
        N.notes.append(f"no uxel_c2cml_* in the block: CML pair {p}/{n} enters on top-level pins")

    def place_selector():
        """uxel_isteer4 (S0, S1, EN from launch flops) -> I0..I3 = tails of four uxel_cmlpair_1, each fed by
        its own CML pair; their drains share one uxel_cmlload_1; the selected pair goes on down the chain."""
        dec = name_for("uxel_isteer4")
        conns = {a: N.launch() for a in R["uxel_isteer4"]["cmos_in"]}
        tails = [N.wire(f"sel_i{k}") for k in range(4)]
        N.cml_nets += tails                          # tail currents: protected like the CML nets
        conns.update({f"I{k}": tails[k] for k in range(4)})
        N.add("uxel_isteer4", dec, conns)
        inst_of.setdefault("uxel_isteer4", []).append(dec)
        bias_consumers.append((dec, R["uxel_isteer4"]["bias"]))
        zp, zn = N.pair()
        for k in range(4):
            if not N.pending:
                extra_source()
            p, n = N.pending.popleft()
            name = name_for("uxel_cmlpair_1")
            N.add("uxel_cmlpair_1", name, {"AP": p, "AN": n, "ZP": zp, "ZN": zn, "T": tails[k]})
            inst_of.setdefault("uxel_cmlpair_1", []).append(name)
        name = name_for("uxel_cmlload_1")
        N.add("uxel_cmlload_1", name, {"ZP": zp, "ZN": zn})
        inst_of.setdefault("uxel_cmlload_1", []).append(name)
        N.pending.append((zp, zn))

    for c in sources:
        place(c)
    if selector:
        place_selector()
    for c in mids + sinks + others:
        place(c)
    # CML pairs still without a receiver: one more CML->CMOS converter each, or top-level pins
    while N.pending:
        if sinks:
            place(sorted(sinks)[0])
        else:
            p, n = N.pending.popleft()
            N.outputs += [p, n]
            N.wires.remove(p)
            N.wires.remove(n)
            N.notes.append(f"no uxel_cml2c_* built: CML pair {p}/{n} leaves the block on top-level pins")
    # bias: one net per bias cell, receivers round robin
    bias_nets = []
    if bias_src:
        for c in bias_src:
            name = name_for(c)
            net = N.wire(f"vbn_{short(c)}")
            conns = {R[c]["bias"]: net}
            for a, d in R[c]["extra"].items():
                top = f"{short(c)}_{a}"
                conns[a] = top
                {"input": N.inputs, "output": N.outputs, "inout": N.inouts}[d or "inout"].append(top)
                N.notes.append(f"{name}.{a} ({d}) is the top-level pin {top}")
            N.add(c, name, conns)
            inst_of.setdefault(c, []).append(name)
            bias_nets.append(net)
    else:
        N.inputs.append("VBN")
        bias_nets.append("VBN")
        N.notes.append("no bias cell built: every VBN comes from the top-level input pin VBN")
    bias_map = {}
    for i, (inst, pin) in enumerate(bias_consumers):
        net = bias_nets[i % len(bias_nets)]
        bias_map.setdefault(net, []).append(f"{inst}/{pin}")
        for m, n, conns in N.insts:
            if n == inst:
                conns[pin] = net
    for c in fills:
        name = name_for(c)
        N.add(c, name, {})
        inst_of.setdefault(c, []).append(name)
    # close the launch logic ring
    for m, n, conns in N.insts:
        if conns.get("B") == "LQ_LAST":
            conns["B"] = f"lq{N.n_launch - 1}"
    # text
    din = f"din[{N.n_launch - 1}:0]" if N.n_launch else None
    dout = f"dout[{N.n_capture - 1}:0]" if N.n_capture else None
    ports = ["clk", "rst_n"] + (["din"] if din else []) + (["dout"] if dout else []) + N.inputs + N.outputs + N.inouts
    L = ["// uxel_demo: generated by uxel/block.py (python3 -m uxel.block) from the cells built; do not edit.",
         f"// cells: {', '.join(cells)}",
         f"module {NAME} ({', '.join(ports)});",
         "  input clk, rst_n;"]
    if din:
        L.append(f"  input [{N.n_launch - 1}:0] din;")
    if dout:
        L.append(f"  output [{N.n_capture - 1}:0] dout;")
    for kind, lst in (("input", N.inputs), ("output", N.outputs), ("inout", N.inouts)):
        if lst:
            L.append(f"  {kind} {', '.join(lst)};")
    if N.wires:
        L.append(f"  wire {', '.join(N.wires)};")
    for m, n, conns in N.insts:
        L.append(f"  {m} {n} ({', '.join(f'.{p}({net})' for p, net in conns.items())});")
    L.append("endmodule")
    desc = {"instances": {m: sum(1 for mm, _, _ in N.insts if mm == m) for m, _, _ in N.insts},
            "uxel_instances": inst_of, "bias": bias_map, "bias_nets": bias_nets,
            "cml_nets": N.cml_nets, "notes": N.notes,
            "n_launch": N.n_launch, "n_capture": N.n_capture,
            "analog_ports": N.inouts + [p for p in N.inputs if p != "VBN"] + N.analog
            + [p for p in N.outputs if p.startswith("cml")]}
    return "\n".join(L) + "\n", desc


# ---- OpenROAD -----------------------------------------------------------------------------------

def floorplan(lef_path, desc):
    """Die and core boxes (um) for the target utilisation: a square core of whole double rows."""
    macros = leflib.parse(lef_path)
    kit = leflib.parse(kit_ref() / "lef" / "sg13g2_stdcell.lef")
    area = 0.0
    for m, k in desc["instances"].items():
        mm = macros.get(m) or kit.get(m)
        if mm is None:
            raise FlowError(NAME, lef_path, f"no LEF macro {m}")
        area += mm["size"][0] * mm["size"][1] * k
    side = (area / UTIL) ** 0.5
    h = max(4, round(side / tech.CELL_H)) * tech.CELL_H
    w = max(40, round(area / UTIL / h / tech.SITE_W)) * tech.SITE_W
    core = (MARGIN_X, MARGIN_Y, round(MARGIN_X + w, 3), round(MARGIN_Y + h, 3))
    die = (0, 0, round(core[2] + MARGIN_X, 3), round(core[3] + MARGIN_Y, 3))
    return die, core, area


def tcl_list(items):
    return "{" + " ".join(str(i) for i in items) + "}"


def write_config(out, cells, desc, lef_path, libs, die, core):
    kit = kit_ref()
    masters = [kit / "cdl" / "sg13g2_stdcell.cdl"] + [tech.BUILD / c / f"{c}.spice" for c in cells]
    fills = KIT_FILLS + [c for c in cells if specmod.load(c)["kind"] == "fill"]
    text = f"""# generated by uxel/block.py
set design {NAME}
set tech_lef {kit / 'lef' / 'sg13g2_tech.lef'}
set lefs {tcl_list([kit / 'lef' / 'sg13g2_stdcell.lef', Path(lef_path).resolve()])}
set corners {tcl_list(libs)}
set libs {tcl_list(tcl_list(v) for v in libs.values())}
set verilog {(out / f'{NAME}.v').resolve()}
set sdc {(out / f'{NAME}.sdc').resolve()}
set die {tcl_list(die)}
set core {tcl_list(core)}
set fills {tcl_list(fills)}
set protect {tcl_list(desc['bias_nets'] + desc['cml_nets'])}
set analog_ports {tcl_list(desc['analog_ports'])}
set cdl_masters {tcl_list(masters)}
set rcx {tcl_list(f"{k} {v}" for k, v in constraints.rc_rules(CONSTRAINTS).items())}
set out {out.resolve()}
set threads {THREADS}
set seed {SEED}
"""
    (out / "config.tcl").write_text(text)


def write_sdc(out, desc):
    """The block's SDC, every value from block/constraints.toml."""
    c = CONSTRAINTS
    ins = "{rst_n din[*]}" if desc["n_launch"] else "rst_n"
    lines = [f"create_clock -name clk -period {c['period_ns']} [get_ports clk]",
             f"set_input_delay {c['io_delay_ns']} -clock clk [get_ports {ins}]",
             f"set_driving_cell -lib_cell {c['driving_cell']} [get_ports {ins}]"]
    if desc["n_capture"]:
        lines += [f"set_output_delay {c['io_delay_ns']} -clock clk [get_ports {{dout[*]}}]",
                  f"set_load {c['load_pf']} [get_ports {{dout[*]}}]"]
    lines += [f"set_max_fanout {c['max_fanout']} [current_design]",
              f"set_max_transition {c['max_transition_ns']} [current_design]",
              f"set_max_capacitance {c['max_capacitance_pf']} [current_design]",
              f"set_timing_derate -early {c['derate_early']}",
              f"set_timing_derate -late {c['derate_late']}"]
    (out / f"{NAME}.sdc").write_text("\n".join(lines) + "\n")


def uxel_lines(text, key):
    """The values of every line 'UXEL <key> <value>' of a log (the value may be empty)."""
    return [v.strip() for v in re.findall(rf"^UXEL {re.escape(key)}(?:[ \t]+(.*?))?[ \t\r]*$", text, re.M)]


def count(s):
    """A count: a whole number, not negative."""
    n = int(s)
    if n < 0:
        raise ValueError(s)
    return n


def uxel_value(text, log, key, cast=float):
    """The value of the one line 'UXEL <key> <value>' of log, cast; FlowError when the line is missing, there is
    more than one, or its value does not read (a number must be finite)."""
    vals = uxel_lines(text, key)
    if not vals:
        raise FlowError(NAME, log, f"no 'UXEL {key}' line")
    if len(vals) > 1:
        raise FlowError(NAME, log, f"{len(vals)} 'UXEL {key}' lines, expected one: {vals}")
    try:
        v = cast(vals[0])
    except ValueError:
        raise FlowError(NAME, log, f"UXEL {key}: cannot read {vals[0]!r}") from None
    if isinstance(v, float) and not math.isfinite(v):
        raise FlowError(NAME, log, f"UXEL {key}: {vals[0]!r} is not a finite number")
    return v


def uxel_pairs(text, log, key, cast):
    """{name: cast(value)} from the lines 'UXEL <key> <name> <value>'; FlowError on a line that does not read or
    a name given twice."""
    res = {}
    for v in uxel_lines(text, key):
        f = v.split()
        try:
            if len(f) != 2:
                raise ValueError(v)
            name, val = f[0], cast(f[1])
        except ValueError:
            raise FlowError(NAME, log, f"UXEL {key}: cannot read {v!r}") from None
        if name in res:
            raise FlowError(NAME, log, f"UXEL {key}: {name} given twice")
        res[name] = val
    return res


def orient(s):
    if s not in ORIENTS:
        raise ValueError(s)
    return s


def parse_pnr_log(log, uxel_insts):
    """Every figure block/pnr.tcl prints, each found and read, or FlowError naming the log and the key.
    uxel_insts: the Uxel instances of the netlist, each of which must have its orientation line."""
    log = Path(log)
    if not log.exists():
        raise FlowError(NAME, log, "no OpenROAD log")
    text = log.read_text(errors="replace")
    res = {"route_s": uxel_value(text, log, "route_s"),
           "drt_violations": uxel_value(text, log, "drt_violations", count),
           "inst_pins_no_ap": uxel_value(text, log, "pins_without_access", count),
           "no_access": uxel_lines(text, "no_access"),
           "util_pct": uxel_value(text, log, "util"),
           "std_area": uxel_value(text, log, "std_area"),
           "core_area": uxel_value(text, log, "core_area")}
    placement = {}
    for label in PLACEMENT_CHECKS:
        v = uxel_value(text, log, label, str)
        if v != "ok" and not re.match(r"failed\b", v):
            raise FlowError(NAME, log, f"UXEL {label}: neither ok nor failed: {v!r}")
        placement[label] = v
    res["placement"] = placement
    rows = uxel_pairs(text, log, "rows", count)
    for s in SITES:
        if s not in rows:
            raise FlowError(NAME, log, f"no 'UXEL rows {s}' line")
        if rows[s] == 0:
            raise FlowError(NAME, log, f"UXEL rows {s}: no row of that site")
    res["rows"] = rows
    fills = uxel_pairs(text, log, "fill", count)
    total = uxel_value(text, log, "fill_total", count)
    if sum(fills.values()) != total:
        raise FlowError(NAME, log, f"UXEL fill lines count {sum(fills.values())} fill cells, UXEL fill_total {total}")
    res["fills"] = fills
    orients = uxel_pairs(text, log, "orient", orient)
    missing = [i for i in uxel_insts if i not in orients]
    extra = sorted(set(orients) - set(uxel_insts))
    if missing or extra:
        raise FlowError(NAME, log, "UXEL orient lines do not match the Uxel instances: "
                        + (f"missing {missing[:5]}" if missing else "") + (" " if missing and extra else "")
                        + (f"unknown {extra[:5]}" if extra else ""))
    res["orients"] = orients
    res["repair_inserted"] = uxel_value(text, log, "repair_inserted", count)
    spef = uxel_pairs(text, log, "spef", str)
    missing = [c for c in CORNERS if c not in spef]
    if missing:
        raise FlowError(NAME, log, f"no 'UXEL spef' line for the corners {missing}: their SPEF was not extracted")
    res["rcx"] = spef
    return res


# ---- GDS merge, DRC, LVS ------------------------------------------------------------------------

def merge_gds(out, def_path, lefs, gds_files, gds_out):
    """DEF -> GDS with the layer map of the ORFS sg13g2 platform, then the cells replaced by their GDS."""
    import klayout.db as db
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = "/opt/orfs/flow/platforms/ihp-sg13g2/sg13g2.map"
    cfg.lef_files = [str(p) for p in lefs]
    cfg.read_lef_with_def = False
    cfg.dbu = 0.001
    ly = db.Layout()
    ly.read(str(def_path), opt)
    top = ly.cell(NAME)
    if top is None:
        raise FlowError(NAME, def_path, "DEF has no top cell uxel_demo")
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index() and not c.name.startswith("VIA_"):
            c.clear()
    for g in gds_files:
        ly.read(str(g))
    res = db.Layout()
    res.dbu = ly.dbu
    t = res.create_cell(NAME)
    t.copy_tree(ly.cell(NAME))
    empty = [c.name for c in res.each_cell() if c.is_empty()]
    if empty:
        raise FlowError(NAME, gds_out, f"cells without GDS after the merge: {empty}")
    orphans = [c.name for c in res.each_cell() if c.name != NAME and c.parent_cells() == 0]
    if orphans:
        raise FlowError(NAME, gds_out, f"orphan cells after the merge: {orphans}")
    o = db.SaveLayoutOptions()
    o.write_context_info = False
    res.write(str(gds_out), o)
    return gds_out


def write_cdl(out, cells, top_cdl, cdl_out):
    """The LVS netlist: the kit CDL, Uxel's xschem netlists, then the block's own subckt from write_cdl."""
    parts = [f"* {NAME}: LVS netlist written by uxel/block.py"]
    parts.append((kit_ref() / "cdl" / "sg13g2_stdcell.cdl").read_text())
    for c in cells:
        parts.append((tech.BUILD / c / f"{c}.spice").read_text())
    parts.append(Path(top_cdl).read_text())
    Path(cdl_out).write_text("\n".join(parts) + "\n")
    return cdl_out


def bias_route_layers(def_path, nets):
    """{net: set of routing layers used} from the DEF's NETS section (a via counts on the layer it starts from),
    for every net of nets (an empty set: the net has no wire); FlowError when the DEF or its NETS section is
    missing or a net is not in it."""
    def_path = Path(def_path)
    if not def_path.exists():
        raise FlowError(NAME, def_path, "no DEF")
    text = def_path.read_text()
    m = re.search(r"\nNETS \d+ ;(.*?)END NETS", text, re.S)
    if not m:
        raise FlowError(NAME, def_path, "DEF has no NETS section")
    res = {}
    for blk in m.group(1).split(";\n"):
        h = re.match(r"\s*-\s+(\S+)", blk)
        if not h:
            continue
        name = h.group(1).replace("\\", "")
        if name in nets:
            res[name] = set(re.findall(r"(?:ROUTED|NEW)\s+(\w+)", blk))
    missing = sorted(set(nets) - set(res))
    if missing:
        raise FlowError(NAME, def_path, f"bias nets not in the DEF's NETS section: {missing}")
    return res


# ---- timing ------------------------------------------------------------------------------------

def lib_cells(path):
    """The cells of a Uxel Liberty file; FlowError when the file is missing or has no cell (lib/ is part of the
    library: the block is never timed without it)."""
    path = Path(path)
    if not path.exists():
        raise FlowError(NAME, path, "no Uxel Liberty file (make lib)")
    cells = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", path.read_text(), re.M))
    if not cells:
        raise FlowError(NAME, path, "no cell in the Uxel Liberty file")
    return cells


def spef_path(out, corner):
    """The SPEF of one corner, extracted with that corner's ruleset (block/pnr.tcl)."""
    return Path(out) / f"{NAME}_{corner}.spef"


def spef_total_cap(path):
    """The sum of the *D_NET total capacitances of a SPEF (pF, the unit of OpenRCX's SPEF); FlowError when the
    file is missing, its unit is not 1 PF or it has no net."""
    path = Path(path)
    if not path.exists():
        raise FlowError(NAME, path, "no SPEF")
    text = path.read_text(errors="replace")
    if not re.search(r"^\*C_UNIT 1 PF\s*$", text, re.M):
        raise FlowError(NAME, path, "SPEF capacitance unit is not '*C_UNIT 1 PF'")
    caps = re.findall(r"^\*D_NET \S+ (\S+)", text, re.M)
    if not caps:
        raise FlowError(NAME, path, "SPEF has no *D_NET")
    try:
        return sum(float(c) for c in caps)
    except ValueError:
        raise FlowError(NAME, path, "a *D_NET capacitance does not read") from None


def _num(s):
    v = float(s)
    if not math.isfinite(v):
        raise ValueError(s)
    return v


def _limit_sections(path, need_all):
    """{kind: [(pin, limit, value, slack, violated)]} from a report_check_types report (-digits 4); FlowError
    naming the file on a missing file, a line that does not read, a section twice, a section without rows, a
    row whose slack is not its limit less its value, or MET/VIOLATED that disagrees with the slack's sign.
    need_all: every kind of LIMIT_KINDS must have its section."""
    path = Path(path)
    if not path.exists():
        raise FlowError(NAME, path, "no limits report")
    titles = {v: k for k, v in LIMIT_KINDS.items()}
    res, kind, state = {}, None, None
    for i, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if s in titles:
            kind = titles[s]
            if kind in res:
                raise FlowError(NAME, path, f"line {i}: section '{s}' twice")
            res[kind], state = [], "head"
            continue
        if kind is None:
            raise FlowError(NAME, path, f"line {i}: {s!r} outside a section")
        if state == "head":
            if not s.startswith("Pin "):
                raise FlowError(NAME, path, f"line {i}: expected the column heads of '{LIMIT_KINDS[kind]}', got {s!r}")
            state = "rule"
            continue
        if state == "rule":
            if set(s) != {"-"}:
                raise FlowError(NAME, path, f"line {i}: expected a rule of dashes, got {s!r}")
            state = "rows"
            continue
        m = re.fullmatch(r"(\S+)\s+(\S+)\s+(\S+)\s+(?:(\S+)\s+)?\((MET|VIOLATED)\)", s)
        try:
            if not m or (m.group(4) is None and kind != "max_fanout"):
                raise ValueError(s)
            pin, lim, val = m.group(1), _num(m.group(2)), _num(m.group(3))
            # OpenSTA leaves a fanout slack of -1 blank: the limit less the fanout, both in the row
            slack = _num(m.group(4)) if m.group(4) is not None else lim - val
        except ValueError:
            raise FlowError(NAME, path, f"line {i}: cannot read {s!r} in '{LIMIT_KINDS[kind]}'") from None
        violated = m.group(5) == "VIOLATED"
        if abs(lim - val - slack) > 2e-4 * max(1.0, abs(lim)):
            raise FlowError(NAME, path, f"line {i}: {pin}: slack {slack} is not limit {lim} less {val}")
        if violated != (slack < 0):
            raise FlowError(NAME, path, f"line {i}: {pin}: slack {slack} marked {m.group(5)}")
        res[kind].append((pin, lim, val, slack, violated))
    empty = [LIMIT_KINDS[k] for k, rows in res.items() if not rows]
    if empty:
        raise FlowError(NAME, path, f"section without a pin (cut?): {', '.join(empty)}")
    if need_all:
        missing = [v for k, v in LIMIT_KINDS.items() if k not in res]
        if missing:
            raise FlowError(NAME, path, f"no section {', '.join(missing)} (cut or not written?)")
    return res


def parse_limits(limits_rpt, violators_rpt, counts):
    """{kind: {pin, limit, value, slack, violators: [(pin, limit, value, slack)]}}: the worst pin of each kind of
    LIMIT_KINDS (limits_rpt, every kind present, one row each) and every pin past a limit (violators_rpt), the
    worst being the least slack. counts: {kind: OpenSTA's own violation count}; FlowError when a report does not
    read, a violators' section disagrees with its count or holds a pin that is not violated, or the worst pin
    disagrees with the violators."""
    worst = _limit_sections(limits_rpt, True)
    viol = _limit_sections(violators_rpt, False)
    res = {}
    for kind in LIMIT_KINDS:
        if len(worst[kind]) != 1:
            raise FlowError(NAME, limits_rpt, f"'{LIMIT_KINDS[kind]}': {len(worst[kind])} rows, expected the worst pin")
        pin, lim, val, slack, violated = worst[kind][0]
        rows = viol.get(kind, [])
        if len(rows) != counts[kind]:
            raise FlowError(NAME, violators_rpt, f"'{LIMIT_KINDS[kind]}': {len(rows)} pins listed, OpenSTA counts "
                            f"{counts[kind]} violations")
        if any(not r[4] for r in rows):
            raise FlowError(NAME, violators_rpt, f"'{LIMIT_KINDS[kind]}': a pin listed as a violator is MET")
        if violated != bool(rows):
            raise FlowError(NAME, limits_rpt, f"'{LIMIT_KINDS[kind]}': the worst pin {pin} is "
                            f"{'VIOLATED' if violated else 'MET'} and {len(rows)} pins are listed as violators")
        if rows and min(r[3] for r in rows) != slack:
            raise FlowError(NAME, limits_rpt, f"'{LIMIT_KINDS[kind]}': worst slack {slack} at {pin}, least among "
                            f"the violators {min(r[3] for r in rows)}")
        res[kind] = {"pin": pin, "limit": lim, "value": val, "slack": slack,
                     "violators": [list(r[:4]) for r in rows]}
    return res


def parse_annotation(text, log):
    """[(kind, driver, loads)] of the drivers that OpenSTA finds without parasitics (kind unannotated or
    partially), from the 'UXEL unannotated' lines of log; FlowError when the counts are missing or disagree
    with the drivers listed, or a line does not read."""
    n_un = uxel_value(text, log, "unannotated", count)
    n_part = uxel_value(text, log, "partially_unannotated", count)
    drivers = []
    for v in uxel_lines(text, "unannotated_driver"):
        f = v.split()
        if len(f) != 3 or f[0] not in ("unannotated", "partially") or not re.fullmatch(r"\d+|unknown", f[2]):
            raise FlowError(NAME, log, f"UXEL unannotated_driver: cannot read {v!r}")
        drivers.append((f[0], f[1], int(f[2]) if f[2].isdigit() else None))
    got = (sum(d[0] == "unannotated" for d in drivers), sum(d[0] == "partially" for d in drivers))
    if got != (n_un, n_part):
        raise FlowError(NAME, log, f"{got[0]} unannotated and {got[1]} partially annotated drivers listed, "
                        f"OpenSTA found {n_un} and {n_part}")
    return drivers


def parse_sta_log(log, cml_nets, cml_rpt, spef):
    """The figures block/sta.tcl prints (setup and hold WNS, TNS, the worst slack through the CML nets, the
    limit violations OpenSTA counts, the drivers without parasitics) and the worst CML path's start and end (from
    cml_rpt); FlowError naming the file and the key that is missing or does not read, when the SPEF read is not
    spef, when the netlist lacks some of cml_nets, or when no timed path runs through them."""
    log, cml_rpt = Path(log), Path(cml_rpt)
    if not log.exists():
        raise FlowError(NAME, log, "no OpenSTA log")
    text = log.read_text(errors="replace")
    r = {"setup_ns": uxel_value(text, log, "wns_setup"), "hold_ns": uxel_value(text, log, "wns_hold"),
         "tns_ns": uxel_value(text, log, "tns")}
    r["spef"] = uxel_value(text, log, "spef", str)
    if r["spef"] != str(spef):
        raise FlowError(NAME, log, f"UXEL spef: read {r['spef']}, this corner's SPEF is {spef}")
    r["violations"] = uxel_pairs(text, log, "violations", count)
    if set(r["violations"]) != set(LIMIT_KINDS):
        raise FlowError(NAME, log, f"UXEL violations: {sorted(r['violations'])}, expected {sorted(LIMIT_KINDS)}")
    r["unannotated"] = parse_annotation(text, log)
    found = uxel_value(text, log, "cml_nets", count)
    if found != len(cml_nets):
        raise FlowError(NAME, log, f"UXEL cml_nets: {found} of the {len(cml_nets)} CML nets are in the netlist")
    if not cml_nets:
        r["cml_slack_ns"], r["cml_path"] = None, ""
        return r
    if uxel_value(text, log, "cml_slack", str) == "none":
        raise FlowError(NAME, log, "UXEL cml_slack none: no timed path runs through the CML nets")
    r["cml_slack_ns"] = uxel_value(text, log, "cml_slack")
    if not cml_rpt.exists():
        raise FlowError(NAME, cml_rpt, "no report of the worst path through the CML nets")
    rpt = cml_rpt.read_text(errors="replace")
    sp, ep = re.search(r"Startpoint: (\S+)", rpt), re.search(r"Endpoint: (\S+)", rpt)
    if not sp or not ep:
        raise FlowError(NAME, cml_rpt, "no Startpoint or Endpoint in the CML path report")
    r["cml_path"] = f"{sp.group(1)} -> {ep.group(1)}"
    return r


def run_sta(out, corner, cells, threads_env, cml_nets=()):
    d = out / f"sta_{corner}"
    d.mkdir(parents=True, exist_ok=True)
    kit_lib = kit_ref() / "lib" / f"sg13g2_stdcell_{LIBS[corner]}.lib"
    ulib = lib_path(corner)
    have = lib_cells(ulib)
    missing = [c for c in cells if c not in have]
    stubs = []
    for c in missing:
        ports = verilog_ports(c)
        stubs.append(f"module {c} ({', '.join(ports)});\n" +
                     "".join(f"  {d_ or 'inout'} {p};\n" for p, d_ in ports.items()) + "endmodule\n")
    (d / "stubs.v").write_text("".join(stubs))
    cfg = [f"set kit_lib {kit_lib}", f"set uxel_lib {{{ulib}}}",
           f"set stubs {d / 'stubs.v'}", f"set verilog {out / (NAME + '_final.v')}",
           f"set sdc {out / (NAME + '.sdc')}", f"set spef {spef_path(out, corner)}", f"set design {NAME}",
           f"set rpt {d / 'timing.rpt'}", f"set cml_rpt {d / 'cml_path.rpt'}",
           f"set limits_rpt {d / 'limits.rpt'}", f"set violators_rpt {d / 'violators.rpt'}",
           f"set cml_nets {tcl_list(cml_nets)}"]
    (d / "config.tcl").write_text("\n".join(cfg) + "\n")
    run(NAME, [tech.tool("sta"), "-no_init", "-no_splash", "-exit", BLOCK_SRC / "sta.tcl"], d, d / "sta.log",
        timeout=600, env=dict(threads_env, BLOCK_STA_CONFIG=str(d / "config.tcl")), what=f"OpenSTA {corner}")
    r = parse_sta_log(d / "sta.log", list(cml_nets), d / "cml_path.rpt", spef_path(out, corner))
    r["limits"] = parse_limits(d / "limits.rpt", d / "violators.rpt", r["violations"])
    r["spef_pf"] = spef_total_cap(spef_path(out, corner))
    r.update({"no_liberty": missing, "uxel_lib": str(ulib), "report": str(d / "timing.rpt")})
    return r


# ---- picture ------------------------------------------------------------------------------------

def png(gds, out_png):
    """The routed block in the kit's layer colours; FlowError when KLayout's view module or the kit's layer
    properties are missing or no picture is written (the page says the picture is there)."""
    try:
        import klayout.lay as lay
    except ImportError as e:
        raise FlowError(NAME, out_png, f"no picture: klayout.lay does not import ({e})") from None
    lyp = tech.kit_tech() / "klayout" / "tech" / "sg13g2.lyp"
    if not lyp.exists():
        raise FlowError(NAME, lyp, "no kit layer properties for the picture")
    Path(out_png).unlink(missing_ok=True)
    lv = lay.LayoutView()
    lv.load_layout(str(gds), 0)
    lv.load_layer_props(str(lyp))
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(str(out_png), 1400, 1400)
    if not Path(out_png).exists():
        raise FlowError(NAME, out_png, "KLayout wrote no picture")
    return out_png


# ---- the flow ----------------------------------------------------------------------------------

def _metered(cost, key, fn, *a, **kw):
    """fn(*a, **kw), its wall and CPU seconds (uxel.proc meters) in cost[key], for bench/cost.py."""
    with proc.metered() as m:
        r = fn(*a, **kw)
    cost[key] = {"seconds": round(m.seconds, 2), "cpu": round(m.cpu, 2)}
    return r


def place_route(out, cells, lef_path, say, cost):
    """Steps 3-5 on the LEF at lef_path: netlist, floorplan, OpenROAD, merged GDS and LVS netlist, all in out/.
    Returns (result entries, GDS, CDL). It judges nothing: run_flow checks the LEF before it and the block after."""
    res = {}
    v, desc = build_netlist(cells)
    (out / f"{NAME}.v").write_text(v)
    res["netlist"] = desc
    for n in desc["notes"]:
        say(f"block: note: {n}")
    die, core, cell_area = floorplan(lef_path, desc)
    res["die"], res["core"] = die, core
    for corner in CORNERS:
        lib_cells(lib_path(corner))     # the Uxel Liberty is there (FlowError if not)
    libs = {corner: [kit_ref() / "lib" / f"sg13g2_stdcell_{LIBS[corner]}.lib", lib_path(corner)] for corner in CORNERS}
    write_config(out, cells, desc, lef_path, libs, die, core)
    write_sdc(out, desc)
    # 4. OpenROAD
    env = tech.kit_env()
    env["BLOCK_CONFIG"] = str((out / "config.tcl").resolve())
    env["OMP_NUM_THREADS"] = str(THREADS)
    t0 = time.time()
    _metered(cost, "openroad", run, NAME, [tech.tool("openroad"), "-no_init", "-no_splash", "-exit",
                                           BLOCK_SRC / "pnr.tcl"], out, out / "openroad.log", timeout=3600, env=env,
             what="openroad")
    res["pnr_s"] = round(time.time() - t0, 1)
    res.update(parse_pnr_log(out / "openroad.log", [i for v in desc["uxel_instances"].values() for i in v]))
    say(f"block: route time {res['route_s']} s, place-and-route {res['pnr_s']} s, "
        f"{res['drt_violations']} detailed-route violations, {res['inst_pins_no_ap']} pins without access points")
    res["bias_layers"] = {k: sorted(v) for k, v in
                          bias_route_layers(out / f"{NAME}.def", set(desc["bias_nets"])).items()}
    # 5. merged GDS and LVS netlist
    kit = kit_ref()
    lefs = [kit / "lef" / "sg13g2_tech.lef", kit / "lef" / "sg13g2_stdcell.lef", lef_path]
    gds = _metered(cost, "merge", merge_gds, out, out / f"{NAME}.def", lefs,
                   [kit / "gds" / "sg13g2_stdcell.gds"] + [tech.BUILD / c / f"{c}.gds" for c in cells],
                   out / f"{NAME}.gds")
    cdl = write_cdl(out, cells, out / f"{NAME}_top.cdl", out / f"{NAME}.cdl")
    return res, gds, cdl


def run_flow(out=OUT, report=True, exclude=()):
    """Run the whole block flow, every step; returns the result dict (also in out/result.json). report: write the
    page and the picture (and, in build/block, block/uxel_demo.v)."""
    t_start = time.time()
    out = Path(out)
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)

    def say(*a):
        print(*a, flush=True)
    cells, notes = built_cells(exclude)
    for n in notes:
        say(f"block: note: {n}")
    res = {"cells": cells, "skipped": notes, "ok": False, "out": str(out), "clock_ns": CLOCK_NS,
           "io_delay_ns": IO_DELAY_NS, "constraints": {k: v for k, v in CONSTRAINTS.items() if k != "path"}}
    # 2. LEF: a problem stops the flow here
    lef_path = out / "uxel.lef"
    leflib.write(cells, lef_path)
    probs = leflib.check_lef(lef_path, cells)
    if probs:
        for p in probs:
            say(f"block: LEF: {p}")
        raise FlowError(NAME, lef_path, f"LEF check failed ({len(probs)} problems): {probs[0]}")
    # 3-5. netlist, OpenROAD, merged GDS and LVS netlist
    cost = res["cost"] = {}       # wall and CPU seconds per step, for bench/cost.py
    pr, gds, cdl = place_route(out, cells, lef_path, say, cost)
    res.update(pr)
    if report and out.resolve() == OUT.resolve():
        shutil.copy(out / f"{NAME}.v", BLOCK_SRC / f"{NAME}.v")
    # 6/7. DRC, LVS, STA (in parallel)
    from uxel import drc as drcmod
    from uxel import lvs as lvsmod
    futs = {}
    with proc.threads(4) as ex:
        futs["drc"] = ex.submit(_metered, cost, "drc", drcmod.run_drc, NAME, gds, NAME, out / "drc")
        futs["lvs"] = ex.submit(_metered, cost, "lvs", lvsmod.run_lvs, NAME, gds, cdl, out / "lvs")
        for corner in CORNERS:
            futs[f"sta_{corner}"] = ex.submit(_metered, cost, f"sta_{corner}", run_sta, out, corner, cells,
                                              tech.kit_env(), res["netlist"]["cml_nets"])
        for k, f in futs.items():
            res[k] = f.result()
    if "drc" in res:
        res["drc_errors"] = sum(res["drc"].values())
    if "lvs" in res:
        res["lvs_ok"] = res["lvs"]["ok"]
    res["total_s"] = round(time.time() - t_start, 1)
    res["bias_on_metal2_up"] = bias_on_metal2_up(res)
    res["why"] = verdict(res)
    res["ok"] = not res["why"]
    for w in res["why"]:
        say(f"block: FAIL: {w}")
    if report:
        res["png"] = str(png(gds, out / f"{NAME}.png") or "")
        write_report(res, page_path(out))
    (out / "result.json").write_text(json.dumps(res, indent=1, default=str))
    say(f"block: total flow time {res['total_s']} s (route {res['route_s']} s)")
    return res


def bias_on_metal2_up(res):
    """Every bias net routed, on Metal2 and above only (never Metal1)."""
    lay = res["bias_layers"]
    return all(lay[n] and "Metal1" not in lay[n] for n in res["netlist"]["bias_nets"])


def verdict(res):
    """Why the block fails, one reason a line; empty only when every check ran and passed. A check that did not
    run is a reason too."""
    why = []
    if res["skipped"]:
        why.append(f"{len(res['skipped'])} cells of the library or of the block's list not in the block: "
                   + "; ".join(res["skipped"]))
    for label, when in PLACEMENT_CHECKS.items():
        if res["placement"][label] != "ok":
            why.append(f"check_placement {when}: {res['placement'][label]}")
    if res["drt_violations"]:
        why.append(f"detailed route: {res['drt_violations']} violations ({res['out']}/drt.rpt)")
    if res["inst_pins_no_ap"]:
        why.append(f"{res['inst_pins_no_ap']} pins without access points: {', '.join(res['no_access'][:5])}")
    other = [m for m in res["fills"] if m not in KIT_FILLS and not m.startswith("uxel_fill_")]
    if other:
        why.append(f"fill with cells that are not fill cells: {other}")
    for n in res["netlist"]["bias_nets"]:
        lay = res["bias_layers"][n]
        if not lay:
            why.append(f"bias net {n}: no wire in the DEF")
        elif "Metal1" in lay:
            why.append(f"bias net {n} routed on Metal1 ({', '.join(sorted(lay))})")
    if "drc_errors" not in res:
        why.append("kit DRC not run")
    elif res["drc_errors"]:
        why.append(f"kit DRC: {res['drc_errors']} errors {res['drc']} ({res['out']}/drc)")
    if "lvs_ok" not in res:
        why.append("kit LVS not run")
    elif not res["lvs_ok"]:
        lv = res["lvs"]
        causes = [t for k, t in (("match", "no match"), ("pins_equal", "pin names differ"),
                                 ("order_ok", "a cell's ports out of their published order"))
                  if lv.get(k) is False]
        why.append(f"kit LVS: {', '.join(causes) or 'no match'} ({lv['log']})")
    rules = constraints.rc_rules(CONSTRAINTS)
    for corner in CORNERS:
        if res.get("rcx", {}).get(corner) != str(rules[corner]):
            why.append(f"SPEF at {corner} extracted with {res.get('rcx', {}).get(corner)}, block/constraints.toml "
                       f"[rc] {corner} states {rules[corner].name}")
        s = res.get(f"sta_{corner}")
        if s is None:
            why.append(f"OpenSTA at {corner} not run")
            continue
        if s["no_liberty"]:
            why.append(f"OpenSTA at {corner}: no Uxel Liberty for {', '.join(s['no_liberty'])}: timed as black boxes "
                       "(paths through them not timed)")
        loaded = unannotated_loaded(s)
        if loaded:
            why.append(f"OpenSTA at {corner}: {len(loaded)} drivers with loads lack parasitics in "
                       f"{Path(s['spef']).name}: {', '.join(loaded[:5])}")
    return why


def unannotated_loaded(s):
    """The drivers of one corner's STA (res["sta_<corner>"]) that lack parasitics while their net has loads, or
    that are partly annotated, or whose pin OpenSTA did not find: "<driver> (<n> loads)"."""
    return [f"{d} ({'unknown pin' if n is None else f'{n} loads'})" + (", partly annotated" if k == "partially" else "")
            for k, d, n in s["unannotated"] if k == "partially" or n != 0]


def limit_misses(limits):
    """One text for each kind of limit that a pin is past (a corner's res["sta_<corner>"]["limits"]), naming the
    pins (at most five) with their value and limit."""
    return [f"{LIMIT_KINDS[kind]} at {len(v['violators'])} pins: "
            + ", ".join(f"{p} {val:g} (limit {lim:g})" for p, lim, val, _s in v["violators"][:5])
            for kind, v in limits.items() if v["violators"]]


def page_path(out):
    """docs/block.md for the run in build/block, else block.md in the run's own folder."""
    return REPORT if Path(out).resolve() == OUT.resolve() else Path(out) / "block.md"


def fmt(v, nd=3):
    return f"{v:.{nd}f}"


def write_report(res, path=REPORT):
    d = res["netlist"]
    uxel = {c: len(v) for c, v in d["uxel_instances"].items()}
    kit = {m: k for m, k in d["instances"].items() if not m.startswith("uxel_")}
    die, core = res["die"], res["core"]
    misses = [f"{c} setup slack {fmt(res[f'sta_{c}']['setup_ns'])} ns" for c in CORNERS
              if f"sta_{c}" in res and res[f"sta_{c}"]["setup_ns"] < CONSTRAINTS["setup_min_ns"]]
    misses += [f"{c} hold slack {fmt(res[f'sta_{c}']['hold_ns'])} ns" for c in CORNERS
               if f"sta_{c}" in res and res[f"sta_{c}"]["hold_ns"] < CONSTRAINTS["hold_min_ns"]]
    misses += [f"{c} limits VIOLATED" for c in CORNERS
               if f"sta_{c}" in res and limit_misses(res[f"sta_{c}"]["limits"])]
    L = ["# uxel_demo: the demonstration block", "",
         "Generated by `make block` (`python3 -m uxel.block`, uxel/block.py with block/pnr.tcl and block/sta.tcl);"
         " do not edit. Numbers are from the run that wrote this file.", "",
         "## What is in it", "",
         f"- Uxel cells ({sum(uxel.values())} instances; each uxel_fill_* is placed once as an instance): "
         + ", ".join(f"{c} x{k}" for c, k in sorted(uxel.items())),
         f"- Kit cells: " + ", ".join(f"{m} x{k}" for m, k in sorted(kit.items())),
         f"- Path: din -> {XOR} -> {FLOP} (launch, {d['n_launch']}) -> {DRIVER} -> CMOS->CML -> CML chain -> CML->CMOS -> "
         f"{FLOP} (capture, {d['n_capture']}) -> dout; each CML output pair drives one CML input pair.",
         "- Bias: " + "; ".join(f"{net} drives {len(v)} VBN pins" for net, v in d["bias"].items()),
         f"- Bias nets routed on layers: " + "; ".join(f"{n}: {', '.join(l)}" for n, l in res["bias_layers"].items())
         + (" (Metal2 and above, never Metal1)" if res["bias_on_metal2_up"] else " (NOT only Metal2 and above)")]
    for n in res["skipped"] + d["notes"]:
        L.append(f"- Note: {n}")
    L += ["", "## Physical", "",
          f"- Die {die[2]:.2f} x {die[3]:.2f} um, core {core[2] - core[0]:.2f} x {core[3] - core[1]:.2f} um "
          f"({res['core_area']:.1f} um2); cell area {res['std_area']:.1f} um2, "
          f"utilisation {res['util_pct']:.1f} % before fill",
          f"- Rows: " + ", ".join(f"{s} {n}" for s, n in res["rows"].items()),
          "- Uxel cell orientations used: " + ", ".join(sorted(set(res["orients"].values()))),
          f"- Fill (fill cells only, no decaps): "
          + (", ".join(f"{m} x{k}" for m, k in sorted(res["fills"].items())) or "none"),
          "- check_placement: " + ", ".join(f"{'clean' if res['placement'][k] == 'ok' else 'FAILED'} {when}"
                                            for k, when in PLACEMENT_CHECKS.items()),
          f"- Detailed route: {res['drt_violations']} violations; pins without access points: {res['inst_pins_no_ap']}",
          f"- Kit DRC (run_drc.py --no_density) on the merged GDS: "
          + (f"{res['drc_errors']} errors" if "drc_errors" in res else "not run")
          + (f" ({res['drc']})" if res.get("drc") else ""),
          f"- Kit LVS (deep) against build/block/uxel_demo.cdl: "
          + ("match" if res.get("lvs_ok") else "MISMATCH" if "lvs" in res else "not run"),
          f"- OpenROAD: {THREADS} threads and router seed {SEED} on every machine (THREADS and SEED in uxel/block.py), "
          "so that every run gives these numbers",
          "- Verdict: " + ("pass: every check above ran and passed" if res["ok"] else
                           "FAIL: " + "; ".join(res["why"]))
          + "; the slack and the limits below are figures against block/constraints.toml, and each corner where "
            "one is not met is a row of `make unmet`"
          + ("" if not misses else " (not met: " + "; ".join(misses) + ")"), "",
          "## Timing (OpenSTA, one SPEF per corner from OpenROAD's extraction, clock "
          f"{CLOCK_NS} ns, propagated after CTS, port delays {IO_DELAY_NS} ns)", "",
          f"- Constraints (block/constraints.toml, written to build/block/{NAME}.sdc): input ports driven by "
          f"{CONSTRAINTS['driving_cell']}, output load {CONSTRAINTS['load_pf']} pF, timing derate early "
          f"{CONSTRAINTS['derate_early']} and late {CONSTRAINTS['derate_late']}; limits on every pin: fanout "
          f"{CONSTRAINTS['max_fanout']}, transition {CONSTRAINTS['max_transition_ns']} ns, capacitance "
          f"{CONSTRAINTS['max_capacitance_pf']} pF (or the pin's Liberty limit where it is tighter)",
          f"- repair_design (after global placement, kit buffers only, the bias and CML nets untouched) inserted "
          f"{res['repair_inserted']} instances",
          "- SPEF of each corner: " + "; ".join(
              f"{c}: {Path(res['rcx'][c]).name if c in res.get('rcx', {}) else 'not extracted'}"
              + (f", {res[f'sta_{c}']['spef_pf']:.4f} pF on all nets" if f"sta_{c}" in res else "")
              for c in CORNERS), "",
          "| corner | kit lib | Uxel lib | setup WNS (ns) | hold WNS (ns) | TNS (ns) | worst slack through CML nets (ns) |",
          "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        s = res.get(f"sta_{corner}")
        if not s:
            L.append(f"| {corner} | sg13g2_stdcell_{LIBS[corner]} | not run | | | | |")
            continue
        L.append(f"| {corner} | sg13g2_stdcell_{LIBS[corner]} | {Path(s['uxel_lib']).name}"
                 f" | {fmt(s['setup_ns'])} | {fmt(s['hold_ns'])} | {fmt(s['tns_ns'])} | "
                 f"{fmt(s['cml_slack_ns']) if s['cml_slack_ns'] is not None else 'no CML nets'} |")
    L += ["", "Limits (OpenSTA report_check_types at each corner: the worst pin of each kind and the number of pins "
          "past their limit; a corner with such a pin is a row of `make unmet`):", "",
          "| corner | kind | unit | worst pin | value | its limit | slack | pins past the limit |",
          "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        s = res.get(f"sta_{corner}")
        for kind, title in LIMIT_KINDS.items():
            if not s:
                L.append(f"| {corner} | {title} | {LIMIT_UNITS[kind]} | not run | | | | |")
                continue
            v = s["limits"][kind]
            L.append(f"| {corner} | {title} | {LIMIT_UNITS[kind]} | {v['pin']} | {v['value']:g} | {v['limit']:g} | "
                     f"{v['slack']:g} | "
                     f"{len(v['violators'])} |")
    for corner in CORNERS:
        s = res.get(f"sta_{corner}")
        if s and s["no_liberty"]:
            L.append(f"\n{corner}: no Uxel Liberty for {', '.join(s['no_liberty'])}: timed as black boxes "
                     "(paths through them are not timed).")
        if s and s["cml_path"]:
            L.append(f"\n{corner}: worst path through the CML nets {s['cml_path']} (build/block/sta_{corner}/cml_path.rpt)")
        if s:
            for m in limit_misses(s["limits"]):
                L.append(f"\n{corner}: limit VIOLATED: {m} (row block.limits_{corner} of `make unmet`)")
        if s and s["setup_ns"] < 0:
            L.append(f"\n{corner}: setup VIOLATED by {fmt(-s['setup_ns'])} ns at {CLOCK_NS} ns: a launch flop, its "
                     "driver, the CML chain and a CML->CMOS converter do not fit in one cycle at this corner "
                     "(the path report lists each stage).")
    L += ["", "## Picture", "",
          "build/block/uxel_demo.png (generated, not committed): the routed block, kit layer colours; "
          "Uxel cells are the double-height (7.56 um) cells among the single-height kit rows; the "
          "TopMetal1/TopMetal2 power ring surrounds the core and feeds the Metal1 rails from both ends."]
    Path(path).write_text("\n".join(L) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m uxel.block")
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--exclude", nargs="*", default=[], help="cells to leave out (said in the report)")
    a = ap.parse_args(argv)
    try:
        res = run_flow(Path(a.out), exclude=a.exclude)
    except FlowError as e:
        print(f"block: FAIL {e}")
        return 1
    late = [c for c in CORNERS if res[f"sta_{c}"]["setup_ns"] < 0]
    print(f"block: {'PASS' if res['ok'] else 'FAIL: ' + '; '.join(res['why'])} (placement, route, fill, bias, DRC, "
          f"LVS, STA): DRC {res['drc_errors']} errors, LVS {'match' if res['lvs_ok'] else 'mismatch'}, setup WNS "
          + ", ".join(f"{c} {fmt(res[f'sta_{c}']['setup_ns'])} ns" for c in CORNERS) + f" at {CLOCK_NS} ns"
          + (f" (setup VIOLATED at {', '.join(late)})" if late else "")
          + "".join(f"; {c} limits VIOLATED: {'; '.join(limit_misses(res[f'sta_{c}']['limits']))}"
                    for c in CORNERS if limit_misses(res[f"sta_{c}"]["limits"]))
          + f"; report {page_path(a.out)}")
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
