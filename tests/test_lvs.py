"""LVS's verdict (uxel/lvs.py, the flow's step `lvs`). The kit's deck pairs top-level pins by name, so the step
also holds every library cell's .subckt line to the cell's published port order: the ports of its Verilog model
in the module header's order, then VDD, VSS.

- Every cell's real netlist lists its published ports in that order, and its LVS step passed with the order
  checked.
- For every cell, a copy of its netlist with two ports swapped on the .subckt line and every other line
  unchanged: the flow's own LVS call (a fill compared in context) fails it, naming both orders. The deck still
  matches and the pin names agree: only the order catches it. The two ports are ZP/ZN where the cell has both,
  else AP/AN, S0/S1, else its first two.
- The case (tests/cases/lvs_port_swap/uxel_c2cml_2.spice: uxel_c2cml_2's netlist with ZP and ZN swapped on
  its .subckt line) fails.
- The fault planted at its source (tests/faults/lvs_port_swap.patch, applied to a copy of uxel_c2cml_2's
  schematic): ZN's pin ahead of ZP's; the copy netlists to the swapped line with the same device lines and
  fails.
- One device's W or L one grid step (0.005 um) past, on each side, in uxel_c2cml_2's netlist (W and L of an
  NMOS of the pair, l of a load rppd): the deck reports no match (it has no tolerance on these), so the step
  fails with the order and the pin names right. The real netlist, W and L as drawn, passes.
- The order alone, on every cell's real netlist: every swap of two ports, a rotation of three, a port dropped,
  one added and one repeated fail; the real line split over continuation lines, or in upper case, passes.
- A netlist of several library cells (as the block's): each in turn out of order while the others are right is
  the one named.
- No verdict (FlowError naming the file): the Verilog model missing, its header cut, holding a bus, a port
  twice or a supply, the netlist without the cell's .subckt or without any library cell's.
"""
import itertools
import re
import shutil
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import faultscan
from uxel import flow, lvs, schematic, spec, tech
from uxel.tech import FlowError

HERE = Path(__file__).resolve().parent
CELLS = tech.cell_names()
STEP = 0.005          # um: the manufacturing grid; the deck compares MOS W, L and rppd l with no tolerance
CASE = HERE / "cases" / "lvs_port_swap" / "uxel_c2cml_2.spice"
PATCH = HERE / "faults" / "lvs_port_swap.patch"
DEV_CELL = "uxel_c2cml_2"
# (device, parameter) of DEV_CELL's netlist moved one grid step: an NMOS of the pair, one load resistor
EDITS = [("MM1", "w"), ("MM1", "l"), ("RR1", "l")]


def _net(cell):
    return tech.BUILD / cell / f"{cell}.spice"


def _pair(ports):
    for a, b in (("ZP", "ZN"), ("AP", "AN"), ("S0", "S1")):
        if a in ports and b in ports:
            return a, b
    return ports[0], ports[1]


def _swap(ports, a, b):
    out = list(ports)
    i, j = out.index(a), out.index(b)
    out[i], out[j] = out[j], out[i]
    return out


def _with_line(text, cell, ports):
    """text with cell's .subckt line listing ports (every other line unchanged)."""
    new, n = re.subn(rf"^\.subckt {cell} [^\n]*$", f".subckt {cell} " + " ".join(ports), text, flags=re.M | re.I)
    assert n == 1, f"no single .subckt {cell} line"
    return new


def _moved(text, dev, key, delta):
    """text with device dev's parameter key moved by delta um (written as xschem writes it: 7.2u or 3.23e-6)."""
    m = re.search(rf"^{dev} [^\n]* {key}=([0-9.]+)(u|e-6)\b", text, re.M)
    assert m, f"no {key}= on {dev}"
    val = round(float(m.group(1)) + delta, 4)
    return text[:m.start(1)] + f"{val:g}" + text[m.end(1):]


