"""The committed Liberty files against a bench written apart from the characterisation (tests/libbench.py), and
against the case c-lib-entries (tests/fixtures/c-lib-entries/entries.toml, a copy of the shared case: five arcs
measured by yet another bench). Every cell with arcs, in each of the three libraries, every entry type:
cell_rise/cell_fall, rise/fall_transition, rise/fall_power at two index points of each table (slew index 1 with
load index 3, slew index 3 with load index 1; the worst over the input states that move the pin), timing_sense,
the set of arcs, function, leakage per state, cell_leakage_power, every pin capacitance. Limit: 10 %
(libbench.TOL, the case's), energies to within 10 % or 1.2 fJ (libbench.ENERGY_FLOOR_PJ; its reason measured in
test_energy_window).

Damaged copies the check must fail: rise and fall transitions swapped in every table of a library (the case's
fault, as a file); the same swap planted in the characterisation (tests/faults/char_transitions_swapped.patch,
applied to a copy of uxel/, which characterises uxel_c2cml_1 at tt); a delay doubled and halved; one timing_sense
inverted; the least over states written where the worst belongs; a pin capacitance, a leakage and an energy doubled;
a function changed; an arc dropped. Each entry kind just past 10 % on each side fails, just inside passes, one entry
in one library among all the others; so does each figure of the case. A missing or garbled input (library, header
line, extraction, data file, ngspice deck) fails naming it."""
import copy
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import faultscan
import libbench as lb
from uxel import char, tech

HERE = Path(__file__).resolve().parent
CASE = HERE / "fixtures" / "c-lib-entries" / "entries.toml"
LIBS = sorted(tech.ROOT.glob("lib/*.lib"))
WHERE = ((1, 3), (3, 1))


def _case():
    return tomllib.loads(CASE.read_text())["entry"]


def _lib_of(entry):
    return tech.ROOT / "lib" / f"uxel_{entry['lib']}.lib"


def _arc(entry):
    m = re.match(r"(\w+) -> (\w+)", entry["arc"])
    assert m, f"{CASE}: arc '{entry['arc']}' not understood"
    return m.group(1), m.group(2)


def _case_points():
    pts = {}
    for e in _case():
        pts.setdefault((_lib_of(e).stem, e["cell"]), []).append((e["slew_ns"] * 1e-9, e["load_pf"] * 1e-12))
    return pts


@pytest.fixture(scope="module")
def libs():
    assert len(LIBS) == 3, f"lib/ holds {len(LIBS)} Liberty files, 3 expected"
    return {p.stem: lb.read_lib(p) for p in LIBS}


@pytest.fixture(scope="module")
def figures(results, libs):
    """Every cell with arcs in each library, measured by the bench at the two index points and the case's points
    (all cores, one ngspice per worker, build/libbench/)."""
    pairs = [(lib["path"], c) for lib in libs.values() for c in lb.timed(lib)]
    assert len(pairs) >= 3 * 12, f"{len(pairs)} (library, cell) pairs with arcs"
    out = tech.BUILD / "libbench"
    shutil.rmtree(out, ignore_errors=True)
    return lb.measure(pairs, where=WHERE, root=out, extra=_case_points())


_COMMITTED = {}


def _rows(libs, figures, damaged=None):
    """Every row of every (library, cell); damaged: {lib stem: lib dict} to use instead of the committed one (the
    committed libraries' rows are compared once and kept)."""
    rows = []
    for (name, cell), fig in figures.items():
        if damaged and name in damaged:
            rows += lb.compare(damaged[name], cell, fig)
        else:
            if (name, cell) not in _COMMITTED:
                _COMMITTED[(name, cell)] = lb.compare(libs[name], cell, fig)
            rows += _COMMITTED[(name, cell)]
    return rows


def _failed(rows):
    return [r for r in rows if not r["ok"]]


# ---- the committed libraries ------------------------------------------------------------------------------

