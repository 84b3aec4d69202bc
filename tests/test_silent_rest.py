"""Nothing passes silently, the rest: the converters' family runs and the 45-corner and sizing benches that
share them, the Liberty characterisation's runs, and the library overview and datasheets. Each test builds a
damaged case (an ngspice run that aborts, a wave or raw file cut short, a status without a check or a
figure) from a small input in tests/cases/silent_rest/ or with monkeypatch, sees the step fail with its own
message, and sees the intact case pass. Fast: the ngspice runs are a few nodes each, no cell is built."""
import copy
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from uxel.tech import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "silent_rest"
FOLLOWER = (CASES / "follower.spice").read_text()
# the same cell with a pulse into two diodes of n = 0.01 beside it: the transient aborts at 1 ns ("Timestep too
# small"); ngspice exits 0 and writes the samples it had
DIODES = ("VP d VSS PULSE(0 1 1n 10p 10p 2n 4n)\nD1 d e dmod\nD2 e VSS dmod\nR4 e VSS 1e9\n"
          ".model dmod d is=1e-30 n=0.01 rs=0\n")
ABORTS = FOLLOWER.replace(".ends\n", DIODES + ".ends\n.option itl4=2 reltol=1e-9\n")
# the closing lines of ngspice's log of that run
ABORTED_LOG = ("doAnalyses: TRAN:  Timestep too small; time = 1.00334e-09, timestep = 2.5e-24: trouble with "
               "xk:dmod-instance d.xk.d1\nrun simulation(s) aborted\n")
COPIES = [{"tag": "k", "amp_mv": 300, "bits": [0, 1, 0, 1], "bit": 0.5e-9, "cload_ff": 5}]


def _netlist(tmp_path, text=FOLLOWER):
    p = tmp_path / "uxel_x.spice"
    p.write_text(text)
    return p


def _damaging_run(monkeypatch, damage):
    """uxel.proc.run (every flow tool run) as it is, then damage(run folder, log) on what the tool left."""
    from uxel import proc
    real = proc.run

    def run(cell, cmd, cwd, log, **kw):
        rc = real(cell, cmd, cwd, log, **kw)
        damage(Path(cwd), Path(log))
        return rc
    monkeypatch.setattr(proc, "run", run)


def _cut(d, log):
    """The wave less its last sample (the run stopped one step short of its end), under a log that says
    nothing: the least cut there is."""
    lines = (d / "wave.txt").read_text().splitlines(keepends=True)
    (d / "wave.txt").write_text("".join(lines[:-1]))


def _vector_lost(d, log):
    lines = (d / "wave.txt").read_text().splitlines()
    (d / "wave.txt").write_text("".join(" ".join(ln.split()[:-1]) + "\n" for ln in lines))


def _no_wave(d, log):
    (d / "wave.txt").unlink()


def _aborted(d, log):
    log.write_text(log.read_text() + ABORTED_LOG)


WAVE_DAMAGE = [(_cut, "waveform ends at", "wave.txt"), (_vector_lost, "waveform lacks ['i(Vks)']", "wave.txt"),
               (_no_wave, "ngspice wrote no waveform", "ngspice.log"),
               (_aborted, "ngspice: doAnalyses: TRAN:  Timestep too small", "ngspice.log")]


# ---- cml2c.run_copies: the family checks' one ngspice run ----------------------------------------------------
def test_run_copies_reads_a_whole_run(tmp_path):
    from uxel import cml2c
    res, vdd = cml2c.run_copies("uxel_x", _netlist(tmp_path), cml2c.corner("tt"), COPIES, 2e-9, tmp_path / "run",
                                step=2e-12)
    w = res["k"]
    assert w["t"][-1] == pytest.approx(2e-9) and w["i"].mean() == pytest.approx(100e-6, rel=0.01)
    e = cml2c.edges(w, vdd)
    assert len(e) == 3 and None not in e


