"""The one kit DRC run of every cell (uxel.drc.run_batch): how its markers are split back by cell, on a report
database written here (the kit's run on a real damaged cell is in test_damage_suite.py)."""
import klayout.db as db
import klayout.rdb as rdb

from uxel import drc, flow

TOP = "uxel_drc_batch"
# two arrays stacked in the batch: their boxes (batch coordinates, um), offsets and lone copies (own coordinates)
WHERE = {
    "uxel_a": {"top": "abut_uxel_a", "cells": {"uxel_a", "sg13g2_inv_1"}, "at": (0.0, 0.0),
               "box": db.DBox(0, 0, 100, 20), "lone": db.DBox(0, 0, 10, 7.56)},
    "uxel_b": {"top": "abut_uxel_b", "cells": {"uxel_b", "sg13g2_inv_1$1"}, "at": (0.0, 60.0),
               "box": db.DBox(0, 60, 100, 80), "lone": db.DBox(0, 0, 10, 7.56)},
}


def _report(tmp_path, markers):
    """A report database holding markers [(cell the marker is reported in, rule, box in that cell's
    coordinates)]."""
    r = rdb.ReportDatabase("batch")
    cells, cats = {}, {}
    for cell, rule, box in markers:
        c = cells.setdefault(cell, r.create_cell(cell))
        k = cats.setdefault(rule, r.create_category(rule))
        it = r.create_item(c.rdb_id(), k.rdb_id())
        it.add_value(box)
    path = tmp_path / "batch.lyrdb"
    r.save(str(path))
    return path


def _steps(path, name):
    res = drc.split_batch(path, TOP, WHERE)
    return res, flow._drc_steps(name, {"cells": res, "report": str(path), "seconds": 2.0, "cpu": 2.0, "n": 2})


def test_clean_batch_passes_every_cell(tmp_path):
    res, steps = _steps(_report(tmp_path, []), "uxel_a")
    assert res == {"uxel_a": ({}, {}), "uxel_b": ({}, {})}
    assert all(s["ok"] for s in steps)
    assert steps[0]["cpu"] == 1.0 and steps[1]["cpu"] == 0.0, "the run's share is counted once, in drc"


def test_markers_go_to_their_cell_alone_or_abutted(tmp_path):
    """In a cell of uxel_b's tree: uxel_b alone and abutted. In uxel_a's array top: on the lone copy, uxel_a
    alone; elsewhere, uxel_a abutted. In the batch's top cell: moved into the array whose box holds it."""
    path = _report(tmp_path, [("uxel_b", "M1.b", db.DBox(1, 1, 2, 2)),
                              ("sg13g2_inv_1$1", "Cnt.a", db.DBox(1, 1, 2, 2)),
                              ("abut_uxel_a", "M2.a", db.DBox(2, 2, 3, 3)),        # on uxel_a's lone copy
                              ("abut_uxel_a", "Act.b", db.DBox(50, 2, 51, 3)),     # in the array
                              (TOP, "NW.b", db.DBox(50, 62, 51, 63))])             # uxel_b's array
    res, _ = _steps(path, "uxel_a")
    assert res["uxel_b"] == ({"M1.b": 1, "Cnt.a": 1}, {"M1.b": 1, "Cnt.a": 1, "NW.b": 1}), res
    assert res["uxel_a"] == ({"M2.a": 1}, {"Act.b": 1}), res
    assert None not in res
    _, (alone, abut) = _steps(path, "uxel_a")
    assert not alone["ok"] and "DRC (cell alone): 1 violations ['M2.a']" in alone["error"]
    assert not abut["ok"] and "abutment DRC: 1 violations ['Act.b']" in abut["error"]


def test_a_marker_no_cell_owns_fails_every_cell(tmp_path):
    """Just past the arrays (between them, in the batch's top cell): no cell is clean, and each says why."""
    path = _report(tmp_path, [(TOP, "M1.b", db.DBox(50, 30, 51, 31))])
    res, _ = _steps(path, "uxel_a")
    assert res[None] == ({"M1.b": 1}, {"M1.b": 1}) and res["uxel_a"] == ({}, {})
    for name in ("uxel_a", "uxel_b"):
        _, (alone, abut) = _steps(path, name)
        assert not alone["ok"] and not abut["ok"]
        assert "and 1 markers of no cell ['M1.b']" in alone["error"]


