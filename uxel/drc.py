"""Step: the kit's KLayout DRC (run_drc.py, full rule set, --no_density) on a cell and on its abutment array."""
import shutil
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from uxel import tech
from uxel.proc import run
from uxel.tech import FlowError


def count(lyrdb):
    """{rule: violations} from a run's *_full.lyrdb."""
    r = rdb.ReportDatabase("")
    r.load(str(lyrdb))
    return {c.name(): c.num_items() for c in r.each_category() if c.num_items()}


def run_drc(cell, gds, top, run_dir):
    """Run the kit DRC; returns {rule: count} (empty = clean). Raises FlowError if DRC did not run."""
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    drc = tech.kit_tech() / "klayout" / "tech" / "drc" / "run_drc.py"
    run(cell, [tech.kit_python(), drc, f"--path={Path(gds).resolve()}", f"--topcell={top}", "--no_density",
               f"--run_dir={run_dir.resolve()}"], run_dir, run_dir / "drc.log", timeout=900, check=False)
    dbs = sorted(run_dir.glob("*_full.lyrdb"))
    if not dbs:
        raise FlowError(cell, run_dir / "drc.log", "DRC produced no report")
    return count(dbs[0])


KIT_NEIGHBOUR = "sg13g2_inv_1"


def abutment_array(cell, gds, out):
    """The cell beside itself, beside its mirror (MY), above itself (R0 and MX) and with the kit's
    sg13g2_inv_1 beside it in both rows it spans, below it and above it, and the kit's sg13g2_fill_8
    beside it in both rows."""
    ly = db.Layout()
    ly.read(str(gds))
    ly.read(str(tech.stdcell_gds()))
    c = ly.cell(cell)
    k = ly.cell(KIT_NEIGHBOUR)
    if c is None:
        raise FlowError(cell, gds, f"no top cell {cell}")
    bnd = db.Region(c.begin_shapes_rec(ly.layer(*tech.L["prBoundary"]))).bbox()
    W, H = bnd.width(), bnd.height()
    kb = db.Region(k.begin_shapes_rec(ly.layer(*tech.L["prBoundary"]))).bbox()
    KW, KH = kb.width(), kb.height()
    top = ly.create_cell(f"abut_{cell}")

    def put(ci, t):
        top.insert(db.CellInstArray(ci.cell_index(), t))

    x = KW
    # band 0 (y 0..H): kit, X, X, X mirrored in x, kit
    put(k, db.Trans(0, 0))                                   # kit row R0 (VSS at 0, VDD at 3.78)
    put(k, db.Trans(db.Trans.M0, db.Vector(0, 2 * KH)))      # kit row MX (VDD at 3.78, VSS at 7.56)
    put(c, db.Trans(x, 0))
    put(c, db.Trans(x + W, 0))
    put(c, db.Trans(db.Trans.M90, db.Vector(x + 3 * W, 0)))
    put(k, db.Trans(x + 3 * W, 0))
    put(k, db.Trans(db.Trans.M0, db.Vector(x + 3 * W, 2 * KH)))
    # band 1 (y H..2H): X mirrored in y above X, X above X, kit above the mirror
    put(c, db.Trans(db.Trans.M0, db.Vector(x, 2 * H)))
    put(c, db.Trans(x + W, H))
    put(k, db.Trans(x + 2 * W, H))
    put(k, db.Trans(db.Trans.M0, db.Vector(x + 2 * W, H + 2 * KH)))
    # left of band 1: the kit's sg13g2_fill_8 in both rows (N+ Activ right at its edge)
    f8 = ly.cell("sg13g2_fill_8")
    f8w = db.Region(f8.begin_shapes_rec(ly.layer(*tech.L["prBoundary"]))).bbox().width()
    put(f8, db.Trans(x - f8w, H))
    put(f8, db.Trans(db.Trans.M0, db.Vector(x - f8w, H + 2 * KH)))
    # below band 0: a row of kit cells (MX, VSS shared at y 0) under the cells
    n = max(1, (3 * W) // KW)
    for i in range(n):
        put(k, db.Trans(db.Trans.M0, db.Vector(x + i * KW, 0)))
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(out), opt)
    return top.name