def test_run_copies_of_an_aborted_transient_fails_naming_the_log(tmp_path):
    """ngspice exits 0 and leaves the wave to 1 ns: its first edge was read, the rest held its last value."""
    from uxel import cml2c, sim
    assert ABORTS != FOLLOWER
    with pytest.raises(FlowError) as e:
        cml2c.run_copies("uxel_x", _netlist(tmp_path, ABORTS), cml2c.corner("tt"), COPIES, 2e-9, tmp_path / "run",
                         step=2e-12)
    assert "Timestep too small" in e.value.cause and e.value.path == str(tmp_path / "run" / "ngspice.log"), str(e.value)
    cut = sim.read_wave(tmp_path / "run" / "wave.txt")["time"][-1]
    assert 0.9e-9 < cut < 1.1e-9, "the damage: a partial wave the run left"


@pytest.mark.parametrize("damage,cause,names", WAVE_DAMAGE, ids=[d[0].__name__ for d in WAVE_DAMAGE])
def test_run_copies_without_its_whole_wave_fails(tmp_path, monkeypatch, damage, cause, names):
    from uxel import cml2c
    _damaging_run(monkeypatch, damage)
    with pytest.raises(FlowError) as e:
        cml2c.run_copies("uxel_x", _netlist(tmp_path), cml2c.corner("tt"), COPIES, 2e-9, tmp_path / "run",
                         step=2e-12)
    assert cause in e.value.cause and e.value.path == str(tmp_path / "run" / names), str(e.value)


# ---- cml2c.kit_waves: the kit buffer's run -------------------------------------------------------------------
def test_kit_waves_reads_a_whole_run(tmp_path):
    from uxel import cml2c
    w = cml2c.kit_waves("sg13g2_buf_1", cml2c.corner("tt"), 20, tmp_path / "kit")
    assert w["t"][-1] == pytest.approx(len(cml2c.SWEEP_BITS) * cml2c.SWEEP_BIT)
    e = cml2c.edges(w, 1.2)
    assert len(e) == 4 and None not in e


@pytest.mark.parametrize("damage,cause,names", [WAVE_DAMAGE[0], WAVE_DAMAGE[3]], ids=["cut", "aborted"])
def test_kit_waves_without_its_whole_wave_fails(tmp_path, monkeypatch, damage, cause, names):
    """The kit comparison read its buffer's cut wave: the edges after the cut were 'missed', in the 45-corner
    bench the kit reference failed for the wrong reason."""
    from uxel import cml2c
    _damaging_run(monkeypatch, damage)
    with pytest.raises(FlowError) as e:
        cml2c.kit_waves("sg13g2_buf_1", cml2c.corner("tt"), 20, tmp_path / "kit")
    assert cause in e.value.cause and e.value.path == str(tmp_path / "kit" / names), str(e.value)
    assert e.value.cell == "sg13g2_buf_1"


# ---- the benches that share those runs: a cut wave is a failed corner, with its cause ------------------------
def test_pvt45_corner_of_a_whole_run_passes_and_a_cut_one_fails(tmp_path, monkeypatch):
    import benches
    B = benches.load("pvt45_cml2c")
    net = _netlist(tmp_path)
    cor = ("tt", 1.20, 25)
    _, _, ok, why, figs = B.one(("uxel_x", cor, str(net), 300, ["z"]))
    assert ok, why
    assert figs["Z"]["edges"] == 102 and figs["Z"]["bits_wrong"] == 0
    _damaging_run(monkeypatch, _cut)
    _, _, ok, why, figs = B.one(("uxel_x", cor, str(net), 300, ["z"]))
    assert not ok and why.startswith("simulation failed: uxel_x: ") and "waveform ends at" in why, why
    assert figs == {}


