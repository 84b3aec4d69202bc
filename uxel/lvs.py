"""Step: the kit's KLayout LVS (deep mode) of a cell's GDS against its xschem netlist.

Pass = the deck's match message AND the same pin names in layout and schematic (the exit code of
run_lvs.py is 0 even on a mismatch). A log that holds neither the match nor the mismatch message is no
verdict: FlowError."""
import re
import shutil
from pathlib import Path

from uxel import tech
from uxel.proc import run
from uxel.schematic import subckt_pins
from uxel.tech import FlowError

MATCH = "Congratulations! Netlists match"
MISMATCH = "Netlists don't match"


def run_lvs(cell, gds, netlist, run_dir, top=None):
    """Returns dict(match, layout_pins, schematic_pins, log)."""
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
    return {"match": match, "pins_equal": lay == sch, "layout_pins": sorted(lay),
            "schematic_pins": sorted(sch), "log": str(log),
            "ok": match and lay == sch}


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
