"""Step: the kit's KLayout LVS (deep mode) of a cell's GDS against its xschem netlist.

Pass = the deck's match message AND the same pin names in layout and schematic AND, for every library cell's
.subckt in the netlist, its ports in the cell's published order (the exit code of run_lvs.py is 0 even on a
mismatch). A log that holds neither the match nor the mismatch message is no verdict: FlowError.

The port order: the deck pairs top-level pins by name, so a .subckt line with two ports swapped and its body
unchanged still matches; an instance that connects to the cell by position (a user's CDL or SPICE netlist)
then gets the two nets exchanged. The layout carries no order, so the netlist's order is held to the one the
library publishes: the ports of the cell's Verilog model in the module header's order, then VDD and VSS (the
kit's sg13g2_stdcell CDL lists its Verilog ports, then VDD VSS)."""
import re
import shutil
from pathlib import Path

from uxel import tech
from uxel.proc import run
from uxel.schematic import subckt_pins
from uxel.tech import FlowError

MATCH = "Congratulations! Netlists match"
MISMATCH = "Netlists don't match"
SUPPLIES = ("VDD", "VSS")      # after the Verilog model's ports, in this order


def published_ports(cell, verilog=None):
    """The cell's ports in the order a user instantiates it: its Verilog model's ports (verilog, by default
    cells/<cell>/<cell>.v) in the module header's order, then VDD, VSS. FlowError when the model is missing or
    its header is not read (a bus, a parameter list or any other form than `[direction] [wire] NAME`)."""
    v = Path(verilog) if verilog else tech.CELLS / cell / f"{cell}.v"
    if not v.exists():
        raise FlowError(cell, v, "no Verilog model: the cell's port order is not stated")
    text = re.sub(r"/\*.*?\*/", " ", v.read_text(errors="replace"), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    heads = re.findall(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\)\s*;", text, re.S)
    if len(heads) != 1:
        raise FlowError(cell, v, f"{'no' if not heads else len(heads)} module header '{cell} (...);' read: "
                        f"the cell's port order is not stated")
    ports = []
    for item in (heads[0].split(",") if heads[0].strip() else []):
        m = re.fullmatch(r"\s*(?:(?:input|output|inout)\s+)?(?:wire\s+)?([A-Za-z_]\w*)\s*", item)
        if not m:
            raise FlowError(cell, v, f"port '{item.strip()}' of module {cell} not read")
        ports.append(m.group(1))
    clash = sorted({p for p in ports if ports.count(p) > 1 or p in SUPPLIES})
    if clash:
        raise FlowError(cell, v, f"module {cell} lists {', '.join(clash)} twice or as a supply")
    return ports + list(SUPPLIES)


def _library():
    """Every library cell (a folder under cells/ with a layout.py), whatever UXEL_CELLS narrows."""
    return [p.name for p in tech.CELLS.iterdir() if (p / "layout.py").exists()]


def library_subckts(netlist):
    """[(name, ports)] of every .subckt in the netlist that names a library cell (a folder in cells/; SPICE
    names are read without case), in file order, continuation lines joined."""
    lib = {n.lower(): n for n in _library()}
    names = re.findall(r"^\.subckt[ \t]+(\S+)", Path(netlist).read_text(errors="replace"), re.M | re.I)
    return [(lib[n.lower()], subckt_pins(Path(netlist), n)) for n in names if n.lower() in lib]


def port_order(cell, netlist):
    """The port-order verdict for a netlist handed to LVS: every library cell's .subckt in it must list the
    cell's published ports in their order. Returns dict(ok, subckts: [(name, netlist order, published order)],
    wrong: [the same, for the ones out of order]). FlowError when the netlist holds no library cell's .subckt,
    or none of `cell` when `cell` is a library cell (the order would go unchecked)."""
    found = library_subckts(netlist)
    own = cell in _library()
    if not found or (own and cell not in [n for n, _ in found]):
        raise FlowError(cell, netlist, f"no .subckt of {cell if own else 'a library cell'} in the netlist: "
                        f"its port order is not checked")
    subckts = [(name, ports, published_ports(name)) for name, ports in found]
    wrong = [x for x in subckts if x[1] != x[2]]
    return {"ok": not wrong, "subckts": subckts, "wrong": wrong}


def run_lvs(cell, gds, netlist, run_dir, top=None):
    """Returns dict(ok, match, pins_equal, order_ok, layout_pins, schematic_pins, port_order, log, why)."""
    top = top or cell
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    deck = tech.kit_tech() / "klayout" / "tech" / "lvs" / "run_lvs.py"
    run(cell, [tech.kit_python(), deck, f"--layout={Path(gds).resolve()}", f"--netlist={Path(netlist).resolve()}",
               f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir.resolve()}"],
        run_dir, run_dir / "lvs.log", timeout=900, check=False)
    log = run_dir / f"{Path(gds).stem}.log"
    ext = run_dir / f"{Path(gds).stem}_extracted.cir"
    if not log.exists() or not ext.exists():
        raise FlowError(cell, run_dir / "lvs.log", "LVS did not run to the comparison")
    text = log.read_text(errors="replace")
    said = [m for m in (MATCH, MISMATCH) if m in text]
    if len(said) != 1:
        raise FlowError(cell, log, f"no LVS verdict in the log (neither '{MATCH}' nor '{MISMATCH}')" if not said
                        else f"the log says both '{MATCH}' and '{MISMATCH}'")
    match = said[0] == MATCH
    lay = set(subckt_pins(ext, top))
    sch = set(subckt_pins(Path(netlist), top))
    order = port_order(cell, netlist)
    why = [f"LVS: {'match' if match else 'no match'}, pins layout {sorted(lay)} schematic {sorted(sch)}"]
    for name, got, pub in order["wrong"]:
        why.append(f"port order of .subckt {name}: {' '.join(got)}, published {' '.join(pub)} "
                   f"(cells/{name}/{name}.v, then VDD VSS)")
    return {"match": match, "pins_equal": lay == sch, "order_ok": order["ok"], "layout_pins": sorted(lay),
            "schematic_pins": sorted(sch), "port_order": [{"subckt": n, "netlist": g, "published": p}
                                                          for n, g, p in order["subckts"]],
            "log": str(log), "ok": match and lay == sch and order["ok"],
            "why": "; ".join(why) + f", report {log}"}


def fill_context(cell, gds, netlist, out_dir):
    """A device-less cell cannot be compared alone (the deck finds no circuit): compare it in context,
    abutted by the kit's sg13g2_inv_1 in both rows it spans. Returns (gds, netlist, top)."""
    import klayout.db as db
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    top_name = f"ctx_{cell}"
    ly = db.Layout()
    ly.read(str(gds))
    ly.read(str(tech.stdcell_gds()))
    c, k = ly.cell(cell), ly.cell("sg13g2_inv_1")
    W = db.Region(c.begin_shapes_rec(ly.layer(*tech.L["prBoundary"]))).bbox().width()
    H = round(tech.CELL_H / tech.DBU)
    top = ly.create_cell(top_name)
    top.insert(db.CellInstArray(c.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(k.cell_index(), db.Trans(W, 0)))
    top.insert(db.CellInstArray(k.cell_index(), db.Trans(db.Trans.M0, db.Vector(W, H))))
    t = ly.layer(*tech.L["Metal1.text"])
    labels = [("VSS", W // 2, 0), ("VDD", W // 2, H // 2), ("A1", W + 480, 1680), ("Y1", W + 980, 1690),
              ("A2", W + 480, H - 1680), ("Y2", W + 980, H - 1690)]
    for s, x, y in labels:
        top.shapes(t).insert(db.Text(s, db.Trans(x, y)))
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    cgds = out_dir / f"{top_name}.gds"
    ly.write(str(cgds), opt)
    cdl = (tech.kit() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl").read_text()
    m = re.search(r"^\.SUBCKT sg13g2_inv_1 .*?^\.ENDS", cdl, re.M | re.S)
    own = Path(netlist).read_text()
    text = (f"* {cell} in context: kit sg13g2_inv_1 in both rows beside it\n" + m.group(0) + "\n" + own +
            f"\n.subckt {top_name} VDD VSS A1 Y1 A2 Y2\nX1 Y1 A1 VDD VSS sg13g2_inv_1\n"
            f"X2 Y2 A2 VDD VSS sg13g2_inv_1\nX3 VDD VSS {cell}\n.ends\n")
    cnet = out_dir / f"{top_name}.spice"
    cnet.write_text(text)
    return cgds, cnet, top_name