def test_pvt45_kit_reference_of_an_aborted_run_fails(tmp_path, monkeypatch):
    import benches

    from uxel import tech
    B = benches.load("pvt45_cml2c")
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    cor = ("tt", 1.20, 25)
    _, _, ok, why, _ = B.one_kit(("sg13g2_buf_1", cor, None, 300, ["z"]))
    assert ok, why
    _damaging_run(monkeypatch, _aborted)
    _, _, ok, why, _ = B.one_kit(("sg13g2_buf_1", cor, None, 300, ["z"]))
    assert not ok and "simulation failed" in why and "Timestep too small" in why, why


def test_study_run_of_a_cut_wave_fails(tmp_path, monkeypatch):
    """The sizing study simulates its candidates through the 45-corner bench's run: the same judgement."""
    import benches

    from uxel import tech
    S = benches.load("cml2c_study")
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    monkeypatch.setattr(S, "netlist", lambda cand, p, scale, rcaps: FOLLOWER)
    args = ("uxel_x", "x", {}, 1.0, 300, ("tt", 1.20, 25), {})
    _, (ok, why, _), cur = S._one(args)
    assert ok and cur == pytest.approx(100, rel=0.01), why
    _damaging_run(monkeypatch, _cut)
    _, (ok, why, _), cur = S._one(args)
    assert not ok and "waveform ends at" in why and cur is None, why


def test_study_headroom_run_whose_sweep_aborted_fails(tmp_path, monkeypatch):
    """vth_table read the measurements ngspice printed and never its log: a sweep that aborted after its
    measurements (exit 0) gave a table."""
    import subprocess

    import benches

    from uxel import tech
    S = benches.load("cml2c_study")
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    monkeypatch.setattr(S, "VTH_CORNERS", [("tt", 25)])
    rows = S.vth_table()
    assert len(rows) == 1 and 0.5 < rows[0][2] < 0.6
    real = subprocess.run

    def aborts(cmd, **kw):
        r = real(cmd, **kw)
        return subprocess.CompletedProcess(r.args, r.returncode, r.stdout + "dc simulation(s) aborted\n", r.stderr)
    monkeypatch.setattr(subprocess, "run", aborts)
    with pytest.raises(SystemExit) as e:
        S.vth_table()
    assert str(e.value) == f"FAIL {tmp_path / 'study' / 'vth' / 'vth.log'}: ngspice: dc simulation(s) aborted"


# ---- char: the characterisation's runs and their raw files -----------------------------------------------------
CHAR_DECK = (CASES / "char_deck.cir").read_text()
# the RC replaced by two diodes of n = 0.01: the transient aborts at the pulse's edge (1 ns)
CHAR_ABORTS = CHAR_DECK.replace("R1 a z 1k\nC1 z 0 0.1p\n", "D1 a z dmod\nD2 z 0 dmod\n"
                                ".model dmod d is=1e-30 n=0.01 rs=0\nR1 z 0 1e9\n.option itl4=2 reltol=1e-9\n")


def test_char_run_reads_whole_raw_files(tmp_path):
    from uxel import char
    op, arc = char.ngspice("uxel_x", CHAR_DECK, tmp_path / "run", ["op.raw", "arc.raw"])
    assert len(op["v(z)"]) == 1 and arc["time"][-1] == pytest.approx(8e-9) and set(arc) == {"time", "v(z)", "i(v1)"}


def test_char_run_of_an_aborted_transient_fails_naming_the_log(tmp_path):
    """ngspice exits 0 and writes arc.raw to 1 ns: the characterisation measured the edges it held."""
    from uxel import char
    assert CHAR_ABORTS != CHAR_DECK
    with pytest.raises(FlowError) as e:
        char.ngspice("uxel_x", CHAR_ABORTS, tmp_path / "run", ["op.raw", "arc.raw"])
    assert "Timestep too small" in e.value.cause and e.value.path == str(tmp_path / "run" / "ngspice.log"), str(e.value)
    cut = char.read_raw(tmp_path / "run" / "arc.raw")["time"][-1]
    assert 0.9e-9 < cut < 1.1e-9, "the damage: a partial raw file the run left"


