"""The demonstration block's constraints (block/constraints.toml) against what its flow used, and the limits that
OpenSTA judges.

- The block (the suite's own run, build/block): its SDC line by line, its derates and limits, and the OpenRCX
  ruleset and SPEF of each timed corner, each against constraints.toml read here with tomllib (not through
  uxel.constraints); each corner's SPEF extracted again from the block's database with that corner's ruleset.
- Small netlists of kit cells timed by block/sta.tcl and read by uxel/block.py (block.run_sta), with the block's
  own SDC: for each kind of limit (fanout, capacitance, transition) a case just inside it that passes, one just
  past it that fails, and one where one driver of three is just past while the other two pass; the load of the
  capacitance and transition cases comes from this file's own interpolation of the kit's Liberty tables.
- The limits report and the STA log garbled, cut or missing fail with the file named; the worst pin of a kind
  is the least slack, on unequal inputs in both orders.
"""
import bisect
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from uxel import block, constraints, tech, unmet
from uxel import lef as leflib
from uxel.tech import FlowError

ROOT = Path(__file__).resolve().parent.parent
SPEC = tomllib.loads((ROOT / "block" / "constraints.toml").read_text())
LIMITS = SPEC["limits"]
KIT_LIB = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}


def kit_lib(corner):
    return tech.pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIB[corner]


# ---- the block ------------------------------------------------------------------------------------------

def _sdc_commands(path):
    """[(command, [words])] of an SDC file, one command a line; a line that is not one is an error here."""
    cmds = []
    for ln in Path(path).read_text().splitlines():
        if ln.strip():
            w = ln.split()
            cmds.append((w[0], w[1:]))
    return cmds


def test_the_block_sdc_is_the_spec(block_run):
    """Every command of the block's SDC, its value against constraints.toml: the clock, the port delays, the
    driving cell, the load, the three limits on the design and the two derates, and nothing else."""
    sdc = Path(block_run["out"]) / "uxel_demo.sdc"
    got = {}
    for cmd, w in _sdc_commands(sdc):
        text = " ".join(w)
        if cmd == "create_clock":
            m = re.fullmatch(r"-name clk -period (\S+) \[get_ports clk\]", text)
            got["period"] = float(m.group(1))
        elif cmd in ("set_input_delay", "set_output_delay"):
            m = re.fullmatch(r"(\S+) -clock clk \[get_ports \{?(.*?)\}?\]", text)
            got[cmd] = (float(m.group(1)), m.group(2))
        elif cmd == "set_driving_cell":
            m = re.fullmatch(r"-lib_cell (\S+) \[get_ports \{?(.*?)\}?\]", text)
            got[cmd] = (m.group(1), m.group(2))
        elif cmd == "set_load":
            m = re.fullmatch(r"(\S+) \[get_ports \{?(.*?)\}?\]", text)
            got[cmd] = (float(m.group(1)), m.group(2))
        elif cmd in ("set_max_fanout", "set_max_transition", "set_max_capacitance"):
            m = re.fullmatch(r"(\S+) \[current_design\]", text)
            got[cmd] = float(m.group(1))
        elif cmd == "set_timing_derate":
            m = re.fullmatch(r"-(early|late) (\S+)", text)
            got[f"derate_{m.group(1)}"] = float(m.group(2))
        else:
            pytest.fail(f"{sdc}: a command the spec does not state: {cmd} {text}")
    want = {"period": SPEC["clock"]["period_ns"],
            "set_input_delay": (SPEC["io"]["delay_ns"], "rst_n din[*]"),
            "set_output_delay": (SPEC["io"]["delay_ns"], "dout[*]"),
            "set_driving_cell": (SPEC["io"]["driving_cell"], "rst_n din[*]"),
            "set_load": (SPEC["io"]["load_pf"], "dout[*]"),
            "set_max_fanout": LIMITS["max_fanout"], "set_max_transition": LIMITS["max_transition_ns"],
            "set_max_capacitance": LIMITS["max_capacitance_pf"],
            "derate_early": SPEC["derate"]["early"], "derate_late": SPEC["derate"]["late"]}
    assert got == want, f"{sdc} against block/constraints.toml"



