"""Nothing passes silently: each check that once counted a missing or unread result as a pass, given that
damaged case (a test-side monkeypatch or an edited copy, never a flag of the product), must fail with its own
message; beside it, the case just inside passes. Fast: no simulation runs (the family checks read synthetic
waves), and no tool: the pin access log of uxel_cmlbuf_1 is written by the test from stated counts (_pa_log)."""
import copy
import json
import re
import shutil
import types
from pathlib import Path

import numpy as np
import pytest

from uxel import char, cml2c, datasheet, flow, pinaccess, spec, tech
from uxel.tech import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "silent"
CONV = "uxel_cml2c_1"
CMP = "uxel_cml2c_cmp_1"


# ---- flow: a datasheet that does not render fails its cell ---------------------------------------------------

def _built(tmp_path, cell, edit=None):
    """A build folder in tmp_path holding the cell's layout (from build/) and a clean status.json written for
    the test (tests/cases/silent/status/<cell>.json), edited by edit(st). Returns the build folder."""
    d = tmp_path / "build" / cell
    d.mkdir(parents=True)
    gds = tech.BUILD / cell / f"{cell}.gds"
    assert gds.exists(), f"{gds}: build the cells first (python -m uxel.flow build)"
    shutil.copy(gds, d)
    st = json.loads((CASES / "status" / f"{cell}.json").read_text())
    if edit:
        edit(st)
    (d / "status.json").write_text(json.dumps(st))
    return tmp_path / "build"


def _stub_checks(monkeypatch, tmp_path, cell):
    """flow.check_all replaced by the test's clean status of the cell (no tool runs)."""
    monkeypatch.setattr(tech, "BUILD", _built(tmp_path, cell))

    def check_all(names, steps=flow.CHECKS, quiet=False):
        return {n: json.loads((tech.BUILD / n / "status.json").read_text()) for n in names}
    monkeypatch.setattr(flow, "check_all", check_all)


def test_flow_fails_a_cell_whose_datasheet_does_not_render(monkeypatch, capsys, tmp_path):
    _stub_checks(monkeypatch, tmp_path, "uxel_fill_1")

    def broken(cell, out_dir=None):
        raise RuntimeError("planted: no datasheet")
    monkeypatch.setattr(datasheet, "render", broken)
    rc = flow.main(["check", "uxel_fill_1"])
    out = capsys.readouterr().out
    assert rc == 1, out
    assert "FAIL uxel_fill_1: datasheet: RuntimeError: planted: no datasheet" in out
    assert "0 of 1 cells clean" in out and "failing: uxel_fill_1" in out, out


def test_flow_passes_a_cell_whose_datasheet_renders(monkeypatch, capsys, tmp_path):
    _stub_checks(monkeypatch, tmp_path, "uxel_fill_1")
    monkeypatch.setattr(datasheet, "DOCS", tmp_path / "docs")
    rc = flow.main(["check", "uxel_fill_1"])
    out = capsys.readouterr().out
    assert rc == 0, out
    assert "1 of 1 cells clean" in out and (tmp_path / "docs" / "uxel_fill_1.md").exists()


@pytest.mark.parametrize("steps,left", [("lvs", "drc, abut, ring, pex, sim"), ("drc,abut,ring,lvs,pex", "sim")])
def test_flow_run_of_some_steps_says_which_did_not_run(monkeypatch, capsys, tmp_path, steps, left):
    """`make lvs` (--steps): the summary names the steps not run and that no datasheet was rendered; a run of every
    step says nothing of the kind."""
    _stub_checks(monkeypatch, tmp_path, "uxel_fill_1")

    def never(cell, out_dir=None):
        raise AssertionError("a run of some steps renders no datasheet")
    monkeypatch.setattr(datasheet, "render", never)
    assert flow.main(["check", "--steps", steps, "uxel_fill_1"]) == 0
    out = capsys.readouterr().out
    assert "1 of 1 cells clean in" in out and f"in the steps run ({steps.replace(',', ', ')}); not run: {left}, " \
        "no datasheet rendered" in out, out
    monkeypatch.setattr(datasheet, "DOCS", tmp_path / "docs")
    monkeypatch.setattr(datasheet, "render", lambda cell, out_dir=None: None)
    assert flow.main(["check", "uxel_fill_1"]) == 0
    assert "not run" not in capsys.readouterr().out


@pytest.mark.parametrize("detail,rc", [
    ({"fails": [], "misses": ["ss: duty cycle of Z 63.9 % outside 50 +/- 8 %"]}, 0),
    ({"fails": ["ss: duty cycle of Z still settling from 4 ns to 8 ns"], "misses": []}, 1),
    ({"fails": ["ss: duty cycle of ZN still settling from 4 ns to 8 ns"],
      "misses": ["ss: duty cycle of Z 63.9 % outside 50 +/- 8 %"]}, 1),
    ({"misses": ["ss: duty cycle of Z 63.9 % outside 50 +/- 8 %"]}, 1)])