def test_committed_libraries_agree_with_the_bench(libs, figures):
    rows = _rows(libs, figures)
    bad = _failed(rows)
    assert not bad, f"{len(bad)} of {len(rows)} entries off: " + "; ".join(lb.describe(r) for r in bad[:6])
    kinds = {r["what"] for r in rows}
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
              "timing_sense", "function", "leakage_power", "cell_leakage_power", "capacitance",
              "rise_capacitance", "fall_capacitance"):
        assert k in kinds, f"no {k} entry was compared"
    for name in libs:
        assert any(name in r["where"] for r in rows), f"{name}: nothing compared"


def test_case_entries_against_committed_libraries():
    """The case's figures against the committed tables at its own index points, 10 %."""
    for e in _case():
        rel, out = _arc(e)
        lib = lb.read_lib(_lib_of(e))
        arc = lib["cells"][e["cell"]]["pins"][out]["timing"][rel]
        pt = (e["slew_ns"] * 1e-9, e["load_pf"] * 1e-12)
        n = 0
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if f"{kind}_ps" not in e:
                continue
            got = lb._at(arc["tables"][kind], pt, lib["head"]) * lib["head"]["time_unit"] * 1e12
            want = e[f"{kind}_ps"]
            assert abs(got - want) <= 0.10 * want, \
                f"{e['lib']} {e['cell']} {e['arc']} {kind}: table {got:.2f} ps, case {want:.2f} ps"
            n += 1
        assert n >= 2, f"{e['cell']}: the case entry gives {n} figures"


def _case_fails(lib_path, entry):
    """The kinds of the case entry whose table value at its point is more than 10 % off (lib_path: a file or a
    read_lib dict)."""
    rel, out = _arc(entry)
    lib = lb.read_lib(lib_path) if isinstance(lib_path, (str, Path)) else lib_path
    arc = lib["cells"][entry["cell"]]["pins"][out]["timing"][rel]
    pt = (entry["slew_ns"] * 1e-9, entry["load_pf"] * 1e-12)
    return [k for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition") if f"{k}_ps" in entry and
            abs(lb._at(arc["tables"][k], pt, lib["head"]) * 1e12 * lib["head"]["time_unit"] - entry[f"{k}_ps"])
            > 0.10 * entry[f"{k}_ps"]]


def test_case_check_at_its_limit(libs):
    """Each figure of each case entry: its table value at the point set to 1.101 and 0.899 times the case's fails
    that figure alone; 1.099 and 0.901 times pass."""
    for e in _case():
        rel, out = _arc(e)
        name = _lib_of(e).stem
        pt = (e["slew_ns"] * 1e-9, e["load_pf"] * 1e-12)
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if f"{kind}_ps" not in e:
                continue
            for factor, fails in ((1.101, True), (0.899, True), (1.099, False), (0.901, False)):
                d = copy.deepcopy(libs[name])
                i1, i2, v = d["cells"][e["cell"]]["pins"][out]["timing"][rel]["tables"][kind]
                v = v.copy()
                i = int(np.nonzero(np.isclose(i1 * 1e-9, pt[0], rtol=1e-6, atol=0))[0][0])
                j = int(np.nonzero(np.isclose(i2 * 1e-12, pt[1], rtol=1e-6, atol=0))[0][0])
                v[i, j] = e[f"{kind}_ps"] * factor * 1e-12 / d["head"]["time_unit"]
                d["cells"][e["cell"]]["pins"][out]["timing"][rel]["tables"][kind] = (i1, i2, v)
                assert _case_fails(d, e) == ([kind] if fails else []), (e["cell"], kind, factor)


def test_bench_reproduces_the_case(figures):
    """The bench at the case's points against the case's separate bench: 2 % (the two share nothing but the kit)."""
    for e in _case():
        rel, out = _arc(e)
        fig = figures[(_lib_of(e).stem, e["cell"])]
        inp = next(n for n, pins in lb.pin_roles(lb.read_lib(_lib_of(e))["cells"][e["cell"]])[0].items()
                   if rel in [p for p, _ in pins])
        pt = (e["slew_ns"] * 1e-9, e["load_pf"] * 1e-12)
        for kind, q in (("cell_rise", "delay"), ("cell_fall", "delay"), ("rise_transition", "trans"),
                        ("fall_transition", "trans")):
            if f"{kind}_ps" not in e:
                continue
            d = "rise" if "rise" in kind else "fall"
            vals = [ed["outs"][out][q] for ed in fig["edges"][inp] if ed["point"] == pt and out in ed["outs"]
                    and ed["outs"][out]["dir"] == d]
            got = lb.worst(vals) * 1e12
            assert abs(got - e[f"{kind}_ps"]) <= 0.02 * e[f"{kind}_ps"], \
                f"{e['cell']} {e['arc']} {kind}: bench {got:.2f} ps, case {e[f'{kind}_ps']:.2f} ps"


