"""Step: the kit's KLayout DRC (run_drc.py, full rule set, --no_density) on a cell and on its abutment array."""
import re
import shutil
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from uxel import kitedge, tech
from uxel.proc import run
from uxel.tech import FlowError


def _load(lyrdb, cell="drc"):
    """The report database at lyrdb; FlowError naming it when it cannot be read."""
    r = rdb.ReportDatabase("")
    try:
        r.load(str(lyrdb))
    except Exception as e:      # KLayout raises RuntimeError on a truncated or garbled database
        raise FlowError(cell, lyrdb, f"DRC report unreadable: {str(e).splitlines()[0][:200]}") from None
    return r


def count(lyrdb, cell="drc"):
    """{rule: violations} from a run's *_full.lyrdb."""
    r = _load(lyrdb, cell)
    return {c.name(): c.num_items() for c in r.each_category() if c.num_items()}


PASSED = "KLayout DRC Check Passed"
FAILED = "Violations were detected"


def verdict(cell, log, rc, lyrdb):
    """{rule: count} of the report, once the run's own verdict agrees with it: run_drc.py ends its log with
    PASSED (exit 0) when its report holds no marker and FAILED (exit 1) when it holds some. A log without
    exactly one of the two, or one that disagrees with the exit code or the report, raises FlowError."""
    log = Path(log)
    text = log.read_text(errors="replace") if log.exists() else ""
    said = [v for v in (PASSED, FAILED) if v in text]
    if len(said) != 1:
        raise FlowError(cell, log, f"no DRC verdict in the log (neither '{PASSED}' nor '{FAILED}'), exit {rc}"
                        if not said else f"the log says both '{PASSED}' and '{FAILED}'")
    v = count(lyrdb, cell)
    n = sum(v.values())
    clean = said[0] == PASSED
    if clean != (n == 0) or rc != (0 if clean else 1):
        raise FlowError(cell, log, f"DRC verdict '{said[0]}' (exit {rc}) disagrees with {n} markers in {lyrdb}")
    return v


def run_drc(cell, gds, top, run_dir, report=False, threads=1):
    """Run the kit DRC; returns {rule: count} (empty = clean), or with report=True the path of its *_full.lyrdb.
    Raises FlowError if DRC did not run, or if its own verdict (drc.log) is missing or disagrees with the
    report (verdict). threads: KLayout threads of the run (the kit's --density_thr, which run_drc.py hands to
    every deck; its default is every core, and with 8 threads the deep-mode deck crashed now and then with
    signal 11 and no report). Cells are checked in parallel, so one thread each."""
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    drc = tech.kit_tech() / "klayout" / "tech" / "drc" / "run_drc.py"
    # run_drc.py exits 1 on violations too: its verdict is read from the log below
    rc = run(cell, [tech.kit_python(), drc, f"--path={Path(gds).resolve()}", f"--topcell={top}", "--no_density",
                    f"--run_dir={run_dir.resolve()}", f"--density_thr={threads}"], run_dir, run_dir / "drc.log",
             timeout=900, check=False)
    dbs = sorted(run_dir.glob("*_full.lyrdb"))
    if not dbs:
        raise FlowError(cell, run_dir / "drc.log", f"DRC produced no report (exit {rc})")
    v = verdict(cell, run_dir / "drc.log", rc, dbs[0])
    return dbs[0] if report else v


LONE_GAP = 20.0     # um between the abutment array and the copy of the cell placed alone in the same layout


KIT_NEIGHBOUR = "sg13g2_inv_1"


def abutment_array(cell, gds, out, lone=False):
    """The cell beside itself, beside its mirror (MY), above itself (R0 and MX) and with the kit's
    sg13g2_inv_1 beside it in both rows it spans, below it and above it, and the kit's sg13g2_fill_8
    beside it in both rows. lone=True adds one more copy LONE_GAP to the left of everything (so that one DRC
    run checks the cell alone and abutted) and returns (top cell name, that copy's box in um)."""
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
    lone_box = None
    if lone:
        lx = -round((W + LONE_GAP * 1000))
        put(c, db.Trans(lx, 0))
        lone_box = db.DBox(lx / 1000.0, 0, (lx + W) / 1000.0, H / 1000.0)
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(out), opt)
    return (top.name, lone_box) if lone else top.name


