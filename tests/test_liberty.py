"""Liberty views: regenerated equal committed (the three .lib files and lib/between.json, the tables read between
their index points), OpenSTA reads them cleanly and lists every arc, one arc per cell re-simulated finger by finger
between index points with the characterisation's own deck builder and edge measurement, agreeing with
lib/between.json's verdicts (char.verify: it checks the merged fingers and the report, and cannot see a fault in
the deck or the measurement; the entries are compared with a bench that shares neither in test_lib_entries.py and
test_lib_between.py), and damaged copies that the checks must catch (the halved delay the re-simulation must catch
is in test_damage_suite.py)."""
import re
import shutil
import subprocess

import pytest

from uxel import char, spec, tech
from uxel import lef as leflib

CELLS = tech.cell_names()
TIMED = [c for c in CELLS if spec.load(c)["kind"] == "cml"]
LIBS = [char.LIB_DIR / f"{char.LIBS[c]}.lib" for c in char.CORNERS]


@pytest.fixture(scope="module")
def regenerated(char_run):
    """Every cell characterised again at the three corners, into build/char/test_libs (all cores;
    `python3 -m uxel.char --out build/char/test_libs`, started by tests/conftest.py once the cells are built)."""
    rc, lines, out = char_run
    assert rc == 0, "characterisation failed: " + " | ".join(ln for ln in lines if ln.startswith("FAIL"))[-2000:]
    assert [ln for ln in lines if ln.startswith("wrote ")] == [f"wrote {out / (char.LIBS[c] + '.lib')}"
                                                              for c in char.CORNERS], lines[-5:]
    return out


def test_regenerated_equals_committed(regenerated):
    c = char.compare_libs(char.LIB_DIR, regenerated)
    assert c["ok"], c["why"]


def test_compare_catches_one_changed_value(regenerated, tmp_path):
    """Damaged copy: one table value of the typical library changed in a scratch copy."""
    for f in list(regenerated.glob("*.lib")) + [regenerated / char.BETWEEN]:
        shutil.copy(f, tmp_path / f.name)
    lib = tmp_path / f"{char.LIBS['tt']}.lib"
    lines = lib.read_text().splitlines(keepends=True)
    i = next(k for k, ln in enumerate(lines) if re.match(r'\s+"[-0-9.e]+,', ln))
    first = lines[i].split('"')[1].split(",")[0]
    lines[i] = lines[i].replace(first, char.fmt(float(first) * 1.01), 1)
    lib.write_text("".join(lines))
    c = char.compare_libs(regenerated, tmp_path)
    assert not c["ok"]
    assert f"line {i + 1} differs" in c["why"]


def _sta(tcl, tmp_path):
    f = tmp_path / "run.tcl"
    f.write_text(tcl + "\nexit\n")
    r = subprocess.run([tech.tool("sta"), "-no_init", "-no_splash", "-exit", str(f)], capture_output=True,
                       text=True, timeout=300)
    return r.stdout + r.stderr


def _lib_arcs(lib):
    """{cell: {(related, pin)}} from the .lib itself (liberty-parser)."""
    from liberty.parser import parse_liberty
    L = parse_liberty(lib.read_text())
    out = {}
    for cg in L.get_groups("cell"):
        name = str(cg.args[0]).strip('"')
        out[name] = {(str(t["related_pin"]).strip('"'), str(pg.args[0]).strip('"'))
                     for pg in cg.get_groups("pin") for t in pg.get_groups("timing")}
    return out


@pytest.mark.parametrize("lib", LIBS, ids=[char.LIBS[c] for c in char.CORNERS])
def test_opensta_reads_and_lists_arcs(lib, tmp_path):
    assert lib.exists(), f"{lib} missing (python3 -m uxel.char)"
    name = lib.stem
    text = lib.read_text()
    assert "zero crossing" in text.split("*/")[0], "the header must state the CML modelling and thresholds"
    tcl = [f"read_liberty {lib}"] + [f'puts "CELL {c}"\nreport_lib_cell {name}/{c}' for c in CELLS]
    log = _sta("\n".join(tcl), tmp_path)
    bad = [ln for ln in log.splitlines() if re.search(r"warning|error", ln, re.I)]
    assert not bad, f"OpenSTA on {lib}: {bad[:3]}"
    expected = _lib_arcs(lib)
    blocks = dict(re.findall(r"CELL (\S+)\n(.*?)(?=CELL |\Z)", log, re.S))
    for c in CELLS:
        assert c in expected, f"{c} missing from {lib.name}"
        assert c in blocks and f"Cell {c}" in blocks[c], f"report_lib_cell lists nothing for {c}"
        listed = set(re.findall(r"^ (\S+) -> (\S+)$", blocks[c], re.M))
        assert listed == expected[c], f"{c}: OpenSTA arcs {sorted(listed)} vs .lib {sorted(expected[c])}"
        if c in TIMED:
            assert listed, f"{c}: a CML cell with no timing arcs"
        else:
            assert not listed, f"{c}: a {spec.load(c)['kind']} cell must carry no arcs"


def _damaged_opensta_lib(tmp_path):
    lib = tmp_path / "bad.lib"
    text = LIBS[0].read_text()
    lib.write_text(re.sub(r'related_pin : "[^"]+"', 'related_pin : "QQ"', text, count=1))
    return lib


