"""The kit columns of the library overview (docs/README.md): the kit cell's delay is read from the kit's typical
Liberty at the load the Uxel delays beside it were measured into, interpolated in the kit's own table.

- uxel/overview.py's reading on hand-written Liberty files (tests/cases/kit_figures/): the load between two
  indices (the index nearest it and the largest slew's row give other figures), either axis order, fF/ps units,
  the worst of rise and fall and of two arcs in both orders, loads just inside and just past each end of a table,
  and garbled units, templates, indices and values, which stop with the file named;
- the load column: each CMOS row's [bench] cload_ff and the capacitor in uxel/sim.py's deck, each CML row's load
  cell in the deck and its AP/AN capacitance read from the Uxel typical Liberty by a regular expression here;
- the page's kit delays against OpenSTA's delay calculation of the same kit Liberty (report_dcalc, the cell
  driving the row's load from the table's smallest slew): within 0.15 ps, and away from the smaller edge;
- the page's kit delays against ngspice runs of the kit cells' spice netlist (sg13g2_stdcell.spice, no layout
  parasitics) at the row's load, written here: each arc's input ramped, the other inputs held, worst edge.
"""
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from uxel import overview, sim, spec, tech
from uxel.tech import FlowError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "kit_figures"
AXES = CASES / "kit_axes.lib"
PAGE = ROOT / "docs" / "README.md"
KIT_HEAD = "kit delay ps (typ, same load)"


# ---- the reading, on hand-written tables --------------------------------------------------------------------

def _delay(lib, load_pf, name="k_buf"):
    return overview.kit_delay(name, overview.kit_facts({name}, lib)[name][1], load_pf)


@pytest.mark.parametrize("lib", ["kit_axes.lib", "kit_axes_loadfirst.lib", "kit_axes_ffps.lib"])
@pytest.mark.parametrize("load_ff,want", [
    (10.0, 68.0),     # rise 50 + 9/20 * 40 above fall 40 + 9/20 * 60 = 67: nearest index gives 50, largest slew 88
    (21.0, 100.0),    # on an index: the fall (100) above the rise (90)
    (26.0, 105.0),    # fall 100 + 5/20 * 20 above rise 90 + 5/20 * 40 = 100
])
def test_kit_delay_is_interpolated_at_the_load(lib, load_ff, want):
    assert _delay(CASES / lib, load_ff * 1e-3) == pytest.approx(want)


def test_kit_delay_takes_the_smallest_slew_row_and_says_it():
    facts = overview.kit_facts({"k_buf", "k_fill"}, AXES)
    assert facts["k_fill"] == (1.5, [])
    arcs = facts["k_buf"][1]
    assert [(a.related, a.kind, a.slew_ps) for a in arcs] == [("A->X", "cell_rise", 20.0), ("A->X", "cell_fall", 20.0)]
    assert arcs[0].loads_pf == pytest.approx([0.001, 0.021, 0.041])
    assert arcs[0].delays_ps == pytest.approx([50, 90, 130])
    assert {a.lib for a in arcs} == {str(AXES)}
    words = overview.kit_words(facts)
    assert "smallest input slew (20 ps, 20-80 %" in words and "30 ps ramps take 18 ps" in words


@pytest.mark.parametrize("libs", [[], ["a.lib", "b.lib"]])
def test_the_page_sentence_of_no_liberty_or_two_stops(libs):
    """kit_words reads the slew thresholds from the one Liberty the arcs came from: none, or two, stops it."""
    A = overview.KitArc
    kit = {f"k{i}": (1.0, [A("A->X", "cell_rise", 20.0, [0.001, 0.021], [50.0, 90.0], x)]) for i, x in enumerate(libs)}
    with pytest.raises(FlowError) as e:
        overview.kit_words(kit)
    assert e.value.cause == "the kit delays are not read from one Liberty", str(e.value)


@pytest.mark.parametrize("order", [1, -1])
def test_kit_delay_is_the_largest_of_arcs_and_edges_in_either_order(order):
    A = overview.KitArc
    arcs = [A("A->X", "cell_rise", 20.0, [0.001, 0.021], [50.0, 90.0], "k.lib"),
            A("A->X", "cell_fall", 20.0, [0.001, 0.021], [40.0, 100.0], "k.lib"),
            A("B->X", "cell_rise", 20.0, [0.001, 0.021], [70.0, 80.0], "k.lib")][::order]
    assert overview.kit_delay("k", arcs, 0.001) == 70.0          # B's rise
    assert overview.kit_delay("k", arcs, 0.021) == 100.0         # A's fall
    assert overview.kit_delay("k", arcs, 0.011) == pytest.approx(75.0)   # B 75, A rise 70, A fall 70
    # one arc of three whose table stops short of the load
    short = arcs[:2] + [A("B->X", "cell_fall", 20.0, [0.001, 0.0109], [60.0, 70.0], "k.lib")]
    with pytest.raises(FlowError) as e:
        overview.kit_delay("k", short[::order], 0.011)
    assert e.value.cause == "cell_fall of B->X: load 11 fF outside its table's 1..10.9 fF", e.value.cause