# ---- every cell in one run ---------------------------------------------------------------------------------
BATCH_GAP = 40.0    # um between the cells' abutment arrays in the batch layout (more than any rule reaches)


def batch_layout(cells, out):
    """One layout holding, for each cell of cells ({name: gds}), its abutment array with the lone copy
    (abutment_array(lone=True), written beside its GDS as abut/abut_<cell>.gds), stacked BATCH_GAP apart.
    Each array keeps its own copy of every cell it holds (the kit's included), so a marker inside a cell
    belongs to one array. Returns (top, {cell: {"top": array cell, "cells": names in its tree,
    "at": its offset (um), "box": its box, "lone": lone copy box (um, the array's own coordinates)}})."""
    big = db.Layout()
    big.dbu = 0.001
    top = big.create_cell("uxel_drc_batch")
    where, y = {}, 0
    for name, gds in cells.items():
        arr = Path(gds).parent / "abut" / f"abut_{name}.gds"
        arr.parent.mkdir(parents=True, exist_ok=True)
        atop, lone = abutment_array(name, gds, arr, lone=True)
        ly = db.Layout()
        ly.read(str(arr))
        c = big.create_cell(atop)
        c.copy_tree(ly.cell(atop))
        bb = c.bbox()
        t = db.Trans(-bb.left, y - bb.bottom)
        top.insert(db.CellInstArray(c.cell_index(), t))
        tree = {big.cell(i).name for i in c.each_child_cell()}
        todo = list(c.each_child_cell())
        while todo:
            ci = todo.pop()
            for k in big.cell(ci).each_child_cell():
                if big.cell(k).name not in tree:
                    tree.add(big.cell(k).name)
                    todo.append(k)
        where[name] = {"top": c.name, "cells": tree, "at": (t.disp.x / 1000.0, t.disp.y / 1000.0),
                       "box": db.DBox(bb.left / 1000.0, bb.bottom / 1000.0, bb.right / 1000.0, bb.top / 1000.0)
                       .moved(db.DVector(t.disp.x / 1000.0, t.disp.y / 1000.0)), "lone": lone}
        y += bb.height() + round(BATCH_GAP * 1000)
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    big.write(str(out), opt)
    return top.name, where


def _boxes(it):
    """The bounding boxes (um) of a report item's markers."""
    out = []
    for v in it.each_value():
        for kind in ("box", "polygon", "edge", "edge_pair", "path"):
            if getattr(v, f"is_{kind}")():
                g = getattr(v, kind)()
                out.append(g if kind == "box" else g.bbox())
    return out


def _placed(where, boxes):
    """(name, boxes moved into its own coordinates) of the entry of where ({name: {"box", "at"}}) whose box
    holds a marker given in the top cell's coordinates, or (None, boxes)."""
    hit = [n for n, w in where.items() if any(w["box"].overlaps(b) or w["box"].contains(b.center()) for b in boxes)]
    if not hit:
        return None, boxes
    dx, dy = where[hit[0]]["at"]
    return hit[0], [b.moved(db.DVector(-dx, -dy)) for b in boxes]