def test_flow_run_with_a_promise_not_met(monkeypatch, capsys, tmp_path, detail, rc):
    """A family check that decided and found a figure outside its promise (misses, with fails there and empty) is a
    row of the unmet list: the run says so and exits 0. One that could not decide (any fails), or that does not
    say it decided (no fails key), fails the run."""
    monkeypatch.setattr(tech, "BUILD", tmp_path / "build")
    c = flow.Cell(CONV)
    bad = detail.get("fails", []) + detail["misses"]
    assert not c.step("x_dcd_power", lambda: {"ok": False, **detail, "why": "DCD/power: " + "; ".join(bad)})
    assert flow.unmet_only(c.status["x_dcd_power"]) == (rc == 0)
    monkeypatch.setattr(flow, "check_all", lambda names, steps=flow.CHECKS, quiet=False: {CONV: c.status})
    monkeypatch.setattr(datasheet, "render", lambda cell, out_dir=None: None)
    assert flow.main(["check", CONV]) == rc
    out = capsys.readouterr().out
    assert "0 of 1 cells clean" in out, out
    if rc == 0:
        assert f"promises not met (make unmet): {CONV}" in out and "failing" not in out, out
    else:
        assert f"failing: {CONV}" in out and "promises not met" not in out, out


def test_step_without_a_verdict_fails():
    """A step whose result carries no verdict (a dict without ok, ok None, nothing at all) or names a file that
    does not exist fails."""
    c = flow.Cell("uxel_fill_1")
    for name, result in (("no_ok", {"why": "measured"}), ("ok_none", {"ok": None}), ("nothing", None),
                         ("empty", ""), ("no_file", "/nonexistent/uxel_fill_1.gds")):
        assert not c.step(name, lambda r=result: r), name
        assert "returned" in c.status[name]["error"] and f"step {name}" in c.status[name]["error"]


def test_step_with_a_verdict(tmp_path):
    c = flow.Cell("uxel_fill_1")
    (tmp_path / "written.spice").write_text("* a file the step wrote\n")
    assert c.step("pass", lambda: {"ok": True, "why": "fine"})
    assert c.step("file", lambda: str(tmp_path / "written.spice"))
    assert not c.step("fail", lambda: {"ok": False, "why": "measured too slow"})
    assert c.status["fail"]["error"] == "uxel_fill_1: measured too slow"


# ---- datasheet: a check not run has its row --------------------------------------------------------------------

def test_datasheet_names_checks_not_run(monkeypatch, tmp_path):
    """Damaged copy: the tt simulation missing from status.json and the extraction failed; the datasheet has a
    'not run' row for the simulation (table and sign-off) and a FAIL row for the extraction."""
    cell = "uxel_cmlbuf_1"

    def edit(st):
        del st["sim_tt"]
        st["pex"] = {"ok": False, "error": f"{cell}: planted extraction failure"}
    monkeypatch.setattr(tech, "BUILD", _built(tmp_path, cell, edit))
    text = datasheet.render(cell, tmp_path / "docs").read_text()
    assert "| tt | not run |" in text
    assert "| extracted ngspice vs Verilog, tt | not run |" in text
    assert "| pex | FAIL |" in text


def test_datasheet_of_a_complete_status(monkeypatch, tmp_path):
    cell = "uxel_cmlbuf_1"
    monkeypatch.setattr(tech, "BUILD", _built(tmp_path, cell))
    text = datasheet.render(cell, tmp_path / "docs").read_text()
    assert "not run" not in text and "FAIL" not in text
    assert "| extracted ngspice vs Verilog, tt | clean |" in text


# ---- char: verify refuses a cell without arcs, and no such cell has arcs in lib/ -----------------------------

def _lib_copy(tmp_path, edit=None):
    """The three committed .lib files copied into tmp_path/lib, the typical one edited by edit(text)."""
    d = tmp_path / "lib"
    d.mkdir()
    for corner in char.CORNERS:
        shutil.copy(char.LIB_DIR / f"{char.LIBS[corner]}.lib", d)
    if edit:
        f = d / f"{char.LIBS['tt']}.lib"
        f.write_text(edit(f.read_text()))
    return d


def _edit_block(cell, fn):
    """An edit of a .lib text: the cell's block (from its comment line) replaced by fn(block); None drops it."""
    def edit(text):
        head, blocks = char._blocks(text)
        assert head + "".join(blocks.values()) == text and cell in blocks, f"{cell}: block not found"
        new = fn(blocks[cell])
        assert new != blocks[cell], f"{cell}: the edit changed nothing"
        blocks[cell] = new or ""
        return head + "".join(blocks.values())
    return edit


def _without_cell(cell):
    return _edit_block(cell, lambda b: None)


@pytest.mark.parametrize("cell", ["uxel_fill_1", "uxel_isteer4"])
def test_verify_refuses_a_cell_without_arcs(cell):
    kind = spec.load(cell)["kind"]
    with pytest.raises(FlowError, match=re.escape(f"{cell}: {tech.CELLS / cell / 'spec.toml'}: a {kind} cell has "
                                                  "no timing arcs")):
        char.verify(cell)