def test_a_failed_batch_fails_every_cell():
    steps = flow._drc_steps("uxel_a", {"error": "drc batch: run_drc.py failed (exit 1): boom", "seconds": 0,
                                       "cpu": 0, "n": 2})
    assert all(not s["ok"] and "run_drc.py failed" in s["error"] for s in steps)


# ---- the rows beside the kit's nearest cells (drc.split_rows) and rules a cell breaks alone -------------------

ROWS_TOP = "uxel_kit_rows"
ROWS = {"uxel_a": {"row": "kitrow_uxel_a", "at": (0.0, 0.0), "box": db.DBox(0, 0, 60, 7.56),
                   "kits": [(10.0, 12.4, "sg13g2_buf_2", "R0"), (22.4, 24.8, "sg13g2_buf_2", "MY"),
                            (34.8, 43.0, "sg13g2_slgcp_1", "R0")]},
        "uxel_b": {"row": "kitrow_uxel_b", "at": (0.0, 47.56), "box": db.DBox(0, 47.56, 60, 55.12),
                   "kits": [(10.0, 12.4, "sg13g2_buf_2", "R0")]}}


def test_row_markers_name_the_kit_cell_beside_them(tmp_path):
    """A marker in a row names the kit cell nearest it (either side of the boundary); one in the Uxel cell is
    'inside'; one in the rows' top cell inside a row's box is moved into that row; one in a kit cell, or in no
    row, belongs to no cell."""
    path = _report(tmp_path, [("kitrow_uxel_a", "NW.f", db.DBox(34.6, 2, 34.7, 3)),        # left of slgcp_1
                              ("kitrow_uxel_a$VAR1", "pSD.b", db.DBox(12.5, 2, 12.6, 3)),  # right of buf_2
                              ("uxel_b", "M1.b", db.DBox(1, 1, 2, 2)),
                              (ROWS_TOP, "NW.d", db.DBox(11, 49, 11.1, 49.1)),             # uxel_b's row
                              ("sg13g2_buf_2", "Cnt.a", db.DBox(1, 1, 1.1, 1.1)),
                              (ROWS_TOP, "M2.a", db.DBox(10, 30, 11, 31))])                # between the rows
    res = drc.split_rows(path, ROWS_TOP, ROWS)
    assert res["uxel_a"] == {"NW.f beside sg13g2_slgcp_1": 1, "pSD.b beside sg13g2_buf_2": 1}, res
    assert res["uxel_b"] == {"M1.b inside": 1, "NW.d beside sg13g2_buf_2": 1}, res
    assert res[None] == {"Cnt.a in sg13g2_buf_2": 1, "M2.a": 1}, res


def _fill_batch(alone, abut=None, stray=None):
    cells = {"uxel_fill_1": (alone, abut or {})}
    if stray:
        cells[None] = (stray, stray)
    return {"cells": cells, "report": "r.lyrdb", "seconds": 1.0, "cpu": 1.0, "n": 1}


def test_rules_a_cell_breaks_alone_stand_unmet_and_nothing_else(monkeypatch):
    """A rule that targets.toml lists as broken by the cell alone (kind drc) makes its lone-copy step a row of
    the unmet list, not a failure; another rule beside it, a stray marker, or the same rule abutted fail."""
    monkeypatch.setattr(flow.unmet, "drc_alone_known", lambda: {"uxel_fill_1": ("fill_alone", {"pSD.k"})})
    alone, abut = flow._drc_steps("uxel_fill_1", _fill_batch({"pSD.k": 2}))
    assert flow.unmet_only(alone) and alone["unmet_row"] == "fill_alone" and abut["ok"], alone
    for batch in (_fill_batch({"pSD.k": 2, "M1.b": 1}), _fill_batch({"pSD.k": 2}, stray={"M1.b": 1})):
        alone, _ = flow._drc_steps("uxel_fill_1", batch)
        assert not alone["ok"] and not flow.unmet_only(alone), alone
    _, abut = flow._drc_steps("uxel_fill_1", _fill_batch({}, {"pSD.k": 1}))
    assert not abut["ok"] and not flow.unmet_only(abut), abut