def _raw_points(path, drop):
    """The raw file at path rewritten less its last drop points: what a run stopped short writes."""
    data = path.read_bytes()
    i = data.index(b"Binary:\n")
    head = data[:i].decode()
    nv = int(head.split("No. Variables:")[1].split()[0])
    npt = int(head.split("No. Points:")[1].split()[0])
    keep = npt - drop
    head = head.replace(f"No. Points: {npt}", f"No. Points: {keep}")
    path.write_bytes(head.encode() + data[i: i + 8 + 8 * nv * keep])


RAW_DAMAGE = {
    "one point short": (lambda d: _raw_points(d / "arc.raw", 1), "ns, the run was to reach 8 ns", "arc.raw"),
    "cut mid-data": (lambda d: (d / "arc.raw").write_bytes((d / "arc.raw").read_bytes()[:-100]),
                     "bytes of data", "arc.raw"),
    "other plot": (lambda d: shutil.copy(d / "op.raw", d / "arc.raw"), "the plot 'Operating Point', not the tran's",
                   "arc.raw"),
    "no header": (lambda d: (d / "arc.raw").write_bytes(b"garbage"), "raw file unreadable", "arc.raw"),
    "not a number": (lambda d: (d / "arc.raw").write_bytes((d / "arc.raw").read_bytes()[:-8]
                                                          + np.array([np.nan]).astype("<f8").tobytes()),
                     "not a number", "arc.raw"),
    "aborted log": (lambda d: (d / "ngspice.log").write_text((d / "ngspice.log").read_text() + ABORTED_LOG),
                    "Timestep too small", "ngspice.log"),
}


@pytest.mark.parametrize("damage", RAW_DAMAGE)
def test_char_raw_file_without_the_whole_run_fails_naming_it(tmp_path, monkeypatch, damage):
    from uxel import char
    fn, cause, name = RAW_DAMAGE[damage]
    real = char.run_tool

    def run(cell, cmd, cwd, log, **kw):
        rc = real(cell, cmd, cwd, log, **kw)
        fn(Path(cwd))
        return rc
    monkeypatch.setattr(char, "run_tool", run)
    with pytest.raises(FlowError) as e:
        char.ngspice("uxel_x", CHAR_DECK, tmp_path / "run", ["op.raw", "arc.raw"])
    assert cause in e.value.cause and e.value.path == str(tmp_path / "run" / name), str(e.value)


def test_char_raw_file_the_deck_does_not_write_fails(tmp_path):
    from uxel import char
    with pytest.raises(FlowError) as e:
        char.ngspice("uxel_x", CHAR_DECK, tmp_path / "run", ["bias.raw"])
    assert e.value.cause == "the deck writes no bias.raw" and e.value.path.endswith("deck.cir")


def test_char_reads_the_stop_time_of_each_raw_from_its_deck():
    from uxel import char
    assert char.analyses(CHAR_DECK) == {"op.raw": ("op", None), "arc.raw": ("tran", 8e-9)}


# ---- the library overview: a check or a figure not there is said, never left out --------------------------------
def _status(**drop):
    """uxel_cml2c_1's status as the flow leaves it (the four family checks passed), less the steps or figures
    named in drop ({step: None} drops the step, {step: key} its figure key); ok={step: False} fails a step."""
    sim_ = {"ok": True, "detail": {"supply_ua": 566.3, "max_delay_ps": 266.0, "mean_delay_ps": 265.43,
                                   "min_swing_mv": None, "logic_ok": True}}
    st = {k: {"ok": True} for k in ("spec", "netlist", "layout", "drc", "abut", "ring", "lvs", "pex")}
    st.update(sim_tt=copy.deepcopy(sim_), sim_ss=copy.deepcopy(sim_))
    for k in ("amplitude_sweep", "load_table", "dcd_power", "kit_compare"):
        st[f"x_{k}"] = {"ok": True, "detail": {"datasheet": {"title": k, "header": ["a"], "rows": [["1"]]}}}
    st["x_amplitude_sweep"]["detail"]["min_input_swing_mv"] = 250
    for step, key in drop.items():
        if key is None:
            del st[step]
        elif key is False:
            st[step] = {"ok": False, "error": f"uxel_cml2c_1: {step} stopped"}
        else:
            del st[step]["detail"][key]
    return st