# ---- damaged libraries ------------------------------------------------------------------------------------

def _swap_transitions(text):
    return re.sub(r"\b(rise|fall)_transition \(", lambda m: ("fall" if m.group(1) == "rise" else "rise")
                  + "_transition (", text)


def test_transitions_swapped_in_a_library_fail(libs, figures, tmp_path):
    """The case's fault as a file: every rise_transition table written as fall_transition and back, in one library
    at a time; the bench fails the transition rows of that library and only those; the case fails too."""
    for name, lib in libs.items():
        bad = tmp_path / f"{name}.lib"
        bad.write_text(_swap_transitions(lib["path"].read_text()))
        rows = _failed(_rows(libs, figures, {name: lb.read_lib(bad)}))
        assert rows, f"{name}: swapped transitions passed"
        assert {r["what"] for r in rows} == {"rise_transition", "fall_transition"}, {r["what"] for r in rows}
        assert all(r["where"].startswith(bad.name) for r in rows)
        for e in _case():
            if _lib_of(e).stem == name and "rise_transition_ps" in e:
                assert _case_fails(bad, e), f"the case passes {e['cell']} with swapped transitions"


def _one(libs, name, cell, fn):
    """A deep copy of library name with fn(cell dict) applied to one cell."""
    d = copy.deepcopy(libs[name])
    fn(d["cells"][cell])
    return {name: d}


def _first_arc(libs, name, cell):
    c = libs[name]["cells"][cell]
    o = next(o for o, p in c["pins"].items() if p["timing"])
    rel = next(iter(c["pins"][o]["timing"]))
    return o, rel


TYP, SLOW, FAST = "uxel_typ_1p20V_25C", "uxel_slow_1p08V_125C", "uxel_fast_1p32V_m40C"


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_delay_doubled_or_halved_fails(libs, figures, factor):
    o, rel = _first_arc(libs, SLOW, "uxel_cmlbuf_2")

    def hit(c):
        i1, i2, v = c["pins"][o]["timing"][rel]["tables"]["cell_rise"]
        c["pins"][o]["timing"][rel]["tables"]["cell_rise"] = (i1, i2, v * factor)
    bad = _failed(_rows(libs, figures, _one(libs, SLOW, "uxel_cmlbuf_2", hit)))
    assert bad and all(r["what"] == "cell_rise" and f"uxel_cmlbuf_2 {rel} -> {o}" in r["where"] for r in bad), bad


def test_a_timing_sense_inverted_fails(libs, figures):
    o, rel = _first_arc(libs, FAST, "uxel_c2cml_en_2")

    def hit(c):
        s = c["pins"][o]["timing"][rel]["sense"]
        c["pins"][o]["timing"][rel]["sense"] = "negative_unate" if s == "positive_unate" else "positive_unate"
    bad = _failed(_rows(libs, figures, _one(libs, FAST, "uxel_c2cml_en_2", hit)))
    assert [r["what"] for r in bad] == ["timing_sense"], bad


def _states(fig, inp, out, d, pt, q):
    return [ed["outs"][out][q] for ed in fig["edges"][inp] if ed["point"] == pt and out in ed["outs"]
            and ed["outs"][out]["dir"] == d]