def test_verify_takes_a_cml_cell(monkeypatch):
    """Just inside: a CML cell passes the refusal and goes on to its re-simulation (stopped at its plan)."""
    class Planned(Exception):
        pass

    def make_plan(cell, **kw):
        raise Planned(cell)
    monkeypatch.setattr(char, "make_plan", make_plan)
    with pytest.raises(Planned):
        char.verify("uxel_cmlbuf_1")


def test_no_cell_but_the_cml_ones_has_arcs_in_lib():
    """Every cell of lib/*.lib is a cell of cells/; those whose spec kind is not cml have no timing() group (so
    verify's refusal loses no arc), and every CML cell has arcs."""
    libs = sorted(char.LIB_DIR.glob("*.lib"))
    assert [f.name for f in libs] == sorted(f"{n}.lib" for n in char.LIBS.values()), libs
    for lib in libs:
        groups = char.timing_groups(lib)
        assert set(groups) == set(tech.cell_names()), f"{lib.name}: cells {sorted(groups)}"
        kinds = {c: spec.load(c)["kind"] for c in groups}
        assert not [c for c, n in groups.items() if n and kinds[c] != "cml"], f"{lib.name}: {groups}"
        assert all(groups[c] for c in groups if kinds[c] == "cml"), f"{lib.name}: {groups}"


def test_timed_cells_fails_on_a_fill_cell_with_arcs(monkeypatch, tmp_path):
    """Damaged copy: uxel_fill_1's block in the typical library replaced by uxel_cmlbuf_1's, renamed."""
    def edit(text):
        cmlbuf = char._blocks(text)[1]["uxel_cmlbuf_1"]
        return _edit_block("uxel_fill_1", lambda b: cmlbuf.replace("uxel_cmlbuf_1", "uxel_fill_1"))(text)
    d = _lib_copy(tmp_path, edit)
    monkeypatch.setattr(char, "LIB_DIR", d)
    with pytest.raises(FlowError, match=re.escape(f"uxel_fill_1: {d / char.LIBS['tt']}.lib: timing arcs in a "
                                                  "fill cell")):
        char.timed_cells()


def test_timed_cells_of_lib():
    timed, untimed = char.timed_cells()
    assert timed == [c for c in tech.cell_names() if spec.load(c)["kind"] == "cml"] and timed
    assert untimed and all(spec.load(c)["kind"] in ("fill", "analog") for c in untimed)


def test_verify_command_lists_cells_without_arcs(monkeypatch, capsys):
    """char --verify: the CML cells re-simulated (verify stubbed here), the others named as without arcs."""
    seen = []

    def verify(cell, corner="tt", lib=None):
        seen.append(cell)
        return {"ok": True, "why": f"{cell}: stub"}
    monkeypatch.setattr(char, "verify", verify)
    assert char.main(["--verify"]) == 0
    out = capsys.readouterr().out
    timed, untimed = char.timed_cells()
    assert seen == timed
    assert f"no arcs, not re-simulated ({len(untimed)} cells, none has a timing arc in lib/): " \
           + " ".join(untimed) in out, out


def test_verify_command_fails_a_named_cell_without_arcs(capsys):
    assert char.main(["--verify", "uxel_fill_1"]) == 1
    out = capsys.readouterr().out
    assert "FAIL uxel_fill_1: " in out and "a fill cell has no timing arcs" in out, out


# ---- cml2c: the amplitude sweep's reference comes from lib/ or the check fails --------------------------------

def test_lib_delay_fails_on_a_library_without_the_cell(monkeypatch, tmp_path):
    d = _lib_copy(tmp_path, _without_cell(CONV))
    monkeypatch.setattr(char, "LIB_DIR", d)
    lib = d / f"{char.LIBS['tt']}.lib"
    with pytest.raises(FlowError, match=re.escape(f"{CONV}: {lib}: cell not in the library")):
        cml2c._lib_delay(CONV, "tt", 20)


def test_lib_delay_fails_on_an_arc_without_its_table(monkeypatch, tmp_path):
    """Damaged copy: the cell_fall table of the arc AP -> Z taken out of the cell."""
    drop = _edit_block(CONV, lambda b: re.sub(r"        cell_fall \(delay_cml_cmos\) \{\n.*?\n        \}\n", "", b,
                                              count=1, flags=re.S))
    d = _lib_copy(tmp_path, drop)
    monkeypatch.setattr(char, "LIB_DIR", d)
    with pytest.raises(FlowError, match=re.escape(f"{CONV}: {d / char.LIBS['tt']}.lib: 0 cell_fall tables "
                                                  "in the arc AP -> Z")):
        cml2c._lib_delay(CONV, "tt", 20)


def test_lib_delay_fails_without_the_library(monkeypatch, tmp_path):
    d = _lib_copy(tmp_path)
    lib = d / f"{char.LIBS['ss']}.lib"
    lib.unlink()
    monkeypatch.setattr(char, "LIB_DIR", d)
    assert cml2c._lib_delay(CONV, "tt", 20) > 0
    with pytest.raises(FlowError, match=re.escape(f"{CONV}: {lib}: Liberty file missing")):
        cml2c._lib_delay(CONV, "ss", 20)