def split_batch(lyrdb, top, where):
    """{cell: ({rule: count} alone, {rule: count} abutted)} from one run on batch_layout's layout: a marker
    inside a cell of an array's tree (deep mode reports it once per orientation variant, so the counts can
    exceed a run on the cell's own GDS; the rules named are the same) counts for that cell alone and abutted; a
    marker of an array's own top cell, or of the batch's top cell inside an array's box, counts for the cell
    alone when it touches the lone copy, for the array otherwise. A marker that no array owns is returned
    under the key None (the batch is then not clean)."""
    r = _load(lyrdb)
    cells = {c.rdb_id(): c.name() for c in r.each_cell()}
    res = {n: ({}, {}) for n in where}
    owner_of = {}
    for n, w in where.items():
        owner_of[w["top"]] = (n, "top")
        for sub in w["cells"]:
            owner_of[sub] = (n, "sub")
    stray = {}

    def add(d, rule):
        d[rule] = d.get(rule, 0) + 1

    for it in r.each_item():
        rule = r.category_by_id(it.category_id()).name()
        cname = cells.get(it.cell_id(), top)
        boxes = _boxes(it)
        if cname == top:      # batch coordinates: find the array, move into its coordinates
            n, boxes = _placed(where, boxes)
            if n is None:
                add(stray, rule)
                continue
            kind = "top"
        elif re.sub(r"\$VAR\d+$", "", cname) in owner_of:      # deep mode's orientation variants
            n, kind = owner_of[re.sub(r"\$VAR\d+$", "", cname)]
        else:
            add(stray, rule)
            continue
        alone, abut = res[n]
        if kind == "sub":
            add(alone, rule)
            add(abut, rule)
            continue
        lone = where[n]["lone"]
        if any(b.overlaps(lone) or lone.contains(b.center()) for b in boxes):
            add(alone, rule)
        else:
            add(abut, rule)
    if stray:
        res[None] = (stray, stray)
    return res


# ---- every cell beside the kit cells that come nearest its edges ----------------------------------------------
ROWS_TOP = "uxel_kit_rows"


def kit_rows_layout(cells, out, kits=None):
    """One layout holding, for each cell of cells ({name: gds}), a row of its own (cell "kitrow_<name>") in which
    the cell alternates with every kit neighbour (kits, default kitedge.neighbours(): for each layer and side,
    the kit cells that come nearest to the edge or reach furthest past it). Each kit cell stands there twice,
    R0 and mirrored (MY), so that each of its two edges meets each of the cell's two edges, and spans the
    cell's two rows as a placer puts it (R0 below, MX above: VSS 0, VDD 3.78, VSS 7.56). The cell flipped
    (MX) beside the same pair is this picture mirrored about y = 3.78, so it needs no row of its own. The
    kit cells are shared by the rows; the rows are BATCH_GAP apart. Returns (top, {cell: {"row": row cell,
    "at": (x, y) um, "box": DBox (top coordinates), "kits": [(x1, x2, kit cell, orientation)] (row
    coordinates, um)}})."""
    kits = list(kits) if kits is not None else kitedge.neighbours()
    ly = kitedge.kit_layout()
    have = kitedge.kit_cells(ly)
    missing = [k for k in kits if k not in have]
    if missing or not kits:
        raise FlowError("kit rows", tech.stdcell_gds(), f"no kit cell {' '.join(missing)}" if missing
                        else "no kit neighbour to place")
    bl = ly.layer(*tech.L["prBoundary"])
    top = ly.create_cell(ROWS_TOP)
    where, y = {}, 0
    for name, gds in cells.items():
        before = {c.cell_index() for c in ly.each_cell()}
        try:
            ly.read(str(gds))
        except Exception as e:
            raise FlowError(name, gds, f"cannot read: {str(e).splitlines()[0]}") from None
        c = ly.cell(name)
        if c is None or c.cell_index() in before:
            raise FlowError(name, gds, f"no top cell {name} of its own in {gds}")
        bb = c.bbox_per_layer(bl)
        if bb.empty():
            raise FlowError(name, gds, "no prBoundary")
        W, H = bb.width(), bb.height()
        row = ly.create_cell(f"kitrow_{name}")
        x, placed = 0, []
        for kn in kits:
            k = have[kn]
            kb = k.bbox_per_layer(bl)
            kw = kb.width()
            for orient in ("R0", "MY"):
                row.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
                x += W
                if orient == "R0":
                    ts = (db.Trans(x, 0), db.Trans(db.Trans.M0, db.Vector(x, H)))
                else:
                    ts = (db.Trans(db.Trans.M90, db.Vector(x + kw, 0)),
                          db.Trans(db.Trans.R180, db.Vector(x + kw, H)))
                for t in ts:
                    row.insert(db.CellInstArray(k.cell_index(), t))
                placed.append((x / 1000.0, (x + kw) / 1000.0, kn, orient))
                x += kw
        row.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
        top.insert(db.CellInstArray(row.cell_index(), db.Trans(0, y)))
        where[name] = {"row": row.name, "at": (0.0, y / 1000.0), "kits": placed,
                       "box": db.DBox(0, y / 1000.0, (x + W) / 1000.0, (y + H) / 1000.0)}
        y += H + round(BATCH_GAP * 1000)
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(out), opt)
    return top.name, where


