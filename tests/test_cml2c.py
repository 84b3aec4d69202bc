"""CML-to-CMOS converters: damaged copies of uxel_cml2c_1, built here in a scratch folder. Each check must
catch its damage and report the specific failure (a crash is not a catch); the real cell passes each check."""
import types

import gdsedit
import klayout.db as db
import pytest
from gdsedit import save as _save

from uxel import cml2c, flow, pex, spec, tech

CELL = "uxel_cml2c_1"
UM = 1000


@pytest.fixture(scope="module")
def family(results):
    """The session's one check of every cell (tests/conftest.py)."""
    return results


@pytest.fixture(scope="module")
def real(family, tmp_path_factory):
    st = family[CELL]
    for step in ("layout", "lvs", "pex"):
        assert st[step]["ok"], f"the real cell must be clean first: {st[step].get('error')}"
    return tmp_path_factory.mktemp("cml2c"), tech.BUILD / CELL / f"{CELL}.gds", spec.load(CELL)


@pytest.mark.parametrize("cell", list(cml2c.CELLS))
def test_schematic_and_model_are_generated(cell):
    """Each converter's schematic and Verilog model are the generator's (sizes live in uxel.cml2c only); a
    converter of uxel.cml2c with no cell folder fails here."""
    assert (tech.CELLS / cell).is_dir(), f"{cell} is a converter of uxel.cml2c.CELLS but cells/{cell}/ is missing"
    assert (tech.CELLS / cell / f"{cell}.sch").read_text() == cml2c.schematic_text(cell), \
        f"{cell}.sch differs from uxel.cml2c.devices(): rewrite it with uxel.cml2c.write_schematic"
    assert (tech.CELLS / cell / f"{cell}.v").read_text() == cml2c.verilog_text(cell)


def test_schematic_check_catches_a_changed_size():
    """Damaged copy: the generator with another tail size no longer matches the committed schematic."""
    saved = dict(cml2c.CELLS[CELL])
    try:
        cml2c.CELLS[CELL]["core"] = {"tail": cml2c.core(CELL)["tail"] + 2}
        assert (tech.CELLS / CELL / f"{CELL}.sch").read_text() != cml2c.schematic_text(CELL)
    finally:
        cml2c.CELLS[CELL] = saved


def _load(gds):
    return gdsedit.load(gds, CELL)


def _li(ly, name):
    return ly.layer(*tech.L[name])


def _box(x1, y1, x2, y2):
    return db.Region(db.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM)))


def _cut(ly, c, layer, boxes):
    """Remove the parts of a layer inside the boxes; asserts that each box hit something."""
    li = _li(ly, layer)
    r = db.Region(c.shapes(li))
    for b in boxes:
        assert not (r & b).is_empty(), f"nothing on {layer} at {b.bbox()}"
        r -= b
    c.shapes(li).clear()
    c.shapes(li).insert(r)


def _z_pin(ly, c, name="Z"):
    """The Metal1.pin box under the Z (or another output's) label."""
    z = [sh for sh in c.shapes(_li(ly, "Metal1.text")).each() if sh.text_string == name][0]
    pins = db.Region(c.shapes(_li(ly, "Metal1.pin")))
    return [p.bbox() for p in pins.each() if p.bbox().contains(z.text_pos)][0]


def _damaged_cell(d, name, gds, cell=CELL):
    """A Cell-like object for a family check: the damaged GDS, its extraction, the real spec."""
    p = pex.extract(cell, gds, d / name / "pex")
    return types.SimpleNamespace(name=cell, dir=d / name, gds=gds, pex=p, spec=spec.load(cell))


def _geometry():
    """Where the real cell's pairs are (from the generator's own plan)."""
    _, px1, px2 = cml2c.fd_plan(CELL)
    return px1, px2


# ---- ngspice versus Verilog: AP and AN swapped in layout and schematic -----------------------------------
# (the AP/AN swap of uxel_cml2c_1 lives in tests/test_damage_suite.py)

# ---- the damaged copies: built and checked side by side (gdsedit.start), each asserted in its own test ------
CMP = "uxel_cml2c_cmp_1"


def _offset(d, gds):
    """Amplitude sweep: the AN pair loses four of its five drain strips (an input offset)."""
    _, px2 = _geometry()
    ly, c = _load(gds)
    # M2's drain strips (odd strips) rise from the device (top 1.03) to the Y bus (1.42): cut four of five
    xs = [px2 + 0.07 + k * 0.51 for k in (1, 3, 5, 7)]
    _cut(ly, c, "Metal1", [_box(x - 0.01, 1.12, x + 0.17, 1.36) for x in xs])
    bad = _save(ly, d / f"{CELL}_offset.gds")
    return cml2c.amplitude_sweep(_damaged_cell(d, "offset", bad))


def _weak(d, gds):
    """Load table: the output inverter loses one of its two fingers."""
    ly, c = _load(gds)
    # I2 (ng=2: strips source, drain, source) ends the Z bar with its drain strip (bar right = strip + 0.16);
    # cut its left source strip where it runs to the top VSS rail and down to the VDD rail
    zb = _z_pin(ly, c)
    x = zb.right / UM - 0.16 - 0.51
    _cut(ly, c, "Metal1", [_box(x - 0.01, 6.75, x + 0.17, 7.10), _box(x - 0.01, 4.05, x + 0.17, 4.25)])
    bad = _save(ly, d / f"{CELL}_weak.gds")
    return cml2c.load_table(_damaged_cell(d, "weak", bad))