def test_lib_delay_of_a_full_copy(monkeypatch, tmp_path):
    ref = {cn: cml2c._lib_delay(CONV, cn, 20) for cn in ("tt", "ss")}
    monkeypatch.setattr(char, "LIB_DIR", _lib_copy(tmp_path))
    got = {cn: cml2c._lib_delay(CONV, cn, 20) for cn in ("tt", "ss")}
    assert got == ref and 100 < ref["tt"] < ref["ss"] < 1000, ref


def test_amplitude_sweep_step_fails_naming_the_library(monkeypatch, tmp_path):
    """Through the flow's step, as the cell's check runs: no simulation starts without the reference."""
    d = _lib_copy(tmp_path, _without_cell(CONV))
    monkeypatch.setattr(char, "LIB_DIR", d)

    def no_sim(*a, **k):
        raise AssertionError("the sweep simulated without its reference delay")
    monkeypatch.setattr(cml2c, "run_copies", no_sim)
    c = flow.Cell(CONV)
    c.spec = spec.load(CONV)
    assert not c.step("x_amplitude_sweep", lambda: cml2c.amplitude_sweep(c))
    err = c.status["x_amplitude_sweep"]["error"]
    assert f"{CONV}: {d / char.LIBS['tt']}.lib: cell not in the library" in err, err


# ---- cml2c: promises read, every edge judged (synthetic waves instead of ngspice) --------------------------

def _fake_cell(cell, tmp_path, drop=()):
    """A Cell-like object for a family check, its spec a copy without the (section, key) of drop."""
    s = copy.deepcopy(spec.load(cell))
    for section, key in drop:
        del s[section][key]
    return types.SimpleNamespace(name=cell, dir=tmp_path / cell, gds=None, pex=None, spec=s)


@pytest.mark.parametrize("check,section,key", [("amplitude_sweep", "swing", "min_input_mv"),
                                               ("load_table", "delay", "max_ps"),
                                               ("dcd_power", "dcd", "max_pct")])
def test_family_check_without_its_promise_fails(check, section, key, tmp_path, monkeypatch):
    monkeypatch.setattr(cml2c, "run_copies", _fake_runs())
    c = _fake_cell(CONV, tmp_path, [(section, key)])
    with pytest.raises(FlowError, match=re.escape(f"{CONV}: {tech.CELLS / CONV / 'spec.toml'}: [{section}] {key} "
                                                  "missing")):
        getattr(cml2c, check)(c)


def test_skew_check_without_its_promise_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cml2c, "run_copies", _fake_runs())
    with pytest.raises(FlowError, match=re.escape("[skew] max_ps missing")):
        cml2c.dcd_power(_fake_cell(CMP, tmp_path, [("skew", "max_ps")]))


def test_load_table_bench_load_off_the_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cml2c, "run_copies", _fake_runs())
    c = _fake_cell(CONV, tmp_path)
    c.spec["bench"]["cload_ff"] = 15
    with pytest.raises(FlowError, match=re.escape("[bench] cload_ff = 15 fF is not among the load table's loads")):
        cml2c.load_table(c)


def _ramps(t, level0, starts, lo, hi, ramp):
    """A wave from lo/hi level0 that toggles at each start time with a linear ramp of the given length."""
    y = np.full_like(t, hi if level0 else lo)
    lvl = level0
    for ts in starts:
        lvl = 1 - lvl
        a, b = (lo, hi) if lvl else (hi, lo)
        y = np.where(t >= ts, a + (b - a) * np.clip((t - ts) / ramp, 0, 1), y)
    return y


def _fake_runs(delay=200e-12, skew=5e-12, damage=None, current=None):
    """cml2c.run_copies replaced by ideal waves: each output follows the input after delay (40 ps ramps), ZN is
    Z's complement skew later, the supply draws 300 uA. damage(tag, corner name, {'z': starts, 'zn': starts})
    edits the output edge start times of a copy; current(tag, corner name, t) gives a copy's supply current
    instead."""
    def run_copies(cell, pex, cor, copies, tstop, run_dir, step=1e-12, tmax=None):
        vdd = cor["vdd"]
        t = np.arange(0.0, tstop + 0.5e-12, 1e-12)
        res = {}
        for c in copies:
            bits, bit, amp = c["bits"], c["bit"], c["amp_mv"] / 1000.0
            ins = [i * bit for i in range(1, len(bits)) if bits[i] != bits[i - 1]]
            out = {"z": [x + delay for x in ins], "zn": [x + delay + skew for x in ins]}
            if damage:
                damage(c["tag"], cor["name"], out)
            res[c["tag"]] = {"t": t, "d": _ramps(t, bits[0], ins, -amp, amp, cml2c.EDGE),
                             "z": _ramps(t, bits[0], out["z"], 0.0, vdd, 40e-12),
                             "zn": _ramps(t, 1 - bits[0], out["zn"], 0.0, vdd, 40e-12),
                             "i": np.full_like(t, 300e-6) if current is None else current(c["tag"], cor["name"], t)}
        return res, vdd
    return run_copies