@pytest.mark.parametrize("load_ff,inside", [(0.999, False), (1.001, True), (40.999, True), (41.001, False)])
def test_a_load_past_either_end_of_the_table_stops(load_ff, inside):
    if inside:
        assert 49.9 < _delay(AXES, load_ff * 1e-3) < 130.1
        return
    with pytest.raises(FlowError) as e:
        _delay(AXES, load_ff * 1e-3)
    assert e.value.path == str(AXES) and "outside its table's 1..41 fF" in e.value.cause, str(e.value)


@pytest.mark.parametrize("damage,pattern,repl,cause", [
    ("no load unit", r"  capacitive_load_unit \(1,pf\);\n", "", "no capacitive_load_unit"),
    ("no time unit", r'  time_unit : "1ns";\n', "", "no time_unit"),
    ("an unknown time unit", r'"1ns"', '"1parsec"', "time_unit"),
    ("template not there", r"lu_table_template \(T2x3\)", "lu_table_template (T9x9)", "not in the Liberty"),
    ("no load axis", r"variable_2 : total_output_net_capacitance", "variable_2 : related_pin_transition",
     "no delay at a load"),
    ("a values row lost", r', "0\.070, 0\.110, 0\.150"', "", "values are 1 x [3], its indices 2 x 3"),
    ("a short values row", r'"0\.070, 0\.110, 0\.150"', '"0.070, 0.110"', "values not read"),
    ("an index out of order", r'index_2 \("0\.001, 0\.021, 0\.041"\);\n          values',
     'index_2 ("0.001, 0.041, 0.021");\n          values', "not in rising order"),
    ("a value not a number", r"0\.130", "fast", "values not read"),
    ("an index not a number", r'index_1 \("0\.02, 0\.1"\);\n    index_2', 'index_1 ("0.02, fast");\n    index_2',
     "index_1 not read"),
    ("no area", r"    area : 7\.5;\n", "", "area not a list of numbers"),
    ("tables lost", r"cell_(rise|fall) \(T2x3\) \{.*?\n        \}\n", "", "no cell_rise/cell_fall table read"),
])
def test_a_kit_liberty_not_read_stops_with_the_file_named(tmp_path, damage, pattern, repl, cause):
    text = AXES.read_text()
    bad = re.sub(pattern, repl, text, count=0 if damage == "tables lost" else 1, flags=re.S)
    assert bad != text, damage
    lib = tmp_path / "garbled.lib"
    lib.write_text(bad)
    with pytest.raises(FlowError) as e:
        overview.kit_facts({"k_buf"}, lib)
    assert e.value.path == str(lib) and cause in e.value.cause, (damage, str(e.value))


# ---- the load column ----------------------------------------------------------------------------------------

def _cml(out, bench):
    return {"kind": "cml", "pins": {"cml_in": [], "cmos_in": ["A"], "cml_out": out.get("cml", []),
                                    "cmos_out": out.get("cmos", [])}, "bench": bench}


@pytest.mark.parametrize("ap,an", [(0.005, 0.006), (0.006, 0.005)])
def test_the_load_is_the_larger_input_of_the_cml_load_cell_in_either_order(ap, an):
    caps = ({("L", "AP"): ap, ("L", "AN"): an}, Path("x.lib"))
    assert overview.bench_load("c", _cml({"cml": ["Z"]}, {"load": "L"}), caps) == (0.006, "6.0 (L input)")


@pytest.mark.parametrize("cload,want", [(3.0, 0.006), (20.0, 0.02)])
def test_a_cell_with_both_output_kinds_takes_the_larger_load(cload, want):
    caps = ({("L", "AP"): 0.006, ("L", "AN"): 0.006}, Path("x.lib"))
    got = overview.bench_load("c", _cml({"cml": ["Z"], "cmos": ["Y"]}, {"load": "L", "cload_ff": cload}), caps)
    assert got[0] == pytest.approx(want)


def test_a_cmos_load_is_the_bench_capacitor_or_its_default():
    assert overview.bench_load("c", _cml({"cmos": ["Z"]}, {"cload_ff": 20}), ({}, None)) == (0.02, "20.0")
    assert overview.bench_load("c", _cml({"cmos": ["Z"]}, {}), ({}, None))[0] == pytest.approx(sim.CLOAD * 1e12)
    assert overview.bench_load("c", {"kind": "family", "pins": {}}, ({}, None)) is None