def test_least_over_states_in_place_of_the_worst_fails(libs, figures):
    """uxel_c2cml_mux2_2, S -> ZP cell_rise: its states give unequal delays; the table holding the least of them at
    the bench's points fails, the worst passes (the worst taken by libbench.worst, in both orders below)."""
    fig = figures[(TYP, "uxel_c2cml_mux2_2")]
    least = {}
    for pt in fig["points"][:2]:
        vals = _states(fig, "S", "ZP", "rise", pt, "delay")
        assert len(vals) >= 2 and max(vals) > 1.15 * min(vals), f"states not unequal enough at {pt}: {vals}"
        least[pt] = min(vals)

    def hit(c):
        i1, i2, v = c["pins"]["ZP"]["timing"]["S"]["tables"]["cell_rise"]
        v = v.copy()
        for (s, ld), val in least.items():
            i = int(np.argmin(abs(i1 * 1e-9 - s)))
            j = int(np.argmin(abs(i2 * 1e-12 - ld)))
            v[i, j] = val * 1e9
        c["pins"]["ZP"]["timing"]["S"]["tables"]["cell_rise"] = (i1, i2, v)
    bad = _failed(_rows(libs, figures, _one(libs, TYP, "uxel_c2cml_mux2_2", hit)))
    assert len(bad) == 2 and all(r["what"] == "cell_rise" and "S -> ZP" in r["where"] for r in bad), bad


def test_worst_is_the_largest_in_both_orders():
    assert lb.worst([1.0, 3.0]) == 3.0 and lb.worst([3.0, 1.0]) == 3.0
    assert lb.worst([-2.0, -5.0]) == -2.0 and lb.worst([-5.0, -2.0]) == -2.0
    with pytest.raises(lb.BenchError):
        lb.worst([])


@pytest.mark.parametrize("what", ["capacitance", "leakage", "energy", "function", "arc"])
def test_other_entries_damaged_fail(libs, figures, what):
    cell = "uxel_cml2c_2"
    o, rel = _first_arc(libs, TYP, cell)

    def hit(c):
        if what == "capacitance":
            c["pins"][rel]["rise_capacitance"] *= 2
        elif what == "leakage":
            c["leakage"][0] = (c["leakage"][0][0], c["leakage"][0][1] * 2)
        elif what == "energy":
            pw = c["pins"][o]["power"][rel]
            i1, i2, v = pw["fall_power"]
            pw["fall_power"] = (i1, i2, v * 2)
        elif what == "function":
            c["pins"][o]["function"] = "!(" + c["pins"][o]["function"] + ")"
        else:
            del c["pins"][o]["timing"][rel]
    kind = {"capacitance": "rise_capacitance", "leakage": "leakage_power", "energy": "fall_power",
            "function": "function", "arc": "arc"}[what]
    if what == "energy":
        i1, i2, v = libs[TYP]["cells"][cell]["pins"][o]["power"][rel]["fall_power"]
        assert abs(v).min() * libs[TYP]["head"]["energy_unit"] > 2 * lb.ENERGY_FLOOR_PJ * 1e-12, \
            "the energy chosen is too small for a factor of 2 to pass the floor"
    bad = _failed(_rows(libs, figures, _one(libs, TYP, cell, hit)))
    assert bad and {r["what"] for r in bad} == {kind}, bad


def _reordered(lib):
    """The same library with its cells and each cell's pins in the opposite order."""
    d = copy.deepcopy(lib)
    d["cells"] = {c: dict(d["cells"][c], pins=dict(reversed(list(d["cells"][c]["pins"].items()))))
                  for c in reversed(list(d["cells"]))}
    return d