def test_opensta_read_the_sdc_without_a_warning(block_run):
    """A port pattern that matches nothing or a command OpenSTA ignores is a warning in its log."""
    for corner in SPEC["slack"]["corners"]:
        log = Path(block_run["out"]) / f"sta_{corner}" / "sta.log"
        warn = [ln for ln in log.read_text().splitlines() if re.match(r"\s*(Warning|Error)\b", ln)]
        assert not warn, f"{log}: {warn[:3]}"


def test_the_limits_in_force_are_the_spec(block_run):
    """The limit of each kind's worst pin at each corner: the spec's, or the pin's Liberty limit where that is
    tighter; the fanout limit is the spec's (the kit Liberty's default is the same 8)."""
    spec = {"max_slew": LIMITS["max_transition_ns"], "max_capacitance": LIMITS["max_capacitance_pf"],
            "max_fanout": LIMITS["max_fanout"]}
    for corner in SPEC["slack"]["corners"]:
        lim = block_run[f"sta_{corner}"]["limits"]
        assert set(lim) == set(spec), lim
        for kind, v in lim.items():
            assert v["limit"] <= spec[kind] + 1e-9, f"{corner} {kind}: {v}"
        assert lim["max_fanout"]["limit"] == spec["max_fanout"], lim["max_fanout"]


def _spef_caps(path):
    """{net: total capacitance} of a SPEF (its name map applied)."""
    text = Path(path).read_text()
    names = dict(re.findall(r"^\*(\d+) (\S+)", text.split("*PORTS")[0], re.M))
    return {names.get(k.lstrip("*"), k): float(c) for k, c in re.findall(r"^\*D_NET (\S+) (\S+)", text, re.M)}


def test_each_corner_is_timed_with_its_own_ruleset_and_spef(block_run, tmp_path):
    """Each corner's SPEF came from the ruleset constraints.toml [rc] names (OpenROAD's log), OpenSTA read that
    corner's own SPEF, and the block's database extracted again here with each ruleset gives the same SPEF.
    The two SPEFs differ, and the ss ruleset (the kit's max) gives more capacitance on every net."""
    out = Path(block_run["out"])
    rcdir = tech.pdk_root() / "ihp-sg13g2" / "libs.tech" / "librelane" / "openrcx"
    log = (out / "openroad.log").read_text()
    read = re.findall(r"Reading extraction model file (\S+)", log)
    corners = SPEC["slack"]["corners"]
    assert read == [str(rcdir / SPEC["rc"][c]) for c in corners], read
    script = ["read_db " + str(out / "uxel_demo.odb"), "define_process_corner -ext_model_index 0 X"]
    for c in corners:
        sta = (out / f"sta_{c}" / "sta.log").read_text()
        assert re.findall(r"^UXEL spef (\S+)", sta, re.M) == [str(out / f"uxel_demo_{c}.spef")], c
        script += [f"extract_parasitics -ext_model_file {rcdir / SPEC['rc'][c]}", f"write_spef {tmp_path / c}.spef"]
    (tmp_path / "rcx.tcl").write_text("\n".join(script) + "\n")
    r = subprocess.run([shutil.which("openroad"), "-no_init", "-no_splash", "-exit", str(tmp_path / "rcx.tcl")],
                       capture_output=True, text=True, timeout=300, env=tech.kit_env())
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    caps = {}
    for c in corners:
        caps[c] = _spef_caps(out / f"uxel_demo_{c}.spef")
        again = _spef_caps(tmp_path / f"{c}.spef")
        assert caps[c] and caps[c] == again, f"{c}: the block's SPEF is not its ruleset's extraction"
        assert block_run[f"sta_{c}"]["spef_pf"] == pytest.approx(sum(again.values()), rel=1e-9), c
    assert caps["tt"].keys() == caps["ss"].keys()
    less = [n for n in caps["tt"] if caps["ss"][n] <= caps["tt"][n]]
    assert not less, f"nets with no more capacitance at ss than at tt: {less[:5]}"