def test_load_table_fails_on_an_edge_missed_off_the_bench_load(tmp_path, monkeypatch):
    """Damaged waves: Z misses its last edge at 50 fF, ss (the bench load is 20 fF)."""
    def damage(tag, cn, out):
        if tag == "l50" and cn == "ss":
            out["z"].pop()
    monkeypatch.setattr(cml2c, "run_copies", _fake_runs(damage=damage))
    r = cml2c.load_table(_fake_cell(CONV, tmp_path))
    assert not r["ok"] and "ss Z: an edge missed at 50 fF" in r["why"], r["why"]


def test_load_table_of_clean_waves(tmp_path, monkeypatch):
    monkeypatch.setattr(cml2c, "run_copies", _fake_runs())
    r = cml2c.load_table(_fake_cell(CONV, tmp_path))
    assert r["ok"] and r["why"] == "load table: measured", r["why"]
    assert all(200 < v < 220 for v in r["delay_ps"].values()), r["delay_ps"]


def _one_zn_pulse_late(tmp_path, monkeypatch, late_ps):
    """dcd_power on waves whose one ZN pulse at 5 Gb/s, tt, comes late_ps late (Z/ZN base skew 5 ps)."""
    def damage(tag, cn, out):
        if tag == "r50" and cn == "tt":
            out["zn"][3] += late_ps * 1e-12
            out["zn"][4] += late_ps * 1e-12
    monkeypatch.setattr(cml2c, "run_copies", _fake_runs(damage=damage))
    return cml2c.dcd_power(_fake_cell(CMP, tmp_path))


def test_skew_check_fails_on_edges_without_a_partner(tmp_path, monkeypatch):
    """Damaged waves: one high pulse of ZN at 5 Gb/s, tt, comes 150 ps late (its width and the duty cycle
    unchanged); its edges and Z's no longer pair within 100 ps, which the skew once left out."""
    r = _one_zn_pulse_late(tmp_path, monkeypatch, 150)
    assert not r["ok"], r["why"]
    assert "tt: 4 edges of Z/ZN without an opposite edge of the other within 100 ps" in r["why"], r["why"]
    assert "duty cycle" not in r["why"] and r["numbers"]["tt"]["skew_ps"] == pytest.approx(5, abs=0.5)


def test_skew_pairing_window_just_inside(tmp_path, monkeypatch):
    """The pairing window is 100 ps: edges 99 ps apart pair, and the skew check fails them on its promise."""
    r = _one_zn_pulse_late(tmp_path, monkeypatch, 94)
    assert not r["ok"] and "without an opposite edge" not in r["why"] and "tt: Z/ZN skew" in r["why"], r["why"]
    assert r["numbers"]["tt"]["skew_ps"] == pytest.approx(99, abs=0.5), r["numbers"]["tt"]


def test_skew_pairing_window_just_past(tmp_path, monkeypatch):
    """Edges 101 ps apart have no partner within the 100 ps window."""
    r = _one_zn_pulse_late(tmp_path, monkeypatch, 96)
    assert not r["ok"] and "tt: 4 edges of Z/ZN without an opposite edge of the other within 100 ps" in r["why"], \
        r["why"]


def test_skew_check_of_clean_waves(tmp_path, monkeypatch):
    monkeypatch.setattr(cml2c, "run_copies", _fake_runs())
    r = cml2c.dcd_power(_fake_cell(CMP, tmp_path))
    assert r["ok"] and r["why"] == "DCD/power: measured", r["why"]
    assert r["numbers"]["tt"]["skew_ps"] == pytest.approx(5, abs=0.5)


# ---- dcd_power: every figure read in periodic steady state, and a figure not met told from one not read ----------
# The run is cml2c.DCD_BITS bits at 5 Gb/s; its figures are read from its second half (T_READ on). In the ideal
# waves Z rises 200 ps after each input edge: the rising VDD/2 crossings lie 20 ps after the edges' starts.
T_READ = cml2c.DCD_BITS * 200e-12 / 2
UI = 200e-12


def _shift_falls(tag_, cn_, out_name, after, by):
    """damage(): the falling edges of out_name in copy tag_ at corner cn_ that start after `after` come `by` later
    (Z's falling edges are its odd ones, ZN's its even ones: ZN sees the complement)."""
    def damage(tag, cn, out):
        if tag == tag_ and cn == cn_:
            first = 1 if out_name == "z" else 0
            out[out_name] = [x + by if (k % 2 == first and x > after) else x for k, x in enumerate(out[out_name])]
    return damage


def _dcd(tmp_path, monkeypatch, cell=CONV, **kw):
    monkeypatch.setattr(cml2c, "run_copies", _fake_runs(**kw))
    return cml2c.dcd_power(_fake_cell(cell, tmp_path))