def _step(cell, netlist, d):
    """The flow's LVS step (flow._lvs: a fill in context) on the built GDS and the given netlist."""
    c = types.SimpleNamespace(name=cell, dir=d, gds=tech.BUILD / cell / f"{cell}.gds", spice=netlist,
                              spec=spec.load(cell))
    return flow._lvs(c)


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def _patched_netlist(d):
    """uxel_c2cml_2's schematic copied, the planted fault applied, netlisted by xschem."""
    folder = f"cells/{DEV_CELL}"
    err = faultscan.apply_to_copy(PATCH, tech.ROOT, folder, d)
    assert not err, f"the patch does not apply: {err}"
    return schematic.netlist(DEV_CELL, d / folder / f"{DEV_CELL}.sch", d / "net")


@pytest.fixture(scope="module")
def runs(results, tmp_path_factory):
    """Every damaged netlist of this file through the LVS step, tech.cores() at a time: {key: Future}. Each
    test reads its own run, so a crash lands in that test."""
    root = tmp_path_factory.mktemp("lvs")
    jobs = {}
    for cell in CELLS:
        ports = lvs.published_ports(cell)
        bad = _with_line(_net(cell).read_text(), cell, _swap(ports, *_pair(ports)))
        jobs[("swap", cell)] = (cell, _write(root / "swap" / cell / f"{cell}.spice", bad), root / "swap" / cell)
    jobs[("case",)] = (DEV_CELL, CASE, root / "case")
    for dev, key in EDITS:
        for sign in (+1, -1):
            bad = _moved(_net(DEV_CELL).read_text(), dev, key, sign * STEP)
            d = root / f"{dev}_{key}_{sign:+d}"
            jobs[(dev, key, sign)] = (DEV_CELL, _write(d / f"{DEV_CELL}.spice", bad), d)
    ex = ThreadPoolExecutor(tech.cores())
    futs = {k: ex.submit(_step, *v) for k, v in jobs.items()}
    futs[("patch",)] = ex.submit(lambda: (lambda n: (n, _step(DEV_CELL, n, root / "patch")))(
        _patched_netlist(root / "patch_src")))
    ex.shutdown(wait=False)
    return futs


# ---- the real netlists --------------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_real_netlist_lists_the_published_ports_and_passes(results, cell):
    pub = lvs.published_ports(cell)
    assert pub[-2:] == ["VDD", "VSS"]
    assert lvs.library_subckts(_net(cell)) == [(cell, pub)]
    assert results[cell]["lvs"]["ok"], results[cell]["lvs"].get("error")
    r = results[cell]["lvs"]["detail"]
    assert r["match"] and r["pins_equal"] and r["order_ok"], r["why"]
    assert [x["subckt"] for x in r["port_order"]] == [cell] and r["port_order"][0]["netlist"] == pub


# ---- two ports swapped on the .subckt line ------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_two_ports_swapped_on_the_subckt_line_fail(results, runs, cell):
    assert results[cell]["lvs"]["ok"], "the real cell must pass first"
    r = runs[("swap", cell)].result()
    pub = lvs.published_ports(cell)
    got = _swap(pub, *_pair(pub))
    assert not r["ok"] and not r["order_ok"], r["why"]
    assert f"port order of .subckt {cell}: {' '.join(got)}, published {' '.join(pub)}" in r["why"], r["why"]
    assert r["match"] and r["pins_equal"], f"only the order is meant to differ: {r['why']}"


def test_the_case_fails_on_its_port_order(results, runs):
    """The issue's netlist: the deck says its netlists match, the step does not."""
    assert results[DEV_CELL]["lvs"]["ok"]
    r = runs[("case",)].result()
    assert r["match"] and r["pins_equal"] and not r["order_ok"] and not r["ok"], r["why"]
    assert "Congratulations! Netlists match" in Path(r["log"]).read_text()
    assert f"port order of .subckt {DEV_CELL}: A ZN ZP VBN VDD VSS, published A ZP ZN VBN VDD VSS" in r["why"]