def test_a_cml_load_without_its_capacitance_stops(tmp_path):
    with pytest.raises(FlowError) as e:
        overview.bench_load("c", _cml({"cml": ["Z"]}, {"load": "L"}), ({("L", "AP"): 0.005}, Path("u.lib")))
    assert e.value.path == "u.lib" and "no capacitance on ['AN']" in e.value.cause
    with pytest.raises(FlowError) as e:
        overview.pin_caps(tmp_path / "none.lib")
    assert "no Uxel typical Liberty" in e.value.cause


@pytest.mark.parametrize("cap,unit", [("0.0052", "(1,pf)"), ("5.2", "(1,ff)"), ("fast", "(1,pf)"), ("0.0052", "")])
def test_the_load_cells_capacitance_read_or_stopped(tmp_path, cap, unit):
    lib = tmp_path / "u.lib"
    lib.write_text("library (u) {\n" + (f"  capacitive_load_unit {unit};\n" if unit else "") +
                   f"  cell (L) {{\n    pin (AP) {{\n      capacitance : {cap};\n    }}\n  }}\n}}\n")
    if cap == "fast" or not unit:
        with pytest.raises(FlowError) as e:
            overview.pin_caps(lib)
        assert e.value.path == str(lib) and ("capacitance not a list" in e.value.cause or "no capacitive" in
                                             e.value.cause), str(e.value)
        return
    table, _ = overview.pin_caps(lib)
    assert table == {("L", "AP"): pytest.approx(0.0052)}


def test_a_kit_row_without_a_load_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    kit = {"sg13g2_buf_1": (7.26, [overview.KitArc("A->X", "cell_rise", 18.6, [0.001, 0.021], [50.0, 90.0], "k.lib")])}
    with pytest.raises(FlowError) as e:
        overview.row("uxel_cml2c_1", spec.load("uxel_cml2c_1"), {}, tmp_path / "status.json", kit, None)
    assert "no bench load" in e.value.cause


# ---- the page's figures -----------------------------------------------------------------------------------

def _page_rows():
    """{cell: {column: text}} of the overview's main table; its header must hold the kit delay column."""
    lines = [ln for ln in PAGE.read_text().splitlines() if ln.startswith("| ")]
    head = [x.strip() for x in lines[0].strip("|").split("|")]
    assert KIT_HEAD in head and "load fF" in head, head
    out = {}
    for ln in lines[1:]:
        cols = [x.strip() for x in ln.strip("|").split("|")]
        if len(cols) == len(head) and cols[0].startswith("uxel_"):
            out[cols[0]] = dict(zip(head, cols))
    return out


@pytest.fixture(scope="module")
def page():
    """[(Uxel cell, kit cell, load pF, page's kit delay ps)] for every row with a kit delay."""
    rows, caps, got = _page_rows(), overview.pin_caps(), []
    assert set(rows) == set(tech.cell_names()), "the page's rows are not the library's cells"
    for c, r in sorted(rows.items()):
        if r[KIT_HEAD] != "-":
            load = overview.bench_load(c, spec.load(c), caps)
            assert r["load fF"].split()[0] == f"{load[0] * 1e3:.1f}", (c, r["load fF"])
            got.append((c, r["kit cell"], load[0], float(r[KIT_HEAD])))
    assert {k for _, k, _, _ in got} == {"sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_mux2_2"}, got
    return got


def _liberty_cap(lib, cell, pin):
    """A pin's capacitance in a Liberty, read here with a regular expression (not liberty-parser)."""
    body = re.search(r"\bcell \(\"?%s\"?\) \{(.*?)\n  \}" % cell, lib.read_text(), re.S).group(1)
    return float(re.search(r"pin \(\"?%s\"?\) \{[^}]*?capacitance : ([0-9.eE+-]+);" % pin, body, re.S).group(1))