def test_dcd_of_clean_waves_reads_the_second_half(tmp_path, monkeypatch):
    """Every pulse before the read window 50 ps longer (a start-up transient): the figures are the second half's."""
    r = _dcd(tmp_path, monkeypatch, damage=lambda tag, cn, out: out.update(
        z=[x + 50e-12 if k % 2 == 1 and x < T_READ - UI else x for k, x in enumerate(out["z"])]))
    assert r["ok"] and r["fails"] == [] and r["misses"] == [], r["why"]
    for cn in ("tt", "ss"):
        n = r["numbers"][cn]
        assert n["duty_pct"]["z"] == pytest.approx(50.0, abs=0.01), n
        assert all(v == pytest.approx(300.0, abs=0.01) for v in [*n["static_ua"], *n["rate_ua"].values()]), n


@pytest.mark.parametrize("by_ps,settled", [(2.04, False), (1.96, True), (-2.04, False), (-1.96, True)])
def test_dcd_duty_still_settling_in_the_window(tmp_path, monkeypatch, by_ps, settled):
    """From the window's middle on, Z's pulses at ss are by_ps longer (a high time still growing) or shorter
    (still shrinking): the periods' duty cycles spread by |by_ps| / 400 ps, 0.51 points past the settling
    tolerance of 0.5 points, 0.49 inside it. A window still settling is no figure: the check fails as undecided
    (fails, not misses), tt untouched."""
    r = _dcd(tmp_path, monkeypatch, damage=_shift_falls("r50", "ss", "z", 1.5 * T_READ, by_ps * 1e-12))
    assert cml2c.SETTLE_DUTY_PCT == 0.5
    if settled:
        assert r["ok"], r["why"]
        # 4 of the window's 9 periods are after the step
        assert r["numbers"]["ss"]["duty_pct"]["z"] == pytest.approx(50 + by_ps / 4 * 4 / 9, abs=0.01)
    else:
        assert not r["ok"] and r["misses"] == [] and len(r["fails"]) == 1, r["why"]
        assert r["fails"][0].startswith("ss: duty cycle of Z still settling from 4 ns to 8 ns (its periods spread "
                                        f"{abs(by_ps) / 4:.2f} points > 0.5 points)"), r["fails"]
        assert r["numbers"]["ss"]["duty_pct"]["z"] is None and r["numbers"]["tt"]["duty_pct"]["z"] == \
            pytest.approx(50.0, abs=0.01)
        assert not flow.missed_only(r)


def test_dcd_one_output_of_two_still_settling(tmp_path, monkeypatch):
    """uxel_cml2c_cmp_1: ZN at tt still settling (0.51 points), Z settled: the check names ZN at tt alone."""
    r = _dcd(tmp_path, monkeypatch, cell=CMP, damage=_shift_falls("r50", "tt", "zn", 1.5 * T_READ, 2.04e-12))
    assert not r["ok"] and r["misses"] == [], r["why"]
    assert [f.split(" (")[0] for f in r["fails"]] == ["tt: duty cycle of ZN still settling from 4 ns to 8 ns"], r["fails"]


@pytest.mark.parametrize("rises", [1, 2, 3])
def test_dcd_duty_with_too_few_periods_is_not_read(tmp_path, monkeypatch, rises):
    """Z at 5 Gb/s, tt, stops toggling (low) in the read window after `rises` rising edges there: rises - 1 whole
    periods. With 0 or 1 (one short of MIN_PERIODS, 2) no duty cycle is read and the check fails undecided; with 2
    it is read (50 %) and the check passes."""
    def damage(tag, cn, out):
        if tag == "r50" and cn == "tt":
            # the window's first edge, at T_READ - UI, is a falling one: keep it and `rises` rise/fall pairs
            inside = [x for x in out["z"] if x >= T_READ - UI]
            out["z"] = [x for x in out["z"] if x < T_READ - UI] + inside[:2 * rises + 1]
    r = _dcd(tmp_path, monkeypatch, damage=damage)
    assert cml2c.MIN_PERIODS == 2
    if rises - 1 >= cml2c.MIN_PERIODS:
        assert r["ok"], r["why"]
        assert r["numbers"]["tt"]["duty_pct"]["z"] == pytest.approx(50.0, abs=0.01)
        return
    assert not r["ok"] and r["misses"] == [], r["why"]
    assert [f.split(":")[:2] for f in r["fails"]] == [["tt", " duty cycle of Z not read"]], r["fails"]
    assert r["numbers"]["tt"]["duty_pct"]["z"] is None


def test_dcd_current_with_a_period_not_a_number_is_not_read(tmp_path, monkeypatch):
    """The 5 Gb/s copy's current at ss is not a number for one period of the window: that current is not read."""
    def current(tag, cn, t):
        i = np.full_like(t, 300e-6)
        return np.where((t > 1.5 * T_READ) & (t < 1.5 * T_READ + UI), np.nan, i) if (tag, cn) == ("r50", "ss") else i
    r = _dcd(tmp_path, monkeypatch, current=current)
    assert not r["ok"] and r["misses"] == [], r["why"]
    assert [f.split(":")[:2] for f in r["fails"]] == [["ss", " supply current at 5 Gb/s not read"]], r["fails"]
    assert r["numbers"]["ss"]["rate_ua"][5.0] is None