def test_limits_hold_the_greatest_in_both_orders(libs):
    """max_transition, max_capacitance and default_max_transition against the tables (no simulation); the library
    holds pins of 0.3 ns and of 0.5 ns: the default written as the least of them fails, in either order of the
    cells and pins."""
    for name, lib in libs.items():
        for d in (lib, _reordered(lib)):
            rows = lb.limits(d)
            assert all(r["ok"] for r in rows), [lb.describe(r) for r in rows if not r["ok"]][:3]
            assert {r["what"] for r in rows} == {"max_transition", "max_capacitance", "default_max_transition"}
        pins = {p["max_transition"] for c in lib["cells"].values() for p in c["pins"].values() if p["max_transition"]}
        assert len(pins) >= 2, f"{name}: pins' max_transition all {pins}: no unequal inputs"
        for d in (copy.deepcopy(lib), _reordered(lib)):
            d["head"]["default_max_transition"] = min(pins)
            bad = [r for r in lb.limits(d) if not r["ok"]]
            assert [r["what"] for r in bad] == ["default_max_transition"], bad
        d = copy.deepcopy(lib)
        cell = lb.timed(lib)[0]
        pin = next(p for p, v in d["cells"][cell]["pins"].items() if v["max_transition"])
        d["cells"][cell]["pins"][pin]["max_transition"] *= 0.5
        assert [r["what"] for r in lb.limits(d) if not r["ok"]] == ["max_transition"]
        d = copy.deepcopy(lib)
        out = next(p for p, v in d["cells"][cell]["pins"].items() if v["max_capacitance"])
        d["cells"][cell]["pins"][out]["max_capacitance"] *= 0.5
        assert [r["what"] for r in lb.limits(d) if not r["ok"]] == ["max_capacitance"]


# ---- each kind just past and just inside the limit, one entry among all -----------------------------------

def _set_entry(libs, figures, name, kind, factor):
    """Damaged copy of library name: the first compared row of kind in it set to factor x the bench's figure."""
    rows = [r for r in _rows(libs, figures) if r["what"] == kind and r["where"].startswith(name + ".lib")
            and not isinstance(r["lib"], str) and abs(r["sim"]) > 0]
    if kind.endswith("_power") and kind != "leakage_power":
        rows = [r for r in rows if abs(r["sim"]) > 10 * lb.ENERGY_FLOOR_PJ * 1e-12]
    r = rows[0]
    cell = r["where"].split()[1]
    d = copy.deepcopy(libs[name])
    c = d["cells"][cell]
    target = r["sim"] * factor
    head = d["head"]
    if kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        m = re.match(r"\S+ \S+ (\S+) -> (\S+) at ([0-9.e+-]+) ps, ([0-9.e+-]+) fF", r["where"])
        rel, o = m.group(1), m.group(2)
        pt = next(p for p in figures[(name, cell)]["points"]
                  if math.isclose(p[0] * 1e12, float(m.group(3)), rel_tol=1e-6)
                  and math.isclose(p[1] * 1e15, float(m.group(4)), rel_tol=1e-6))
        tables = c["pins"][o]["power"][rel] if kind.endswith("_power") else c["pins"][o]["timing"][rel]["tables"]
        unit = head["energy_unit"] if kind.endswith("_power") else head["time_unit"]
        i1, i2, v = tables[kind]
        v = v.copy()
        i = int(np.nonzero(np.isclose(i1 * head["time_unit"], pt[0], rtol=1e-6, atol=0))[0][0])
        j = int(np.nonzero(np.isclose(i2 * head["cap_unit"], pt[1], rtol=1e-6, atol=0))[0][0])
        v[i, j] = target / unit
        tables[kind] = (i1, i2, v)
    elif kind == "leakage_power":
        when = r["where"].split(" when ")[1]
        c["leakage"] = [(w, target if w == when else x) for w, x in c["leakage"]]
    elif kind == "cell_leakage_power":
        c["cell_leakage"] = target
    else:                                   # a capacitance of a pin
        pin = r["where"].split()[2]
        c["pins"][pin][kind] = target
    return {name: d}, r


KINDS = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
         "leakage_power", "cell_leakage_power", "rise_capacitance", "fall_capacitance", "capacitance"]


@pytest.mark.parametrize("name", [TYP, SLOW, FAST])
@pytest.mark.parametrize("kind", KINDS)
def test_each_kind_at_the_limit(libs, figures, name, kind):
    for factor, fails in ((1.101, True), (0.899, True), (1.099, False), (0.901, False)):
        dmg, r = _set_entry(libs, figures, name, kind, factor)
        bad = _failed(_rows(libs, figures, dmg))
        if fails:
            assert [(b["what"], b["where"]) for b in bad] == [(kind, r["where"])], \
                f"{kind} x{factor} in {name}: {[lb.describe(b) for b in bad][:3]}"
        else:
            assert not bad, f"{kind} x{factor} in {name}: {[lb.describe(b) for b in bad][:3]}"