def _row(tmp_path, monkeypatch, st, cell="uxel_cml2c_1"):
    from uxel import overview, spec, tech
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    arc = overview.KitArc("A->X", "cell_rise", 18.6, [0.001, 0.021], [50.0, 90.0], "k.lib")
    kit = {"sg13g2_buf_1": (7.2576, [arc])}
    return overview.row(cell, spec.load(cell), st, tmp_path / "status.json", kit, (0.02, "20.0"))


def test_overview_row_of_a_converters_whole_status(tmp_path, monkeypatch):
    r = _row(tmp_path, monkeypatch, _status())
    assert r[8] == "250" and r[9] == "DRC ok, abut ok, ring ok, LVS ok, tt ok, ss ok, family ok"
    # the kit's delay at the row's load (20 fF, between the table's 1 and 21 fF), beside the load column
    assert r[4] == "20.0" and r[10:] == ["sg13g2_buf_1", "7.26", "88.0"]


@pytest.mark.parametrize("drop,checks", [
    # a family check missing beside one that failed: the row said only 'family not run', the failure was hidden
    ({"x_kit_compare": None, "x_load_table": False}, "tt ok, ss ok, family FAIL, family not run"),
    ({"x_load_table": False}, "tt ok, ss ok, family FAIL"),
    ({"x_kit_compare": None}, "tt ok, ss ok, family not run"),
    # the extraction failed: the row said 'tt not run, ss not run', not why
    ({"pex": False, "sim_tt": None, "sim_ss": None, "x_amplitude_sweep": None, "x_load_table": None,
      "x_dcd_power": None, "x_kit_compare": None}, "tt not run, ss not run, extraction FAIL, family not run"),
])
def test_overview_row_says_each_check_that_failed_or_did_not_run(tmp_path, monkeypatch, drop, checks):
    r = _row(tmp_path, monkeypatch, _status(**drop))
    assert r[9] == "DRC ok, abut ok, ring ok, LVS ok, " + checks


def test_overview_min_input_swing_of_a_passed_sweep_without_it_stops(tmp_path, monkeypatch):
    """The column read any family check holding the figure: a sweep that passed without it was a '-'."""
    with pytest.raises(FlowError) as e:
        _row(tmp_path, monkeypatch, _status(x_amplitude_sweep="min_input_swing_mv"))
    assert e.value.cause == "x_amplitude_sweep passed without its min_input_swing_mv"
    assert _row(tmp_path, monkeypatch, _status(x_amplitude_sweep=False))[8] == "-", "a failed sweep has no figure"


def _lender(tmp_path, rec):
    """build/uxel_cmlpair_1/status.json holding the selector check rec (None: not holding it)."""
    d = tmp_path / "uxel_cmlpair_1"
    d.mkdir(exist_ok=True)
    (d / "status.json").write_text(json.dumps({} if rec is None else {"x_check_selector": rec}))