def test_the_patch_says_it_is_a_test_bug():
    head = PATCH.read_text().splitlines()[:3]
    assert any("deliberate test bug" in ln.lower() for ln in head), head


def test_ports_swapped_in_the_schematic_fail(results, runs):
    """The planted fault: the copy's netlist differs from the real one in its .subckt and PININFO lines only,
    and fails."""
    net, r = runs[("patch",)].result()
    real = [ln for ln in _net(DEV_CELL).read_text().splitlines()[1:] if not ln.startswith(("*.PININFO", ".subckt"))]
    bad = net.read_text().splitlines()
    assert f".subckt {DEV_CELL} A ZN ZP VBN VDD VSS" in bad
    assert [ln for ln in bad[1:] if not ln.startswith(("*.PININFO", ".subckt"))] == real
    assert r["match"] and r["pins_equal"] and not r["order_ok"] and not r["ok"], r["why"]


# ---- one device one grid step past ---------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [+1, -1], ids=["wider_longer", "narrower_shorter"])
@pytest.mark.parametrize("dev,key", EDITS)
def test_one_device_one_grid_step_past_fails(results, runs, dev, key, sign):
    assert results[DEV_CELL]["lvs"]["ok"], "the real netlist, W and L as drawn, must pass"
    r = runs[(dev, key, sign)].result()
    assert not r["match"] and not r["ok"] and r["pins_equal"] and r["order_ok"], r["why"]
    assert lvs.MISMATCH in Path(r["log"]).read_text()


def test_the_edit_moves_one_value_by_one_step():
    text = _net(DEV_CELL).read_text()
    for dev, key in EDITS:
        for sign in (+1, -1):
            new = _moved(text, dev, key, sign * STEP)
            diff = [(a, b) for a, b in zip(text.splitlines(), new.splitlines()) if a != b]
            assert len(diff) == 1 and diff[0][0].startswith(f"{dev} "), diff
            old_v, new_v = (float(re.search(rf" {key}=([0-9.]+)", s).group(1)) for s in diff[0])
            assert new_v - old_v == pytest.approx(sign * STEP, abs=1e-9), diff


# ---- the order alone ---------------------------------------------------------------------------------------

def _order(tmp_path, cell, text):
    return lvs.port_order(cell, _write(tmp_path / f"{cell}.spice", text))


@pytest.mark.parametrize("cell", CELLS)
def test_every_two_port_swap_and_other_orders_fail_the_published_one_passes(tmp_path, cell):
    text = _net(cell).read_text()
    pub = lvs.published_ports(cell)
    assert _order(tmp_path, cell, text)["ok"]
    for a, b in itertools.combinations(pub, 2):
        r = _order(tmp_path, cell, _with_line(text, cell, _swap(pub, a, b)))
        assert not r["ok"] and r["wrong"] == [(cell, _swap(pub, a, b), pub)], (a, b)
    bad = [pub[1:] + pub[:1], pub[:-1], pub + ["X"], pub[:1] + pub]
    if len(pub) > 2:
        bad.append([pub[1], pub[2], pub[0]] + pub[3:])
    for ports in bad:
        assert not _order(tmp_path, cell, _with_line(text, cell, ports))["ok"], ports
    # the same line split over continuation lines, or in upper case: the same order
    split = f".subckt {cell} " + " ".join(pub[:1]) + "\n+ " + " ".join(pub[1:])
    assert _order(tmp_path, cell, re.sub(rf"^\.subckt {cell} [^\n]*$", split, text, flags=re.M))["ok"]
    upper = re.sub(rf"^\.subckt {cell}\b", f".SUBCKT {cell.upper()}", text, flags=re.M)
    assert _order(tmp_path, cell, upper)["ok"]