def split_rows(lyrdb, top, where):
    """{cell: {"<rule> beside <kit cell>": count}} from one run on kit_rows_layout's layout. A marker of a row
    (or of the rows' top cell inside a row's box) goes to that row's cell and names the kit cell nearest to
    it; a marker inside a Uxel cell goes to that cell ("<rule> inside"). A marker inside a kit cell, or
    outside every row, is returned under the key None (the run is then not clean for any cell)."""
    r = _load(lyrdb)
    cells = {c.rdb_id(): c.name() for c in r.each_cell()}
    res = {n: {} for n in where}
    rows = {w["row"]: n for n, w in where.items()}
    stray = {}

    def add(d, key):
        d[key] = d.get(key, 0) + 1

    for it in r.each_item():
        rule = r.category_by_id(it.category_id()).name()
        cname = re.sub(r"\$VAR\d+$", "", cells.get(it.cell_id(), top))
        boxes = _boxes(it)
        if cname == top:
            n, boxes = _placed(where, boxes)
            if n is None:
                add(stray, rule)
                continue
        elif cname in rows:
            n = rows[cname]
        elif cname in where:
            add(res[cname], f"{rule} inside")
            continue
        else:
            add(stray, f"{rule} in {cname}")
            continue
        if not boxes:
            add(res[n], f"{rule} beside ?")
            continue
        cx = sum(b.center().x for b in boxes) / len(boxes)
        near = min(where[n]["kits"], key=lambda p: max(p[0] - cx, 0.0, cx - p[1]))
        add(res[n], f"{rule} beside {near[2]}")
    if stray:
        res[None] = stray
    return res


def run_kit_rows(cells, run_dir, kits=None):
    """The kit DRC, once, on every cell of cells beside the kit neighbours (kit_rows_layout): returns
    ({cell: {"<rule> beside <kit cell>": count}}, path of the report)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = run_dir / "uxel_kit_rows.gds"
    top, where = kit_rows_layout(cells, gds, kits)
    lyrdb = run_drc("drc kit rows", gds, top, run_dir / "drc", report=True)
    return split_rows(lyrdb, top, where), lyrdb


def run_batch(cells, run_dir):
    """The kit DRC on every cell of cells ({name: gds}) alone and abutted: one run on every cell's abutment
    array (batch_layout) and, beside it, one run on every cell in a row with the kit cells that come nearest its
    edges (run_kit_rows). Returns ({cell: (alone, abutted)}, the two reports): the rows' markers count as
    abutted, named "<rule> beside <kit cell>"; a marker no cell owns (in either run) is under the key None.
    The deck's start-up and its rule set cost about the same for one small cell as for twenty: each run checks
    them all."""
    from concurrent.futures import ThreadPoolExecutor
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = run_dir / "uxel_drc_batch.gds"
    top, where = batch_layout(cells, gds)
    with ThreadPoolExecutor(2) as ex:
        rows = ex.submit(run_kit_rows, cells, run_dir / "kit_rows")
        lyrdb = run_drc("drc batch", gds, top, run_dir / "drc", report=True)
        by_row, rows_db = rows.result()
    res = split_batch(lyrdb, top, where)
    for n, v in by_row.items():
        if n is None:
            a, b = res.get(None, ({}, {}))
            res[None] = ({**a, **v}, {**b, **v})
        else:
            res[n] = (res[n][0], {**res[n][1], **v})
    return res, f"{lyrdb} and {rows_db}"