def _step_current(tag_, cn_, rel):
    """current(): copy tag_ at corner cn_ draws 300 uA, and from the window's middle on 300 x (1 + e) uA, e such
    that the spread of its periods' means over their mean, e / (1 + e / 2), is rel (each rate's window holds as
    many whole periods before the step as after it, one period of 2.5 Gb/s straddling it)."""
    e = rel / (1 - rel / 2)

    def current(tag, cn, t):
        i = np.full_like(t, 300e-6)
        if tag == tag_ and cn == cn_:
            i = np.where(t > 1.5 * T_READ, 300e-6 * (1 + e), i)
        return i
    return current


@pytest.mark.parametrize("tag,what", [("r25", "supply current at 2.5 Gb/s"), ("r10", "supply current at 1 Gb/s"),
                                      ("s0", "supply current with the input held low")])
@pytest.mark.parametrize("rel", [0.0051, -0.0051, 0.0049, -0.0049])
def test_dcd_current_still_settling_in_the_window(tmp_path, monkeypatch, tag, what, rel):
    """One supply current at ss still rising (or falling) through the window by 0.51 % of its mean: that current
    is not read and the check fails undecided; by 0.49 % it is read, the other currents and corners untouched."""
    r = _dcd(tmp_path, monkeypatch, current=_step_current(tag, "ss", rel))
    assert cml2c.SETTLE_CURRENT_PCT == 0.5
    if abs(rel) < 0.005:
        assert r["ok"], r["why"]
        return
    assert not r["ok"] and r["misses"] == [], r["why"]
    assert [f.split(" (")[0] for f in r["fails"]] == [f"ss: {what} still settling from 4 ns to 8 ns"], r["fails"]
    assert f"spread {abs(rel) * 100:.2f} % > 0.5 %" in r["fails"][0], r["fails"]
    n = r["numbers"]["ss"]
    read = {"s0": n["static_ua"][0], "r25": n["rate_ua"][2.5], "r10": n["rate_ua"][1.0]}
    assert read.pop(tag) is None and all(v == pytest.approx(300.0, abs=0.01) for v in read.values()), n


@pytest.mark.parametrize("cell,out,cn,by_ps,ok", [(CONV, "z", "ss", 32.4, False), (CONV, "z", "ss", 31.6, True),
                                                  (CONV, "z", "tt", -32.4, False), (CONV, "z", "tt", -31.6, True),
                                                  (CMP, "zn", "ss", 32.4, False), (CMP, "zn", "tt", -31.6, True)])
def test_dcd_duty_promise_on_both_sides(tmp_path, monkeypatch, cell, out, cn, by_ps, ok):
    """Every pulse of one output at one corner by_ps longer or shorter: a duty cycle of 58.1 % or 41.9 % misses the
    promise of 50 +/- 8 % (cells/<cell>/spec.toml [dcd] max_pct), 57.9 % and 42.1 % meet it; the other output and
    corner keep 50 %. A miss is a figure measured and not met: misses, not fails (flow.missed_only). ZN's base skew
    is set against the shift, so that the shifted edges stay within the skew promise (30 ps)."""
    assert spec.load(cell)["dcd"]["max_pct"] == 8
    r = _dcd(tmp_path, monkeypatch, cell=cell, damage=_shift_falls("r50", cn, out, 0.0, by_ps * 1e-12),
             skew=-5e-12 if by_ps > 0 else 5e-12)
    duty = 50 + by_ps / 4
    assert r["numbers"][cn]["duty_pct"][out] == pytest.approx(duty, abs=0.01), r["numbers"][cn]
    if ok:
        assert r["ok"], r["why"]
        return
    assert not r["ok"] and r["fails"] == [] and flow.missed_only(r), r["why"]
    assert r["misses"] == [f"{cn}: duty cycle of {out.upper()} {duty:.1f} % outside 50 +/- 8 %"], r["misses"]


# ---- pin access: every count of the log read, or the pin named ------------------------------------------------

# where the flow's run writes the log: access_counts reads the text _pa_log builds, and names this path
PA_LOG = tech.BUILD / "pinaccess" / "uxel_cmlbuf_1" / "openroad.log"
PA_PINS = ["AN", "AP", "VBN", "ZN", "ZP"]           # uxel_cmlbuf_1's signal pins in lib/uxel.lef
PA_WANT = {(o, p) for o in ("R0", "MX") for p in PA_PINS}
PA_COUNTS = {"AN": 3, "AP": 10, "VBN": 3, "ZN": 5, "ZP": 3}


def _stat(name, value):
    """A statistics line of pin_access -verbose 1: the name padded to 23 characters, then '= value'."""
    return f"{name:<23}= {value}\n"