def test_energy_floor_both_sides(libs, figures):
    """An energy under the floor in size: a table entry 2.01 fJ off fails, 1.99 fJ off passes, on each side."""
    rows = [r for r in _rows(libs, figures) if r["what"].endswith("_power") and r["what"] != "leakage_power"
            and abs(r["sim"]) < lb.ENERGY_FLOOR_PJ * 1e-12]
    assert rows, "no energy under the floor"
    r = rows[0]
    name = r["where"].split(".lib")[0]
    fl = lb.ENERGY_FLOOR_PJ * 1e-12
    for off, fails in ((1.005 * fl, True), (-1.005 * fl, True), (0.995 * fl, False), (-0.995 * fl, False)):
        d = copy.deepcopy(libs[name])
        m = re.match(r"\S+ (\S+) (\S+) -> (\S+) at ([0-9.e+-]+) ps, ([0-9.e+-]+) fF", r["where"])
        cell, rel, o = m.group(1), m.group(2), m.group(3)
        i1, i2, v = d["cells"][cell]["pins"][o]["power"][rel][r["what"]]
        v = v.copy()
        i = int(np.argmin(abs(i1 * 1e3 - float(m.group(4)))))
        j = int(np.argmin(abs(i2 * 1e3 - float(m.group(5)))))
        v[i, j] = (r["sim"] + off) / d["head"]["energy_unit"]
        d["cells"][cell]["pins"][o]["power"][rel][r["what"]] = (i1, i2, v)
        bad = _failed(lb.compare(d, cell, figures[(name, cell)]))
        assert bool(bad) == fails, (off, [lb.describe(b) for b in bad])


def test_energy_window(libs, figures, tmp_path):
    """The energy floor's reason, measured: uxel_c2cml_4 at ss over a 6 ns window after each ramp (the bench's other
    figures: 1.5 ns). The table's energies at the bench's points lie within the floor of the long window's, and
    the largest difference is more than a tenth of it (the supply current still settles after the
    characterisation's window; if the characterisation reads energies in full one day, this test says so)."""
    cell = "uxel_c2cml_4"
    netlist = tech.BUILD / cell / "pex" / f"{cell}.pex.spice"
    es = lb.edges(libs[SLOW], cell, netlist, "A", figures[(SLOW, cell)]["points"], tmp_path / "run", settle=6e-9)
    fig = dict(figures[(SLOW, cell)], edges={"A": es})
    rows = [r for r in lb.compare(libs[SLOW], cell, fig) if r["what"] in ("rise_power", "fall_power")]
    assert len(rows) == 8, len(rows)
    diff = max(abs(r["lib"] - r["sim"]) for r in rows)
    floor = lb.ENERGY_FLOOR_PJ * 1e-12
    assert all(r["ok"] for r in rows) and diff <= floor, [lb.describe(r) for r in rows if not r["ok"]]
    assert diff > 0.1 * floor, f"the table agrees with the 6 ns window within {diff * 1e15:.3f} fJ: the floor " \
        f"({floor * 1e15:.1f} fJ) and make unmet's liberty_small_energies can go"


# ---- the fault planted in the characterisation ----------------------------------------------------------