def test_overview_names_a_borrowed_check_that_did_not_run(tmp_path, monkeypatch):
    """uxel_cmlload_1 shows uxel_cmlpair_1's selector check: borrowed(strict=False) left a missing result out."""
    from uxel import datasheet, spec
    st = {k: {"ok": True} for k in ("spec", "netlist", "layout", "drc", "abut", "ring", "lvs")}
    _lender(tmp_path, {"ok": True})
    assert _row(tmp_path, monkeypatch, st, "uxel_cmlload_1")[9] == "DRC ok, abut ok, ring ok, LVS ok, family ok"
    _lender(tmp_path, {"ok": False})
    assert _row(tmp_path, monkeypatch, st, "uxel_cmlload_1")[9] == "DRC ok, abut ok, ring ok, LVS ok, family FAIL"
    _lender(tmp_path, None)
    assert _row(tmp_path, monkeypatch, st, "uxel_cmlload_1")[9] == "DRC ok, abut ok, ring ok, LVS ok, family not run"
    assert datasheet.borrowed(spec.load("uxel_cmlload_1"), strict=False) == [
        ("uxel_cmlpair_1", "x_check_selector", None)]


# ---- datasheets: a corner row's figure or a family check's section not there is said, never left out -----------
def _corner(st, corner="tt", cell="uxel_cml2c_1"):
    from uxel import datasheet, spec
    return datasheet.corner_row(cell, spec.load(cell), st, corner)


def test_datasheet_corner_row_of_a_whole_status(tmp_path, monkeypatch):
    """The swing does not apply to a converter with a CMOS output: '-', as before."""
    from uxel import tech
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    assert _corner(_status()) == ["tt", "-", 266.0, 265.43, 566.3, "match"]


@pytest.mark.parametrize("key", ["max_delay_ps", "mean_delay_ps", "supply_ua", "logic_ok"])
def test_datasheet_corner_row_of_a_passed_run_without_its_figure_stops(tmp_path, monkeypatch, key):
    """The row showed 'None' (a delay) or 'MISMATCH' (the logic) for a figure the passed run did not leave."""
    from uxel import tech
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    with pytest.raises(FlowError) as e:
        _corner(_status(sim_tt=key))
    assert e.value.cause == f"sim_tt passed without its {key}" and e.value.path.endswith("status.json")


def test_datasheet_swing_of_a_cml_output_cell_is_not_a_dash(tmp_path, monkeypatch):
    """uxel_cmlbuf_1 has a CML output: a passed run without its swing showed '-', as if it did not apply."""
    from uxel import tech
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    st = _status()
    st["sim_tt"]["detail"]["min_swing_mv"] = 290.9
    assert _corner(st, cell="uxel_cmlbuf_1")[1] == 290.9
    st["sim_tt"]["detail"]["min_swing_mv"] = None
    with pytest.raises(FlowError) as e:
        _corner(st, cell="uxel_cmlbuf_1")
    assert e.value.cause == "sim_tt passed without its min_swing_mv"


def test_datasheet_corner_row_of_a_failed_or_missing_run_says_so(tmp_path, monkeypatch):
    """A run that failed with missed edges has no delay: the row showed 'None'; one that stopped with an error
    (no figures) read 'not run'."""
    from uxel import tech
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    st = _status()
    st["sim_tt"]["ok"] = False
    st["sim_tt"]["detail"].update(max_delay_ps=None, mean_delay_ps=None)
    assert _corner(st) == ["tt", "-", "not measured", "not measured", 566.3, "match"]
    assert _corner(_status(sim_tt=False)) == ["tt", "-", "not measured", "not measured", "not measured",
                                              "not compared"]
    assert _corner(_status(sim_tt=None)) == ["tt", "not run", "-", "-", "-", "-"]


def test_datasheet_family_check_passed_without_its_section_stops(tmp_path, monkeypatch):
    """The section was left out of the datasheet and its sign-off row read 'clean'."""
    from uxel import datasheet, tech
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    st = _status()
    assert datasheet.section("uxel_cml2c_1", "x_load_table", st["x_load_table"])["title"] == "load_table"
    assert datasheet.section("uxel_cml2c_1", "x_load_table", {"ok": False, "error": "x"}) is None
    with pytest.raises(FlowError) as e:
        datasheet.section("uxel_cml2c_1", "x_load_table", _status(x_load_table="datasheet")["x_load_table"])
    assert e.value.cause == "x_load_table passed without its datasheet section"