def _pa_log(rows=None):
    """The log pa.tcl leaves (uxel.pinaccess), from rows (orient, pin, valid via access points), by default
    uxel_cmlbuf_1 at MX then R0 (the order OpenROAD lists the instances), its pins in order, PA_COUNTS: each
    pin's line 'PIN u_<orient> <orient> <pin>' and pin_access's statistics for it, among lines access_counts
    passes over (OpenROAD's banner and INFO lines, the other statistics)."""
    rows = rows or [(o, p, PA_COUNTS[p]) for o in ("MX", "R0") for p in PA_PINS]
    text = ("OpenROAD 26Q2 \n[INFO ODB-0227] LEF file: sg13g2_tech.lef, created 10 layers, 149 vias\n"
            "[INFO IFP-0001] Added 4 rows of 51 site CoreSite.\n")
    for orient, pin, n in rows:
        stats = [("#scanned instances", 2), ("#unique  instances", 2), ("#stdCellGenAp", 2 * n),
                 ("#stdCellValidPlanarAp", 0), (pinaccess.COUNT, n), ("#stdCellPinNoAp", 0), ("#stdCellPinCnt", 1),
                 ("#instTermValidViaApCnt", 0), ("#macroGenAp", 0), ("#macroValidPlanarAp", 0),
                 ("#macroValidViaAp", 0), ("#macroNoAp", 0)]
        text += (f"PIN u_{orient} {orient} {pin}\n[INFO DRT-0165] Start pin access.\n"
                 "[INFO DRT-0078]   Complete 14 pins.\n" + "".join(_stat(k, v) for k, v in stats)
                 + "[INFO DRT-0166] Complete pin access.\n")
    return text


def _pa(text):
    return pinaccess.access_counts(text, PA_WANT, PA_LOG, "uxel_cmlbuf_1")


def _block(text, orient, pin):
    """(start, end) of the PIN block of orient/pin in the log text."""
    a = text.index(f"PIN u_{orient} {orient} {pin}\n")
    b = text.find("\nPIN ", a)
    return a, len(text) if b < 0 else b + 1


def test_pin_access_log_read_in_full():
    assert _pa(_pa_log()) == {(o, p): n for o in ("R0", "MX") for p, n in PA_COUNTS.items()}


def test_pin_access_log_without_a_count():
    text = _pa_log()
    a, b = _block(text, "R0", "VBN")
    bad = text[:a] + re.sub(r"#stdCellValidViaAp .*\n", "", text[a:b]) + text[b:]
    with pytest.raises(FlowError, match=re.escape(f"uxel_cmlbuf_1: {PA_LOG}: R0 VBN: no #stdCellValidViaAp count "
                                                  "after its PIN line")):
        _pa(bad)


def test_pin_access_log_cut_after_the_last_pin_line():
    """Damaged copy: the log ends two lines after the last PIN line (as when OpenROAD dies there)."""
    text = _pa_log()
    a, _ = _block(text, "R0", "ZP")
    bad = "".join(text[a:].splitlines(keepends=True)[:3])
    bad = text[:a] + bad
    with pytest.raises(FlowError, match=re.escape("R0 ZP: no #stdCellValidViaAp count after its PIN line (end")):
        _pa(bad)


def test_pin_access_log_with_a_garbled_count():
    text = _pa_log()
    a, b = _block(text, "MX", "AP")
    bad = text[:a] + text[a:b].replace("#stdCellValidViaAp     = 10", "#stdCellValidViaAp     = 1O") + text[b:]
    assert bad != text
    with pytest.raises(FlowError, match=r"line \d+: cannot read '#stdCellValidViaAp     = 1O'"):
        _pa(bad)


def test_pin_access_log_without_a_pin():
    text = _pa_log()
    a, b = _block(text, "MX", "ZN")
    with pytest.raises(FlowError, match=re.escape(f"{PA_LOG}: no PIN line for MX ZN")):
        _pa(text[:a] + text[b:])


def test_pin_access_log_with_more_than_one_pin_analysed():
    text = _pa_log()
    a, b = _block(text, "MX", "AN")
    bad = text[:a] + text[a:b].replace("#stdCellPinCnt         = 1", "#stdCellPinCnt         = 2") + text[b:]
    assert bad != text
    with pytest.raises(FlowError, match="MX AN: pin_access analysed 2 pins, not that pin alone"):
        _pa(bad)


def test_pin_access_log_without_a_pin_count():
    text = _pa_log()
    a, b = _block(text, "R0", "AN")
    bad = text[:a] + re.sub(r"#stdCellPinCnt .*\n", "", text[a:b]) + text[b:]
    with pytest.raises(FlowError, match=re.escape("R0 AN: no #stdCellPinCnt after its count (next PIN at line")):
        _pa(bad)


def test_pin_access_log_with_an_error_or_a_stranger():
    text = _pa_log()
    with pytest.raises(FlowError, match=r"line \d+: \[ERROR DRT-0000\] planted"):
        _pa(text + "[ERROR DRT-0000] planted\n")
    with pytest.raises(FlowError, match="R0 QQ is not one of the signal pins AN AP VBN ZN ZP"):
        _pa(text.replace("PIN u_R0 R0 ZP", "PIN u_R0 R0 QQ"))