def test_transitions_swapped_in_the_characterisation_fail(libs, figures, tmp_path):
    """tests/faults/char_transitions_swapped.patch applied to a copy of uxel/: the copy characterises uxel_c2cml_1
    at tt from the session's extraction and writes its .lib; the bench fails its transitions, nothing else."""
    root = tmp_path / "copy"
    err = faultscan.apply_to_copy(HERE / "faults" / "char_transitions_swapped.patch", tech.ROOT, "uxel", root)
    assert not err, f"the patch does not apply: {err}"
    os.symlink(tech.ROOT / "cells", root / "cells")
    (root / "build").mkdir()
    os.symlink(tech.BUILD / "uxel_c2cml_1", root / "build" / "uxel_c2cml_1")
    out = tmp_path / "lib"
    script = ("import sys\nfrom uxel import char\nc='uxel_c2cml_1'\np=char.make_plan(c)\nres=[]\n"
              "for inp, sts in char.sensitising(p).items():\n"
              "  for st in sts:\n    for a in range(len(char.SLEW[char.in_kind(p, inp)])):\n"
              "      res.append(char.task_arc(p, 'tt', inp, tuple(st), [a]))\n"
              "res.append(char.task_static(p, 'tt'))\n"
              f"open(sys.argv[1], 'w').write(char.render_lib('tt', [char.cell_model(p, 'tt', char._ordered(res))]))\n")
    lib_path = out / f"{TYP}.lib"
    out.mkdir()
    r = subprocess.run([sys.executable, "-c", script, str(lib_path)], cwd=root, capture_output=True, text=True,
                       env=dict({k: v for k, v in os.environ.items() if k != "UXEL_CELLS"}, PYTHONPATH=str(root),
                                PDK="ihp-sg13g2"))
    assert r.returncode == 0, r.stderr[-2000:]
    assert "uxel_c2cml_1" not in char.__file__ and str(root) not in char.__file__
    bad = _failed(lb.compare(lb.read_lib(lib_path), "uxel_c2cml_1", figures[(TYP, "uxel_c2cml_1")]))
    assert bad and {r["what"] for r in bad} == {"rise_transition", "fall_transition"}, \
        [lb.describe(b) for b in bad][:4]


def test_the_patch_says_it_is_a_test_bug():
    head = (HERE / "faults" / "char_transitions_swapped.patch").read_text().splitlines()[:3]
    assert any("deliberate test bug" in ln.lower() for ln in head), head


# ---- inputs missing or garbled --------------------------------------------------------------------------

def test_missing_library_fails(tmp_path):
    with pytest.raises(lb.BenchError, match="no such Liberty file"):
        lb.read_lib(tmp_path / "none.lib")