def test_the_load_column_is_what_the_bench_drives(results, page):
    """The load each row names is the one uxel/sim.py's deck puts on the cell's outputs (on the extractions
    the build left)."""
    ulib = ROOT / "lib" / "uxel_typ_1p20V_25C.lib"
    for c, _, load, _ in page:
        s = spec.load(c)
        ld = s.get("bench", {}).get("load", "self")
        ld = c if ld == "self" else ld
        pex, load_pex = (tech.BUILD / x / "pex" / f"{x}.pex.spice" for x in (c, ld))
        text, _ = sim.deck(c, s, pex, "tt", load_pex)
        if s["pins"]["cmos_out"]:
            want = tomllib.loads((ROOT / "cells" / c / "spec.toml").read_text())["bench"]["cload_ff"] * 1e-3
            caps = [float(v) for v in re.findall(r"^CL\S+ \S+ 0 (\S+)$", text, re.M)]
            assert caps and all(x * 1e12 == pytest.approx(want) for x in caps) and load == pytest.approx(want), c
        else:
            cells = set(re.findall(r"^XLOAD\S+ .* (\S+)$", text, re.M))
            assert len(cells) == 1, (c, cells)
            ld = cells.pop()
            want = max(_liberty_cap(ulib, ld, "AP"), _liberty_cap(ulib, ld, "AN"))
            assert load == pytest.approx(want), (c, ld, load, want)


def _kit_slew():
    """The kit typical Liberty's smallest input-slew index (ps), read here with a regular expression: its
    delay templates' first index_1 value (ns), the same in every one."""
    text = overview.kit_lib().read_text()
    firsts = {float(x) for x in re.findall(r'variable_1 : input_net_transition;.*?index_1 \("([0-9.]+),', text, re.S)}
    assert len(firsts) == 1, firsts
    return firsts.pop() * 1e3