def test_opensta_check_catches_broken_lib(tmp_path):
    """Damaged copy: an arc related to a pin the cell does not have must make OpenSTA warn."""
    lib = _damaged_opensta_lib(tmp_path)
    log = _sta(f"read_liberty {lib}", tmp_path)
    assert re.search(r"warning.*port QQ not found", log, re.I), log


@pytest.mark.parametrize("cell", TIMED)
def test_resimulated_arc_agrees_with_the_between_report(cell):
    """One arc per cell simulated finger by finger between index points: each of its four tables is within the
    limit of targets.toml liberty_between exactly where lib/between.json (merged fingers) says so."""
    v = char.verify(cell)
    assert v["ok"], v["why"]
    assert sorted(r["kind"] for r in v["rows"]) == sorted(k for k, _, _ in char.KINDS)
    i1, i2, _, _ = char.read_lib_table(LIBS[0], cell, v["arc"].split()[2], v["arc"].split()[0])
    assert v["slew_ns"] not in list(i1) and v["load_pf"] not in list(i2), "the point must be off the grid"
    assert i1[1] < v["slew_ns"] < i1[2] and i2[2] < v["load_pf"] < i2[3], "the point lies in its square"


def test_regenerated_report_equals_committed(regenerated):
    """lib/between.json is part of what the characterisation writes: regenerated equal (compare_libs), and one line
    changed, or the file missing, in a copy makes the comparison fail naming it."""
    assert (regenerated / char.BETWEEN).read_text() == (char.LIB_DIR / char.BETWEEN).read_text()


def test_compare_catches_a_changed_or_missing_report(regenerated, tmp_path):
    for f in list(regenerated.glob("*.lib")) + [regenerated / char.BETWEEN]:
        shutil.copy(f, tmp_path / f.name)
    assert char.compare_libs(regenerated, tmp_path)["ok"]
    rep = tmp_path / char.BETWEEN
    text = rep.read_text()
    i = text.index('"sim_ps": ')
    j = text.index(",", i)
    rep.write_text(text[:i] + '"sim_ps": 1' + text[j:])
    c = char.compare_libs(regenerated, tmp_path)
    assert not c["ok"] and f"{char.BETWEEN}: line" in c["why"], c["why"]
    rep.unlink()
    c = char.compare_libs(regenerated, tmp_path)
    assert not c["ok"] and f"{char.BETWEEN}: missing" in c["why"], c["why"]


def test_timed_cells_are_the_cml_cells():
    """verify re-simulates the CML cells and refuses the others: no other cell may carry an arc in lib/, and
    every CML cell is in every library with arcs."""
    assert TIMED, "no CML cell: nothing is re-simulated"
    timed, untimed = char.timed_cells()
    assert timed == TIMED and set(untimed) == set(CELLS) - set(TIMED)
    for lib in LIBS:
        groups = char.timing_groups(lib)
        assert all(groups.get(c) for c in TIMED), f"{lib.name}: CML cells without arcs: " \
            f"{[c for c in TIMED if not groups.get(c)]}"


def test_datasheet_text_states_thresholds():
    assert TIMED, "no CML cell to state the thresholds for"
    t = char.datasheet_text(TIMED[0])
    assert "zero crossing" in t and "20/80" in t


def _direction_misfits(lib_text, lef):
    """["<cell>/<pin>: Liberty <dir>, LEF <DIR>"] for every pin whose Liberty direction is not its DIRECTION in
    lef (uxel.lef.parse; supplies left out: the Liberty carries them as pg_pin); a cell or pin missing on one side
    is a misfit too."""
    from liberty.parser import parse_liberty
    out = []
    for cg in parse_liberty(lib_text).get_groups("cell"):
        cell = str(cg.args[0]).strip('"')
        pins = {str(p.args[0]).strip('"'): str(p["direction"]).strip('"') for p in cg.get_groups("pin")}
        want = {p: (d["direction"] or "").lower() for p, d in lef.get(cell, {"pins": {}})["pins"].items()
                if p not in ("VDD", "VSS")}
        for p in sorted(set(pins) | set(want)):
            if pins.get(p) != want.get(p):
                out.append(f"{cell}/{p}: Liberty {pins.get(p)}, LEF {want.get(p)}")
    return out


@pytest.mark.parametrize("lib", LIBS, ids=[char.LIBS[c] for c in char.CORNERS])
def test_pin_directions_are_the_lef_directions(lib):
    """OpenSTA counts an inout pin as a driver and a load of its net: a bias cell's VBN (LEF OUTPUT) must be an
    output, a bias receiver's VBN (LEF INPUT) an input. A copy with uxel_bias_replica's VBN inout is caught."""
    lef = leflib.parse(char.LIB_DIR / "uxel.lef")
    text = lib.read_text()
    assert _direction_misfits(text, lef) == []
    m = re.search(r"(cell \(uxel_bias_replica\) \{.*?pin \(VBN\) \{\s*direction : )output;", text, re.S)
    assert m, "uxel_bias_replica/VBN is not an output"
    bad = text[:m.start()] + m.group(1) + "inout;" + text[m.end():]
    assert _direction_misfits(bad, lef) == ["uxel_bias_replica/VBN: Liberty inout, LEF output"]