def _lef_directions(path):
    """{macro: {pin: DIRECTION}} of a LEF file (uxel.lef.parse)."""
    return {m: {p: d["direction"] for p, d in v["pins"].items()} for m, v in leflib.parse(path).items()}


def _net_loads(verilog, dirs):
    """{net: (drivers, loads)} of a flat structural Verilog netlist: an instance pin is a driver when its LEF
    direction is OUTPUT, a load when INPUT, both when INOUT; an input port drives its net, an output port loads
    it. An instance of a macro that no LEF holds, or a pin it lacks, is an error here."""
    text = Path(verilog).read_text()
    ports = {}
    for d, names in re.findall(r"^\s*(input|output|inout)\s+(?:\[(?:\d+):(?:\d+)\]\s+)?([^;]+);", text, re.M):
        for n in names.split(","):
            ports[n.strip()] = d
    nets = {}

    def add(net, drv, ld):
        d, l_ = nets.setdefault(net, ([], []))
        if drv:
            d.append(drv)
        if ld:
            l_.append(ld)
    for m in re.finditer(r"^\s*(\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        master, inst, body = m.groups()
        if master in ("module", "input", "output", "inout", "wire"):
            continue
        assert master in dirs, f"{verilog}: {master} ({inst}) in no LEF"
        for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body):
            net = net.strip()
            if not net or pin in ("VDD", "VSS"):
                continue
            d = dirs[master].get(pin)
            assert d, f"{verilog}: {master} has no LEF pin {pin}"
            add(net, f"{inst}/{pin}" if d in ("OUTPUT", "INOUT") else None, f"{inst}/{pin}" if d != "OUTPUT" else None)
    for net, (drv, lds) in nets.items():
        base = net.split("[")[0]
        if ports.get(base) in ("input", "inout"):
            drv.append(net)
        if ports.get(base) in ("output", "inout"):
            lds.append(net)
    return nets