def _pulldown(d, gds):
    """Duty cycle: the NMOS mirror's output loses half its fingers (weak pull-down of O)."""
    ly, c = _load(gds)
    # C (over A, left of B) has Via1 at y 6.57 on its two O strips only; remove one (two fingers then drive
    # nothing)
    _, px2 = _geometry()
    v = db.Region(c.shapes(_li(ly, "Via1")))
    hits = [p.bbox() for p in v.each() if abs(p.bbox().center().y - 6.57 * UM) < 10
            and p.bbox().center().x < px2 * UM]
    assert len(hits) == 2, hits
    _cut(ly, c, "Via1", [db.Region(hits[0])])
    bad = _save(ly, d / f"{CELL}_pulldown.gds")
    return cml2c.dcd_power(_damaged_cell(d, "pulldown", bad))


def _dead(d, gds):
    """Kit comparison: Z disconnected from the output inverter."""
    ly, c = _load(gds)
    zb = _z_pin(ly, c)
    x2 = zb.right / UM
    # the drain strip's Metal1 meets the bar at its right end: cut it above and below the bar
    _cut(ly, c, "Metal1", [_box(x2 - 0.17, 5.45, x2 + 0.01, 5.59), _box(x2 - 0.17, 5.87, x2 + 0.01, 6.05)])
    bad = _save(ly, d / f"{CELL}_dead.gds")
    return cml2c.kit_compare(_damaged_cell(d, "dead", bad))


def _weak_zn(d):
    """Z/ZN skew (uxel_cml2c_cmp_1): ZN's output inverter loses one of its two fingers."""
    ly, c = gdsedit.load(tech.BUILD / CMP / f"{CMP}.gds", CMP)
    # B's inverters are A's mirrored: J2's drain strip starts the ZN bar (bar left = strip left) and its other
    # source strip lies one finger pitch right of it; cut that strip where it runs to the top VSS rail and down
    # to the VDD rail
    zb = _z_pin(ly, c, "ZN")
    x = zb.left / UM + 0.51
    _cut(ly, c, "Metal1", [_box(x - 0.01, 6.75, x + 0.17, 7.10), _box(x - 0.01, 4.05, x + 0.17, 4.25)])
    bad = _save(ly, d / f"{CMP}_weak_zn.gds")
    return cml2c.dcd_power(_damaged_cell(d, "weak_zn", bad, CMP))


@pytest.fixture(scope="module")
def damaged(family, real):
    d, gds, _ = real
    jobs = {"offset": lambda: _offset(d, gds), "weak": lambda: _weak(d, gds),
            "pulldown": lambda: _pulldown(d, gds), "dead": lambda: _dead(d, gds)}
    jobs["weak_zn"] = lambda: _weak_zn(d)
    return gdsedit.start(jobs)


def test_amplitude_sweep_catches_unbalanced_pair(family, real, damaged):
    d, gds, s = real
    assert family[CELL]["x_amplitude_sweep"]["ok"]
    r = damaged["offset"].result()
    assert not r["ok"], "the amplitude sweep passed a pair with an input offset"
    promise = s["swing"]["min_input_mv"]
    assert any(m is None or m > promise for m in r["min_swing_mv"].values()), r["min_swing_mv"]
    assert "minimum swing" in r["why"] or "no amplitude" in r["why"]


def test_load_table_catches_weak_output(family, real, damaged):
    d, gds, s = real
    assert family[CELL]["x_load_table"]["ok"]
    r = damaged["weak"].result()
    assert not r["ok"], "the load table passed an output inverter with half its drive"
    assert "ps at 20 fF >" in r["why"] and f"{s['delay']['max_ps']} ps" in r["why"]


def test_dcd_catches_weak_pulldown(family, real, damaged):
    """The real uxel_cml2c_1 meets its duty promise at tt (at ss its steady-state duty misses it: a row of the unmet
    list, tests/test_dcd_steady.py). With half its pull-down, Z no longer toggles at 5 Gb/s in steady state at tt:
    no whole period to read, so the check fails undecided there (a failure of the run, not a row of the list)."""
    d, gds, s = real
    rec = family[CELL]["x_dcd_power"]
    assert rec["ok"] or flow.unmet_only(rec), rec.get("error")
    assert not any(m.startswith("tt:") for m in rec["detail"]["misses"]), rec["detail"]["misses"]
    r = damaged["pulldown"].result()
    assert not r["ok"], "the DCD check passed a converter with half its pull-down"
    assert any(f.startswith("tt: duty cycle of Z not read") for f in r["fails"]) and not flow.missed_only(r), r["why"]


def test_kit_compare_catches_dead_output(family, real, damaged):
    d, gds, s = real
    assert family[CELL]["x_kit_compare"]["ok"]
    r = damaged["dead"].result()
    assert not r["ok"], "the kit comparison passed a converter whose output is cut off"
    assert "missed or inverted an edge" in r["why"]


def test_skew_catches_weak_zn_output(family, damaged):
    st = family[CMP]
    for step in ("lvs", "pex", "x_dcd_power"):
        assert st[step]["ok"], f"the real cell must be clean first: {st[step].get('error')}"
    s = spec.load(CMP)
    r = damaged["weak_zn"].result()
    assert not r["ok"], "the DCD/skew check passed a complementary converter whose ZN stage has half its drive"
    assert "Z/ZN skew" in r["why"] and f"> {s['skew']['max_ps']} ps" in r["why"], r["why"]