def test_truncated_library_fails(tmp_path):
    p = tmp_path / "cut.lib"
    t = LIBS[0].read_text()
    p.write_text(t[:len(t) // 2])
    with pytest.raises(lb.BenchError, match="not readable as Liberty"):
        lb.read_lib(p)


@pytest.mark.parametrize("line", ["slew_lower_threshold_pct_rise", "nom_voltage", "time_unit", "Corner"])
def test_header_line_removed_fails(tmp_path, line):
    p = tmp_path / "head.lib"
    p.write_text("\n".join(ln for ln in LIBS[0].read_text().splitlines() if line not in ln) + "\n")
    with pytest.raises(lb.BenchError, match=line if line != "Corner" else "kit corner"):
        lb.read_lib(p)


def test_swing_missing_from_the_comment_fails(tmp_path):
    p = tmp_path / "swing.lib"
    p.write_text(re.sub(r"CML input swing \d+ mV", "CML input swing unstated", LIBS[0].read_text()))
    lib = lb.read_lib(p)
    with pytest.raises(lb.BenchError, match="states no input swing"):
        lb.edges(lib, "uxel_cmlbuf_1", tech.BUILD / "uxel_cmlbuf_1" / "pex" / "uxel_cmlbuf_1.pex.spice", "A",
                 lb.points_of(lib, "uxel_cmlbuf_1", WHERE), tmp_path / "run")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(lb.BenchError, match="no extraction of uxel_cmlbuf_1"):
        lb.measure([(LIBS[0], "uxel_cmlbuf_1")], root=tmp_path / "run", build=tmp_path / "nobuild", jobs=1)


def test_garbled_data_fails(tmp_path):
    f = tmp_path / "tran.dat"
    f.write_text("time v(a)\n1e-12 0.5\n2e-12 zz\n")
    with pytest.raises(lb.BenchError, match="garbled"):
        lb._read(f, ["v(a)"], 2e-12)
    f.write_text("time v(a)\n1e-12 0.5\n")
    with pytest.raises(lb.BenchError, match="ends at"):
        lb._read(f, ["v(a)"], 2e-12)
    with pytest.raises(lb.BenchError, match="wrote no data"):
        lb._read(tmp_path / "none.dat", ["v(a)"], 2e-12)


def test_failing_deck_fails(tmp_path):
    with pytest.raises(lb.BenchError, match="ngspice failed"):
        lb._spice(tmp_path / "run", ["* bad", "X1 a b nosuchmodel", ".tran 1p 1n", ".end"])


def test_point_off_the_index_fails(libs):
    lib = libs[TYP]
    o, rel = _first_arc(libs, TYP, "uxel_cmlbuf_1")
    with pytest.raises(lb.BenchError, match="not an index point"):
        lb._at(lib["cells"]["uxel_cmlbuf_1"]["pins"][o]["timing"][rel]["tables"]["cell_rise"], (0.05e-9, 0.004e-12),
               lib["head"])


def test_figures_for_other_inputs_fail(libs, figures):
    fig = dict(figures[(TYP, "uxel_cmlbuf_1")])
    fig["static"] = dict(fig["static"], names=["Q"])
    with pytest.raises(lb.BenchError, match="figures for inputs"):
        lb.compare(libs[TYP], "uxel_cmlbuf_1", fig)


# ---- the characterisation's own worst over states, in both orders ---------------------------------------

def _synthetic(order):
    """A made-up two-input cell (ZP = A xor B, CMOS inputs, CML output) and task results whose two states of B give
    unequal tables and input capacitances; order swaps which state holds the larger."""
    plan = {"cell": "t", "kind": "cml", "area": 1.0, "ports": ["A", "B", "ZP", "ZN", "VBN", "VDD", "VSS"],
            "ins": ["A", "B"], "outs": ["ZP", "ZN"], "bias": "VBN", "cml_in": [], "cmos_in": ["A", "B"],
            "cml_out": ["Z"], "cmos_out": [], "logical": ["A", "B"], "swing": 0.3, "bias_out": False,
            "truth": [[[a, b], {"ZP": a ^ b, "ZN": 1 - (a ^ b)}] for a in (0, 1) for b in (0, 1)]}
    n1, n2 = len(char.SLEW["cmos"]), len(char.LOAD["cml"])
    res = []
    for st, big in (([0], order == 0), ([1], order == 1)):
        k = 2.0 if big else 1.0
        for a in range(n1):
            tbs = []
            for o in ("ZP", "ZN"):
                for ind in ("rise", "fall"):
                    up = (ind == "rise") != bool(st[0])
                    d = "rise" if (up if o == "ZP" else not up) else "fall"
                    tbs.append({"out": o, "in_dir": ind, "dir": d, "mode": "differential", "rows": [a],
                                "delay": [[k * 1e-10] * n2], "trans": [[k * 2e-11] * n2], "energy": [[k * 1e-14] * n2],
                                "crossings": [[1] * n2]})
            caps = {"A": {"rise": k * 1e-14, "fall": k * 1e-14}} if a == char.CAP_SLEW_I else {}
            res.append({"input": "A", "state": st, "rows": [a], "tables": tbs, "caps": caps})
    res.append({"leak": [[[a, b], 1e-4] for a in (0, 1) for b in (0, 1)], "bias_cap": 1e-14})
    return plan, res


def test_characterisation_keeps_the_worst_in_both_orders():
    for order in (0, 1):
        plan, res = _synthetic(order)
        cell = char.cell_model(plan, "tt", res)
        pins = {p["name"]: p for p in cell["pins"]}
        assert float(pins["A"]["rise_capacitance"]) == pytest.approx(0.02), (order, pins["A"])
        for t in pins["ZP"]["timings"]:
            for tb in t["tables"]:
                vals = [float(x) for row in tb["rows"] for x in row.split(",")]
                want = 0.2 if tb["kind"].startswith("cell") else 0.04
                assert all(v == pytest.approx(want) for v in vals), (order, tb["kind"], vals[:3])
        for p in pins["ZP"]["powers"]:
            for tb in p["tables"]:
                vals = [float(x) for row in tb["rows"] for x in row.split(",")]
                assert all(v == pytest.approx(0.02) for v in vals), (order, tb["kind"], vals[:3])