def _sta_delays(tmp_path, page):
    """{(Uxel cell, related pin): [every Delay OpenSTA's report_dcalc prints]} for each row's kit cell driving
    the row's load from ports with the kit table's smallest input slew."""
    lib = overview.kit_lib()
    slew = _kit_slew()
    v, tcl = ["module top ();"], [f"read_liberty {lib}", "read_verilog top.v", "link_design top",
                                  f"set_input_transition {slew / 1e3} [all_inputs]"]
    ports = []
    for i, (c, k, load, _) in enumerate(page):
        ins = KIT_ARCS[k][0]
        conn = [f".{p}(i{i}_{p})" for p in ins] + [f".X(o{i})"]
        ports += [f"i{i}_{p}" for p in ins] + [f"o{i}"]
        v += [f"input {', '.join(f'i{i}_{p}' for p in ins)};", f"output o{i};", f"{k} u{i} ({', '.join(conn)});"]
        tcl.append(f"set_load {load} [get_ports o{i}]")
        for p in ins:
            tcl += [f'puts "ARC {c} {p}"', f"report_dcalc -from u{i}/{p} -to u{i}/X -digits 5"]
    v[0] = f"module top ({', '.join(ports)});"
    (tmp_path / "top.v").write_text("\n".join(v + ["endmodule"]) + "\n")
    (tmp_path / "run.tcl").write_text("\n".join(tcl + ["exit"]) + "\n")
    r = subprocess.run([tech.tool("sta"), "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    out, key = {}, None
    for ln in r.stdout.splitlines():
        m = re.match(r"ARC (\S+) (\S+)$", ln)
        if m:
            key = (m.group(1), m.group(2))
            out[key] = []
        m = re.match(r"Delay = ([0-9.]+)$", ln.strip())
        if m:
            assert key, ln
            out[key].append(float(m.group(1)) * 1e3)
    return out


def test_the_page_kit_delays_are_openstas(tmp_path, page):
    """OpenSTA interpolates the same kit tables at the row's load and slew: the page holds its largest delay
    over the cell's arcs to 0.15 ps (the page's 0.1 ps rounding), and is away from its smallest."""
    got = _sta_delays(tmp_path, page)
    for c, k, load, fig in page:
        ds = [d for p in KIT_ARCS[k][0] for d in got[(c, p)]]
        assert len(ds) >= 2 * len(KIT_ARCS[k][0]), (c, ds)
        assert fig == pytest.approx(max(ds), abs=0.15), (c, k, load, fig, ds)
        assert fig - min(ds) > 0.3, (c, "the smallest edge is as large as the worst: min/max not told apart", ds)


# ---- beside a simulation of the kit cells -------------------------------------------------------------------

# the kit cells the overview matches: their inputs, and per arc the input ramped and the others held so that the
# output follows it
KIT_ARCS = {
    "sg13g2_buf_1": (["A"], [("A", {})]),
    "sg13g2_buf_2": (["A"], [("A", {})]),
    "sg13g2_buf_4": (["A"], [("A", {})]),
    "sg13g2_mux2_2": (["A0", "A1", "S"], [("A0", {"S": 0, "A1": 0}), ("A1", {"S": 1, "A0": 0}),
                                          ("S", {"A0": 0, "A1": 1}), ("S", {"A0": 1, "A1": 0})]),
}
SIM_LOW, SIM_HIGH = 1.00, 1.15     # the page's figure / the simulation's worst edge
# the rows on which the smallest edge's figure falls outside the band (the others' edges lie within it)
MIN_SEEN = {"uxel_c2cml_4", "uxel_c2cml_mux2_2", "uxel_cml2c_1", "uxel_cml2c_4", "uxel_cml2c_cmp_1"}


def _kit_sim(run, cell, load_pf, slew_ps):
    """Worst 50 %-50 % delay (ps) over KIT_ARCS[cell]'s arcs and both input edges: ngspice on the kit's spice
    netlist at mos_tt, 1.2 V, 25 C, each input a linear ramp whose 20-80 % time is slew_ps, into load_pf."""
    k = tech.kit_tech() / "ngspice"
    sp = tech.kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    pins = re.search(r"^\.subckt %s (.*)$" % cell, sp.read_text(), re.M | re.I).group(1).split()
    ramp, t0, t1 = slew_ps / 0.6 * 1e-12, 1e-9, 3e-9
    lines = [f".lib {k / 'models' / 'cornerMOSlv.lib'} mos_tt", f".include {sp}", ".temp 25", "VDD vdd 0 1.2"]
    meas = []
    for j, (inp, held) in enumerate(KIT_ARCS[cell][1]):
        nodes = {"VDD": "vdd", "VSS": "0", "X": f"x{j}", inp: f"in{j}"}
        lines.append(f"VIN{j} in{j} 0 PWL(0 0 {t0} 0 {t0 + ramp} 1.2 {t1} 1.2 {t1 + ramp} 0)")
        for p, lvl in held.items():
            nodes[p] = "vdd" if lvl else "0"
        lines += [f"XU{j} " + " ".join(nodes[p] for p in pins) + f" {cell}", f"CL{j} x{j} 0 {load_pf}p"]
        meas += [f"meas tran r{j} trig v(in{j}) val=0.6 rise=1 targ v(x{j}) val=0.6 cross=1",
                 f"meas tran f{j} trig v(in{j}) val=0.6 fall=1 targ v(x{j}) val=0.6 cross=2"]
    lines += [f".tran 0.5p {t1 + 2e-9}", ".control", "set num_threads=1", "run"] + meas + \
             [f"print {' '.join(f'r{j} f{j}' for j in range(len(KIT_ARCS[cell][1])))}", "quit", ".endc", ".end"]
    run.mkdir(parents=True)
    sim.spiceinit(run)
    (run / "kit.cir").write_text("\n".join(lines) + "\n")
    r = subprocess.run([tech.tool("ngspice"), "-b", "kit.cir"], cwd=run, capture_output=True, text=True)
    vals = dict(re.findall(r"^([rf]\d+)\s*=\s*([-0-9.eE+]+)$", r.stdout, re.M))
    assert r.returncode == 0 and len(vals) == 2 * len(KIT_ARCS[cell][1]), r.stdout[-2000:] + r.stderr[-2000:]
    ds = [float(x) * 1e12 for x in vals.values()]
    assert all(d > 0 for d in ds), (cell, ds)
    return max(ds)


def test_every_kit_cell_on_the_page_has_its_arcs_here(page):
    assert {k for _, k, _, _ in page} <= set(KIT_ARCS)


def test_the_page_kit_delays_beside_a_simulation(tmp_path, page):
    """The page's figure over ngspice's worst edge of the kit cell at the row's load lies in [SIM_LOW, SIM_HIGH]:
    the Liberty was characterised with the layout's parasitics and this run has none, so the Liberty is the
    slower (1.017 to 1.102 over the eight rows, measured 2026-12-18). A figure read at 1 fF, or half or twice
    the row's, falls outside (asserted on each row below). The smallest edge instead of the worst falls outside
    on the rows of MIN_SEEN only (asserted): test_the_page_kit_delays_are_openstas tells them apart on every
    row."""
    facts = overview.kit_facts({k for _, k, _, _ in page})
    slew = _kit_slew()
    seen = set()
    for c, k, load, fig in page:
        worst = _kit_sim(tmp_path / c, k, load, slew)
        assert SIM_LOW <= fig / worst <= SIM_HIGH, (c, k, load, fig, worst)
        at_1ff = overview.kit_delay(k, facts[k][1], 0.001)
        for wrong in (at_1ff, fig / 2, fig * 2):
            assert not SIM_LOW <= wrong / worst <= SIM_HIGH, (c, k, "a wrong figure would pass", wrong, worst)
        least = min(overview.kit_delay(k, [a], load) for a in facts[k][1])
        if not SIM_LOW <= least / worst <= SIM_HIGH:
            seen.add(c)
    assert seen == MIN_SEEN, seen