def test_one_cell_out_of_order_among_several_is_the_one_named(tmp_path):
    cells = ["uxel_c2cml_2", "uxel_cml2c_1", "uxel_cmlbuf_1"]
    real = {c: _net(c).read_text() for c in cells}
    text = "\n".join(real.values()) + "\n.subckt t_top VDD VSS\n.ends\n"
    assert _order(tmp_path, "t_top", text)["ok"]
    for c in cells:
        pub = lvs.published_ports(c)
        got = _swap(pub, *_pair(pub))
        parts = [_with_line(real[x], x, got) if x == c else real[x] for x in cells]
        r = _order(tmp_path, "t_top", "\n".join(parts) + "\n.subckt t_top VDD VSS\n.ends\n")
        assert not r["ok"] and r["wrong"] == [(c, got, pub)], r


# ---- no verdict ----------------------------------------------------------------------------------------------

V_GOOD = "module uxel_t (input A, output ZP, output ZN, input VBN);\nendmodule\n"


def test_the_verilog_header_is_read(tmp_path):
    v = _write(tmp_path / "t.v", "// uxel_t\nmodule uxel_t (input A, /* ZP first */ output wire ZP,\n"
                                 "  output ZN, input VBN);\nendmodule\n")
    assert lvs.published_ports("uxel_t", v) == ["A", "ZP", "ZN", "VBN", "VDD", "VSS"]
    assert lvs.published_ports("uxel_t", _write(tmp_path / "e.v", "module uxel_t ();\nendmodule\n")) == ["VDD", "VSS"]


@pytest.mark.parametrize("damage,text,cause", [
    ("missing", None, "no Verilog model"),
    ("empty", "", "no module header"),
    ("cut", V_GOOD[:30], "no module header"),
    ("other_module", V_GOOD.replace("uxel_t", "uxel_u"), "no module header"),
    ("two_headers", V_GOOD + V_GOOD, "2 module header"),
    ("bus", V_GOOD.replace("input A", "input [1:0] A"), "port 'input [1:0] A'"),
    ("twice", V_GOOD.replace("output ZN", "output ZP"), "lists ZP twice or as a supply"),
    ("supply", V_GOOD.replace("input VBN", "inout VDD"), "lists VDD twice or as a supply"),
])
def test_a_verilog_model_not_read_gives_no_verdict(tmp_path, damage, text, cause):
    v = tmp_path / "t.v"
    if text is not None:
        v.write_text(text)
    with pytest.raises(FlowError) as e:
        lvs.published_ports("uxel_t", v)
    assert cause in e.value.cause and e.value.path == str(v), str(e.value)


def test_a_library_cell_without_its_model_gives_no_verdict(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    shutil.copytree(tech.CELLS / DEV_CELL, cells / DEV_CELL)
    (cells / DEV_CELL / f"{DEV_CELL}.v").unlink()
    monkeypatch.setattr(tech, "CELLS", cells)
    with pytest.raises(FlowError) as e:
        lvs.port_order(DEV_CELL, _net(DEV_CELL))
    assert "no Verilog model" in e.value.cause and e.value.path.endswith(f"{DEV_CELL}.v"), str(e.value)


@pytest.mark.parametrize("damage", ["no_subckt", "other_cell_only", "no_library_cell"])
def test_a_netlist_without_the_cell_gives_no_verdict(tmp_path, damage):
    text = {"no_subckt": _net(DEV_CELL).read_text().replace(".subckt", "* subckt"),
            "other_cell_only": _net("uxel_cmlbuf_1").read_text(),
            "no_library_cell": ".subckt uxel_t A VDD VSS\n.ends\n"}[damage]
    net = _write(tmp_path / "t.spice", text)
    cell = "uxel_t" if damage == "no_library_cell" else DEV_CELL
    with pytest.raises(FlowError) as e:
        lvs.port_order(cell, net)
    assert "port order is not checked" in e.value.cause and e.value.path == str(net), str(e.value)