def test_fanout_counted_here_is_opensta_s(block_run):
    """Every net of the routed block's netlist, its loads counted here from the LEF directions: the nets with
    more loads than [limits] max_fanout are exactly the nets of OpenSTA's fanout violators at each corner, each
    with that count, and OpenSTA's worst fanout is the greatest count here."""
    out = Path(block_run["out"])
    dirs = _lef_directions(tech.pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef")
    dirs.update(_lef_directions(out / "uxel.lef"))
    nets = _net_loads(out / "uxel_demo_final.v", dirs)
    driven = {drv: len(lds) - (drv in lds) for drv_list, lds in nets.values() for drv in drv_list}
    over = {d: n for d, n in driven.items() if n > LIMITS["max_fanout"]}
    assert driven, "no driven net read"
    for corner in SPEC["slack"]["corners"]:
        v = block_run[f"sta_{corner}"]["limits"]["max_fanout"]
        assert {p: int(val) for p, _lim, val, _s in v["violators"]} == over, corner
        assert v["value"] == max(driven.values()), f"{corner}: OpenSTA's worst fanout {v}, here {max(driven.values())}"


def test_every_driver_with_loads_is_annotated(block_run):
    """The drivers OpenSTA finds without parasitics are open outputs and supply ports, at every corner."""
    for corner in SPEC["slack"]["corners"]:
        s = block_run[f"sta_{corner}"]
        assert block.unannotated_loaded(s) == [], s["unannotated"]
        assert all(n == 0 for _k, _d, n in s["unannotated"])


# ---- small netlists through block/sta.tcl --------------------------------------------------------------

def _table(cell_grp, pin, related, name):
    """(index_1, index_2, values) of one timing table of a liberty-parser cell group."""
    for p in cell_grp.get_groups("pin"):
        if p.args[0] != pin:
            continue
        for t in p.get_groups("timing"):
            if str(t["related_pin"]).strip('"') != related:
                continue
            g = t.get_groups(name)[0]
            i1 = [float(x) for x in str(g["index_1"][0]).strip('"').split(",")]
            i2 = [float(x) for x in str(g["index_2"][0]).strip('"').split(",")]
            vals = [[float(x) for x in str(row).strip('"').split(",")] for row in g["values"]]
            return i1, i2, vals
    raise KeyError((pin, related, name))


def _interp(xs, x):
    """(i, f): the segment of xs holding x (the first or last one beyond the ends) and the fraction along it."""
    i = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    return i, (x - xs[i]) / (xs[i + 1] - xs[i])


def _lookup(tab, slew, cap):
    """Bilinear interpolation (linear extrapolation past the ends) of a Liberty table."""
    i1, i2, v = tab
    i, fi = _interp(i1, slew)
    j, fj = _interp(i2, cap)
    a = v[i][j] + fj * (v[i][j + 1] - v[i][j])
    b = v[i + 1][j] + fj * (v[i + 1][j + 1] - v[i + 1][j])
    return a + fi * (b - a)


class Kit:
    """The kit's Liberty at one corner, read with liberty-parser."""
    def __init__(self, corner):
        from liberty.parser import parse_liberty
        lib = parse_liberty(kit_lib(corner).read_text())
        self.cells = {c.args[0]: c for c in lib.get_groups("cell")}

    def cap(self, cell, pin):
        """The pin's capacitance for the max checks: the top of its rise and fall ranges where it has them."""
        for p in self.cells[cell].get_groups("pin"):
            if p.args[0] == pin:
                vals = [float(p["capacitance"])]
                for k in ("rise_capacitance_range", "fall_capacitance_range"):
                    if p[k] is not None:
                        vals.append(float(str(p[k][-1] if isinstance(p[k], list) else p[k]).strip("()").split(",")[-1]))
                return max(vals)
        raise KeyError((cell, pin))

    def out_slew(self, cell, a, z, slew_in, load):
        """(rise, fall) output transition of a positive-unate arc a -> z."""
        c = self.cells[cell]
        return (_lookup(_table(c, z, a, "rise_transition"), slew_in[0], load),
                _lookup(_table(c, z, a, "fall_transition"), slew_in[1], load))


@pytest.fixture(scope="module")
def kit():
    return Kit("tt")


DRIVER = SPEC["io"]["driving_cell"]


def _slew_at(kit, cell, wire):
    """The worst output transition of `cell` (A -> X) driven from an input port (the spec's driving cell, input
    transition 0) and loading `wire` pF of lumped wire and one sg13g2_inv_1 input."""
    s_in = kit.out_slew(DRIVER, "A", "X", (0.0, 0.0), kit.cap(cell, "A"))
    return max(kit.out_slew(cell, "A", "X", s_in, wire + kit.cap("sg13g2_inv_1", "A")))


def _wire_for_slew(kit, cell, slew):
    lo, hi = 0.0, 0.3
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if _slew_at(kit, cell, mid) < slew else (lo, mid)
    return (lo + hi) / 2


HEAD = """*SPEF "IEEE 1481-1998"
*DESIGN "uxel_demo"
*DATE "-"
*VENDOR "-"
*PROGRAM "tests/test_constraints.py"
*VERSION "-"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""


def _design(out, drivers, corner="tt", spef_skip=()):
    """A netlist uxel_demo of kit cells in out/, its SDC (the block's, from constraints.toml) and its SPEF;
    drivers: [(kind, value)], one per input port din[k]:
      ("fanout", n): din[k] drives n sg13g2_inv_1 inputs itself;
      ("buf_16" or "buf_1", wire): din[k] -> that kit buffer -> `wire` pF of lumped wire and one sg13g2_inv_1.
    spef_skip: nets left out of the SPEF. Then block/sta.tcl at `corner`, read by block.run_sta."""
    out.mkdir(parents=True, exist_ok=True)
    k_in = len(drivers)
    L = ["module uxel_demo (clk, rst_n, din, dout);", "  input clk, rst_n;", f"  input [{k_in - 1}:0] din;",
         "  output [0:0] dout;", "  sg13g2_inv_1 u_out (.A(rst_n), .Y(dout[0]));"]
    # (net, driver node, load nodes, wire pF); a node "*P name" is a port, "*I inst:pin" an instance pin
    nets = [("rst_n", "*P rst_n I", ["*I u_out:A I"], 0.001), ("dout[0]", "*I u_out:Y O", ["*P dout[0] O"], 0.001)]
    for k, (kind, v) in enumerate(drivers):
        if kind == "fanout":
            L += [f"  sg13g2_inv_1 l{k}_{i} (.A(din[{k}]), .Y());" for i in range(v)]
            nets.append((f"din[{k}]", f"*P din[{k}] I", [f"*I l{k}_{i}:A I" for i in range(v)], 0.001))
        else:
            L += [f"  wire n{k};", f"  sg13g2_{kind} d{k} (.A(din[{k}]), .X(n{k}));",
                  f"  sg13g2_inv_1 l{k} (.A(n{k}), .Y());"]
            nets.append((f"din[{k}]", f"*P din[{k}] I", [f"*I d{k}:A I"], 0.0))
            nets.append((f"n{k}", f"*I d{k}:X O", [f"*I l{k}:A I"], v))
    L.append("endmodule")
    (out / "uxel_demo_final.v").write_text("\n".join(L) + "\n")
    block.write_sdc(out, {"n_launch": 1, "n_capture": 1})
    S = [HEAD]
    for n, drv, loads, c in nets:
        if n in spef_skip:
            continue
        node = drv.split()[1]
        S += [f"*D_NET {n} {c:.6f}", "*CONN", drv] + loads + ["*CAP", f"1 {node} {c:.6f}", "*RES"]
        S += [f"{i} {node} {ld.split()[1]} 0.001" for i, ld in enumerate(loads, 1)] + ["*END", ""]
    block.spef_path(out, corner).write_text("\n".join(S) + "\n")
    return block.run_sta(out, corner, [], tech.kit_env(), [])


def _violators(r, kind):
    return [p for p, *_ in r["limits"][kind]["violators"]]


def _others_clean(r, kind):
    return {k: len(v["violators"]) for k, v in r["limits"].items() if k != kind and v["violators"]}


FAN = LIMITS["max_fanout"]


@pytest.mark.parametrize("n,past", [(FAN, False), (FAN + 1, True)])
def test_fanout_just_inside_passes_just_past_fails(tmp_path, n, past):
    r = _design(tmp_path, [("fanout", n)])
    assert _violators(r, "max_fanout") == (["din[0]"] if past else []), r["limits"]["max_fanout"]
    assert r["limits"]["max_fanout"]["value"] == n
    assert _others_clean(r, "max_fanout") == {}
    assert bool(block.limit_misses(r["limits"])) == past


def test_fanout_one_port_of_three_just_past(tmp_path):
    r = _design(tmp_path, [("fanout", FAN), ("fanout", FAN + 1), ("fanout", FAN - 1)])
    assert _violators(r, "max_fanout") == ["din[1]"], r["limits"]["max_fanout"]
    assert r["limits"]["max_fanout"]["pin"] == "din[1]"


CAP = LIMITS["max_capacitance_pf"]
STEP_PF = 0.002       # a hundredth of a 0.3 pF limit, well above the report's 0.0001 pF


def _wire_for_cap(kit, total):
    return total - kit.cap("sg13g2_inv_1", "A")


@pytest.mark.parametrize("sign", [-1, 1])
def test_capacitance_just_inside_passes_just_past_fails(tmp_path, kit, sign):
    """sg13g2_buf_16 (its own limit 4.8 pF) on CAP -/+ 2 fF: the spec's limit decides."""
    r = _design(tmp_path, [("buf_16", _wire_for_cap(kit, CAP + sign * STEP_PF))])
    v = r["limits"]["max_capacitance"]
    assert v["pin"] == "d0/X" and v["limit"] == pytest.approx(CAP), v
    assert v["value"] == pytest.approx(CAP + sign * STEP_PF, abs=2e-4), v
    assert _violators(r, "max_capacitance") == (["d0/X"] if sign > 0 else []), v
    assert _others_clean(r, "max_capacitance") == {}


def test_capacitance_one_driver_of_three_just_past(tmp_path, kit):
    r = _design(tmp_path, [("buf_16", _wire_for_cap(kit, CAP - STEP_PF)), ("buf_16", _wire_for_cap(kit, CAP + STEP_PF)),
                           ("buf_16", _wire_for_cap(kit, CAP - 2 * STEP_PF))])
    assert _violators(r, "max_capacitance") == ["d1/X"], r["limits"]["max_capacitance"]


SLEW = LIMITS["max_transition_ns"]
SLEW_STEP = 0.01      # 2 % of the 0.5 ns limit


def test_the_slew_reported_is_the_kit_table(tmp_path, kit):
    """OpenSTA's transition at sg13g2_buf_1's output and this file's interpolation of the kit's tables agree
    within 0.5 %: the cases below move across the limit by 2 %."""
    wire = _wire_for_slew(kit, "sg13g2_buf_1", SLEW)
    r = _design(tmp_path, [("buf_1", wire)])
    v = r["limits"]["max_slew"]
    assert v["pin"] in ("d0/X", "l0/A"), v
    assert v["value"] == pytest.approx(SLEW, rel=0.005), v


@pytest.mark.parametrize("sign", [-1, 1])
def test_transition_just_inside_passes_just_past_fails(tmp_path, kit, sign):
    wire = _wire_for_slew(kit, "sg13g2_buf_1", SLEW + sign * SLEW_STEP)
    assert wire + kit.cap("sg13g2_inv_1", "A") < CAP
    r = _design(tmp_path, [("buf_1", wire)])
    assert bool(_violators(r, "max_slew")) == (sign > 0), r["limits"]["max_slew"]
    assert _others_clean(r, "max_slew") == {}


def test_transition_one_driver_of_three_just_past(tmp_path, kit):
    w = [_wire_for_slew(kit, "sg13g2_buf_1", SLEW + s * SLEW_STEP) for s in (-1, 1, -2)]
    r = _design(tmp_path, [("buf_1", x) for x in w])
    assert set(_violators(r, "max_slew")) <= {"d1/X", "l1/A"} and _violators(r, "max_slew"), r["limits"]["max_slew"]


def test_one_corner_past_the_other_inside(tmp_path, kit):
    """The capacitance just past at tt and just inside at ss: the unmet list holds tt's row only, and the block's
    page names that corner."""
    res = {"constraints": {k: v for k, v in constraints.load().items() if k != "path"}}
    res["sta_tt"] = _design(tmp_path / "tt", [("buf_16", _wire_for_cap(kit, CAP + STEP_PF))], "tt")
    ss = Kit("ss")
    res["sta_ss"] = _design(tmp_path / "ss", [("buf_16", CAP - STEP_PF - ss.cap("sg13g2_inv_1", "A"))], "ss")
    c = constraints.load()
    rows = {corner: unmet._limits_row(c, res, "result.json", corner) for corner in ("tt", "ss")}
    assert not rows["tt"].met and "d0/X" in rows["tt"].measured, rows["tt"]
    assert rows["ss"].met and rows["ss"].measured == "0 violations", rows["ss"]


def test_a_loaded_driver_without_parasitics_fails(tmp_path, kit):
    """A net left out of the SPEF: its driver has a load and no parasitics, and the verdict names it."""
    r = _design(tmp_path, [("buf_16", 0.01), ("buf_16", 0.01)], spef_skip=("n1",))
    assert block.unannotated_loaded(r) == ["d1/X (1 loads)"], r["unannotated"]


# ---- the reports garbled -------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def reports(tmp_path_factory):
    """A small design's STA folder, with one violator of each kind (fanout, capacitance, transition)."""
    out = tmp_path_factory.mktemp("limits")
    k = Kit("tt")
    r = _design(out, [("fanout", FAN + 1), ("buf_16", _wire_for_cap(k, CAP + STEP_PF)),
                      ("buf_1", _wire_for_slew(k, "sg13g2_buf_1", SLEW + SLEW_STEP))])
    return out / "sta_tt", r


def _copy(reports, tmp_path):
    d, r = reports
    shutil.copytree(d, tmp_path / "sta")
    return tmp_path / "sta", r


def test_the_reports_read(reports):
    d, r = reports
    lim = block.parse_limits(d / "limits.rpt", d / "violators.rpt", r["violations"])
    assert all(v["violators"] for v in lim.values()), lim


GARBLE = {
    "section missing": lambda t: re.sub(r"max capacitance\n.*?\n\n", "", t, count=1, flags=re.S),
    "cut in a row": lambda t: t[:t.rindex("(")],
    "cut after a heading": lambda t: t[:t.index("max fanout") + len("max fanout\n")],
    "empty": lambda t: "",
    "a row unread": lambda t: re.sub(r"(\n)(\S+)(\s+\S+\s+\S+\s+\S+\s+\()", r"\1\2 extra\3", t, count=1),
    "slack not limit less value": lambda t: re.sub(r"(\s)(-?\d+\.\d+)( \((?:MET|VIOLATED)\))",
                                                   lambda m: f"{m.group(1)}{float(m.group(2)) + 0.5:.4f}{m.group(3)}",
                                                   t, count=1),
    "sign against its tag": lambda t: t.replace("(VIOLATED)", "(MET)", 1),
    "section twice": lambda t: t + "\n" + t[:t.index("\n\n", t.index("----")) + 1],
}


@pytest.mark.parametrize("case", sorted(GARBLE))
@pytest.mark.parametrize("which", ["limits.rpt", "violators.rpt"])
def test_a_garbled_limits_report_is_an_error(reports, tmp_path, case, which):
    d, r = _copy(reports, tmp_path)
    f = d / which
    new = GARBLE[case](f.read_text())
    assert new != f.read_text(), case
    f.write_text(new)
    with pytest.raises(FlowError) as e:
        block.parse_limits(d / "limits.rpt", d / "violators.rpt", r["violations"])
    assert which in str(e.value), str(e.value)


@pytest.mark.parametrize("which", ["limits.rpt", "violators.rpt"])
def test_a_missing_limits_report_is_an_error(reports, tmp_path, which):
    d, r = _copy(reports, tmp_path)
    (d / which).unlink()
    with pytest.raises(FlowError, match=which):
        block.parse_limits(d / "limits.rpt", d / "violators.rpt", r["violations"])


@pytest.mark.parametrize("kind", sorted(constraints.LIMIT_KINDS))
def test_a_count_that_disagrees_with_the_violators_is_an_error(reports, kind):
    d, r = reports
    counts = dict(r["violations"], **{kind: r["violations"][kind] + 1})
    with pytest.raises(FlowError, match="violators.rpt"):
        block.parse_limits(d / "limits.rpt", d / "violators.rpt", counts)


def _two_violators(tmp_path, order, worst):
    """A max capacitance report with two violators (slack -0.1 and -0.3) in `order`, the worst pin `worst`."""
    rows = {"a/X": "a/X 0.3000 0.4000 -0.1000 (VIOLATED)", "b/X": "b/X 0.3000 0.6000 -0.3000 (VIOLATED)"}
    head = "Pin Limit Cap Slack\n----------\n"
    ok = {"max slew": "p/A 0.5000 0.1000 0.4000 (MET)", "max fanout": "q 8 2 6 (MET)"}
    (tmp_path / "limits.rpt").write_text("".join(f"{k}\n\n{head}{v}\n\n" for k, v in ok.items())
                                         + f"max capacitance\n\n{head}{rows[worst]}\n")
    (tmp_path / "violators.rpt").write_text(f"max capacitance\n\n{head}" + "\n".join(rows[p] for p in order) + "\n")
    return block.parse_limits(tmp_path / "limits.rpt", tmp_path / "violators.rpt",
                              {"max_slew": 0, "max_fanout": 0, "max_capacitance": 2})


@pytest.mark.parametrize("order", [("a/X", "b/X"), ("b/X", "a/X")])
def test_the_worst_pin_is_the_least_slack_in_both_orders(tmp_path, order):
    v = _two_violators(tmp_path, order, "b/X")["max_capacitance"]
    assert v["pin"] == "b/X" and v["slack"] == -0.3 and len(v["violators"]) == 2, v
    with pytest.raises(FlowError, match="worst slack"):
        _two_violators(tmp_path, order, "a/X")


def test_fanout_slack_left_blank_reads_as_limit_less_fanout(tmp_path):
    """OpenSTA prints a fanout slack of -1 as blank; only the fanout section may leave it out."""
    head = "Pin Limit X Slack\n----------\n"
    (tmp_path / "limits.rpt").write_text(f"max slew\n\n{head}p/A 0.5000 0.1000 0.4000 (MET)\n\n"
                                         f"max capacitance\n\n{head}p/X 0.3000 0.1000 0.2000 (MET)\n\n"
                                         f"max fanout\n\n{head}q 8 9 (VIOLATED)\n")
    (tmp_path / "violators.rpt").write_text(f"max fanout\n\n{head}q 8 9 (VIOLATED)\n")
    v = block.parse_limits(tmp_path / "limits.rpt", tmp_path / "violators.rpt",
                           {"max_slew": 0, "max_capacitance": 0, "max_fanout": 1})
    assert v["max_fanout"]["slack"] == -1 and v["max_fanout"]["violators"] == [["q", 8, 9, -1]]
    (tmp_path / "limits.rpt").write_text((tmp_path / "limits.rpt").read_text().replace("0.1000 0.2000", "0.1000"))
    with pytest.raises(FlowError, match="cannot read"):
        block.parse_limits(tmp_path / "limits.rpt", tmp_path / "violators.rpt",
                           {"max_slew": 0, "max_capacitance": 0, "max_fanout": 1})


STA_CUTS = {
    "no spef line": lambda t: re.sub(r"^UXEL spef .*\n", "", t, flags=re.M),
    "a violation count missing": lambda t: re.sub(r"^UXEL violations max_fanout .*\n", "", t, flags=re.M),
    "a violation count unread": lambda t: re.sub(r"^(UXEL violations max_slew) \d+", r"\1 many", t, flags=re.M),
    "annotation count missing": lambda t: re.sub(r"^UXEL unannotated \d+\n", "", t, flags=re.M),
    "a driver more than counted": lambda t: t + "UXEL unannotated_driver unannotated x/Y 0\n",
    "a driver line unread": lambda t: t + "UXEL unannotated_driver sometimes x/Y 0\n",
}


@pytest.mark.parametrize("case", sorted(STA_CUTS))
def test_a_garbled_sta_log_is_an_error(reports, tmp_path, case):
    d, _r = _copy(reports, tmp_path)
    spef = reports[0].parent / "uxel_demo_tt.spef"       # the SPEF the log names, in the fixture's folder
    log = d / "sta.log"
    block.parse_sta_log(log, [], d / "cml_path.rpt", spef)
    new = STA_CUTS[case](log.read_text())
    assert new != log.read_text(), case
    log.write_text(new)
    with pytest.raises(FlowError, match="sta.log"):
        block.parse_sta_log(log, [], d / "cml_path.rpt", spef)


def test_the_sta_log_read_another_corner_spef_is_an_error(reports):
    d, _r = reports
    block.parse_sta_log(d / "sta.log", [], d / "cml_path.rpt", d.parent / "uxel_demo_tt.spef")
    with pytest.raises(FlowError, match="this corner's SPEF"):
        block.parse_sta_log(d / "sta.log", [], d / "cml_path.rpt", d.parent / "uxel_demo_ss.spef")
