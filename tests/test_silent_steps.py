"""Nothing passes silently: every step that reads a tool's result must see it and judge it, or fail and say
what it did not see. Each test builds its input at test time (a log's closing lines written from stated values
by a builder below, a waveform written by a tiny ngspice run or computed here; tests/cases/silent_steps/ holds
only hand-written inputs), damages a copy of it or plants a fault with monkeypatch, sees the step fail with its
own message, and sees the intact input pass. Fast: no cell is built and no sign-off is run."""
import copy
import shutil
from pathlib import Path

import klayout.rdb as rdb
import pytest

from uxel import drc, lvs
from uxel.tech import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "silent_steps"


# ---- kit DRC: the run's own verdict line, its exit code and its report must agree ------------------------------

def _lyrdb(path, markers):
    """A report database with a category per rule of markers {rule: count} and that many items."""
    r = rdb.ReportDatabase("drc")
    c = r.create_cell("uxel_x")
    for rule, n in markers.items():
        k = r.create_category(rule)
        for _ in range(n):
            it = r.create_item(c.rdb_id(), k.rdb_id())
            it.add_value(1.0)
    r.create_category("M2.a")          # the kit writes every rule, most with no item
    r.save(str(path))
    return path


def _run_drc(tmp_path, monkeypatch, log_text, markers, rc):
    """drc.run_drc with the kit's run_drc.py replaced by one that leaves log_text in drc.log, a report holding
    markers, and exits rc."""
    def fake_run(cell, cmd, cwd, log, timeout=600, env=None, check=True, what=None):
        Path(log).write_text(log_text)
        _lyrdb(Path(cwd) / "x_x_full.lyrdb", markers)
        return rc
    monkeypatch.setattr(drc, "run", fake_run)
    return drc.run_drc("uxel_x", tmp_path / "x.gds", "x", tmp_path / "drc")


def _drc_log(violations):
    """The closing lines of the kit's run_drc.py log for a run with violations {rule: count}: its rule counts,
    the line 'Completed running ...', its verdict between two rules (drc.PASSED when there is no violation,
    drc.FAILED otherwise: the sentences drc.verdict looks for) and its run time."""
    def at(level, text):
        return f"17-Dec-2026 12:48:59 | {level:<7} | {text}"
    n = sum(violations.values())
    level = "ERROR" if n else "INFO"
    verdict = (f"❌ --- KLayout DRC Check Failed: {drc.FAILED} in the layout. --- ❌" if n else
               f"✅ --- {drc.PASSED}: No DRC violations detected in the layout. --- ✅")
    lines = [f"Rule {rule}: {k} error(s)" for rule, k in {"LBE.f": 0, **violations}.items()]
    lines += [f"Number of DRC errors for maximum rule set: {n}",
              "2026-12-17 12:48:58 +0000: Memory Usage (424416K) : KLayout DRC run for maximum ruleSet completed "
              "in 106.44 seconds",
              at("INFO", "Completed running Sg13g2_maximal checks."),
              at(level, "=" * 80), at(level, verdict), at(level, "=" * 80)]
    if n:
        lines.append(at("ERROR", f"Violated rules are : {set(violations)}"))
    lines.append(at("INFO", "Total DRC Run time: 138.14 seconds (including execution, analysis, and reporting)"))
    return "\n".join(lines) + "\n"


PASSED = _drc_log({})
FAILED = _drc_log({"M1.b": 1})


def test_drc_clean_verdict_with_a_clean_report_passes(tmp_path, monkeypatch):
    assert _run_drc(tmp_path, monkeypatch, PASSED, {}, 0) == {}


def test_drc_violation_verdict_with_its_markers_is_counted(tmp_path, monkeypatch):
    assert _run_drc(tmp_path, monkeypatch, FAILED, {"M1.b": 1}, 1) == {"M1.b": 1}


@pytest.mark.parametrize("log,markers,rc,cause", [
    # the log cut before its verdict: the old step counted the clean report and passed
    (PASSED.split("Completed running")[0], {}, 0, "no DRC verdict in the log"),
    ("", {}, 0, "no DRC verdict in the log"),
    (PASSED, {"M1.b": 2}, 0, "disagrees with 2 markers"),
    (FAILED, {}, 1, "disagrees with 0 markers"),
    (PASSED, {}, 1, "'KLayout DRC Check Passed' (exit 1) disagrees"),
    (PASSED + FAILED, {}, 0, "says both"),
])
def test_drc_without_an_agreeing_verdict_fails_naming_the_log(tmp_path, monkeypatch, log, markers, rc, cause):
    with pytest.raises(FlowError) as e:
        _run_drc(tmp_path, monkeypatch, log, markers, rc)
    assert cause in e.value.cause and e.value.path.endswith("drc.log"), str(e.value)


@pytest.mark.parametrize("damage", ["cut", "empty"])
def test_drc_garbled_report_fails_naming_it(tmp_path, damage):
    good = _lyrdb(tmp_path / "good.lyrdb", {"M1.b": 1})
    assert drc.count(good) == {"M1.b": 1}
    bad = tmp_path / "bad.lyrdb"
    bad.write_text(good.read_text()[:300] if damage == "cut" else "")
    with pytest.raises(FlowError) as e:
        drc.count(bad)
    assert "DRC report unreadable" in e.value.cause and e.value.path == str(bad)


# ---- kit LVS: a log without the deck's verdict is no verdict ---------------------------------------------------
def _lvs_log(verdict):
    """The closing lines of the kit's run_lvs.py log: the comparison's start, its verdict line 'INFO : <verdict>.'
    between two rules and its run time (the run_lvs.py lines around the sentence lvs.run_lvs looks for)."""
    stamp = "2026-12-17 12:48:42 +0000: Memory Usage (407192K) : "
    return "".join(stamp + ln + "\n" for ln in (
        "Starting SG13G2 LVS Comparison in strict port mode.",
        "flag_missing_ports enabled: missing/mislabeled top-level ports are treated as errors.",
        "=" * 42, f"INFO : {verdict}.", "=" * 42, "LVS Total Run time 1.693005 seconds"))


LVS_MATCH = _lvs_log(lvs.MATCH)
SUBCKT = ".SUBCKT uxel_cmlload_1 ZP ZN VDD VSS\nM$1 VSS ZN ZP VSS sg13_lv_nmos L=0.13u W=1u\n.ENDS uxel_cmlload_1\n"


def _run_lvs(tmp_path, monkeypatch, log_text, extracted=SUBCKT):
    """lvs.run_lvs with the kit's run_lvs.py replaced by one that leaves log_text in its log and the extracted
    netlist `extracted` (by default, with the schematic's pins)."""
    def fake_run(cell, cmd, cwd, log, timeout=600, env=None, check=True, what=None):
        (Path(cwd) / "x.log").write_text(log_text)
        (Path(cwd) / "x_extracted.cir").write_text(extracted)
        return 0
    monkeypatch.setattr(lvs, "run", fake_run)
    net = tmp_path / "x.spice"
    net.write_text(SUBCKT)
    return lvs.run_lvs("uxel_cmlload_1", tmp_path / "x.gds", net, tmp_path / "lvs")


def test_lvs_match_passes_and_mismatch_fails(tmp_path, monkeypatch):
    assert _run_lvs(tmp_path, monkeypatch, LVS_MATCH)["ok"]
    bad = LVS_MATCH.replace(f"INFO : {lvs.MATCH}.", f"ERROR : {lvs.MISMATCH}")
    r = _run_lvs(tmp_path, monkeypatch, bad)
    assert not r["ok"] and not r["match"]


def test_lvs_pin_names_differing_alone_fail(tmp_path, monkeypatch):
    """The deck's match message, the schematic's ports in their published order, and one pin of the extraction
    named otherwise: the pin names alone fail it."""
    r = _run_lvs(tmp_path, monkeypatch, LVS_MATCH, extracted=SUBCKT.replace(" ZN ", " ZQ ", 1))
    assert r["match"] and r["order_ok"] and not r["pins_equal"] and not r["ok"], r["why"]
    assert "schematic ['VDD', 'VSS', 'ZN', 'ZP']" in r["why"] and "'ZQ'" in r["why"], r["why"]


@pytest.mark.parametrize("damage", ["cut", "empty"])
def test_lvs_log_without_a_verdict_fails_naming_it(tmp_path, monkeypatch, damage):
    """A log cut before the comparison's message: not a mismatch to report, no verdict at all."""
    text = LVS_MATCH.split("Congratulations")[0] if damage == "cut" else ""
    with pytest.raises(FlowError) as e:
        _run_lvs(tmp_path, monkeypatch, text)
    assert "no LVS verdict in the log" in e.value.cause and e.value.path.endswith("x.log"), str(e.value)


# ---- ngspice: an aborted analysis or a failed command exits 0; the log says so -----------------------------------
def _ngspice(tmp_path, text):
    """Run the deck text in tmp_path as the flow runs ngspice (exit code judged); returns the log."""
    from uxel import proc, tech
    (tmp_path / "deck.cir").write_text(text)
    proc.run("uxel_x", [tech.tool("ngspice"), "-b", "deck.cir"], tmp_path, tmp_path / "ngspice.log", timeout=120,
             what="ngspice")
    return tmp_path / "ngspice.log"


TRAN_OK = (CASES / "tran_ok.cir").read_text()
ABORTS = TRAN_OK.replace("R1 a z 1k\nC1 z 0 0.1p\n", "D1 a z dmod\nD2 z 0 dmod\n.model dmod d is=1e-30 n=0.01 rs=0\n"
                         "R1 z 0 1e9\n.option itl4=2 reltol=1e-9\n")
LET_FAILS = TRAN_OK.replace("quit\n", "let late = v(nonode)\nquit\n")


def test_ngspice_log_of_a_whole_run_passes(tmp_path):
    from uxel import sim
    sim.ngspice_failed("uxel_x", _ngspice(tmp_path, TRAN_OK))
    assert sim.read_wave(tmp_path / "wave.txt", until=8e-9, cell="uxel_x")["time"][-1] == pytest.approx(8e-9)


@pytest.mark.parametrize("deck,cause", [(ABORTS, "TRAN:  Timestep too small"), (LET_FAILS, 'Error: RHS "v(nonode)"')])
def test_ngspice_failure_with_exit_0_is_seen_in_its_log(tmp_path, deck, cause):
    """ngspice exits 0 after both (the aborted run even writes the samples it had): the log is read."""
    from uxel import sim
    assert ABORTS != TRAN_OK and LET_FAILS != TRAN_OK, "the planted faults must be in the decks"
    log = _ngspice(tmp_path, deck)
    with pytest.raises(FlowError) as e:
        sim.ngspice_failed("uxel_x", log)
    assert cause in e.value.cause and e.value.path == str(log), str(e.value)


# ---- waveforms: a wave that is cut, garbled or empty is not read as a result -------------------------------------
@pytest.fixture(scope="module")
def wave_ok(tmp_path_factory):
    """What tran_ok.cir writes (wrdata, wr_singlescale, wr_vecnames: time, v(z), i(V1), 135 samples to 8 ns), from
    one ngspice run of it per module, its log judged."""
    from uxel import sim
    d = tmp_path_factory.mktemp("tran_ok")
    sim.ngspice_failed("uxel_x", _ngspice(d, TRAN_OK))
    return (d / "wave.txt").read_text()


def _wave_copy(tmp_path, wave, damage):
    lines = wave.splitlines(keepends=True)
    text = {"intact": wave, "cut": "".join(lines[:60]),
            "garbled": "".join(lines[:30] + ["1e-9 0.5 oops\n"] + lines[31:]),
            "nan": "".join(lines[:30] + [" 3.0e-09  nan  0.0\n"] + lines[31:]), "header only": lines[0],
            "empty": ""}[damage]
    p = tmp_path / "wave.txt"
    p.write_text(text)
    return p


def test_intact_wave_is_read_to_its_end(tmp_path, wave_ok):
    from uxel import sim
    w = sim.read_wave(_wave_copy(tmp_path, wave_ok, "intact"), until=8e-9, cell="uxel_x")
    assert set(w) == {"time", "v(z)", "i(v1)"} and len(w["time"]) == 135


@pytest.mark.parametrize("damage,cause", [("cut", "waveform ends at"), ("garbled", "waveform unreadable"),
                                          ("nan", "not a number"), ("header only", "0 samples"),
                                          ("empty", "samples")])
def test_damaged_wave_fails_naming_it(tmp_path, wave_ok, damage, cause):
    from uxel import sim
    p = _wave_copy(tmp_path, wave_ok, damage)
    with pytest.raises(FlowError) as e:
        sim.read_wave(p, until=8e-9, cell="uxel_x")
    assert cause in e.value.cause and e.value.path == str(p), str(e.value)


def test_missing_wave_fails_naming_it(tmp_path):
    from uxel import sim
    with pytest.raises(FlowError) as e:
        sim.read_wave(tmp_path / "wave.txt", until=8e-9, cell="uxel_x")
    assert "waveform unreadable" in e.value.cause


def test_logic_bench_reads_its_wave_to_the_end(tmp_path, monkeypatch):
    """sim.simulate on a run that stopped early (an aborted transient writes what it had): it names the wave,
    instead of digitising the last value held to the end."""
    from uxel import sim
    seq = [(0,), (1,), (0,), (1,)]
    monkeypatch.setattr(sim, "deck", lambda *a, **k: ("* deck\n", seq))
    monkeypatch.setattr(sim, "spiceinit", lambda d: None)

    def fake_run(cell, cmd, cwd, log, timeout=600, env=None, check=True, what=None):
        Path(log).write_text("ngspice-45 done\n")
        (Path(cwd) / "wave.txt").write_text(_bench_wave_text(seq, cut_at=2.5e-9))
        return 0
    monkeypatch.setattr(sim, "run", fake_run)
    with pytest.raises(FlowError) as e:
        sim.simulate("uxel_x", BUF, "x.pex.spice", "tt", tmp_path)
    assert "waveform ends at 2.5 ns, the run was to reach 4 ns" in e.value.cause, str(e.value)


# ---- the logic bench: an output edge that is not found is not left out of the delays -----------------------------
BUF = {"pins": {"cml_in": ["A"], "cml_out": ["Z"], "cmos_in": [], "cmos_out": []}, "swing": {"min_diff_mv": 200},
       "delay": {"max_ps": 50}}


def _bench_wave(seq, delay=20e-12, hole=None, cut_at=None):
    """A buffer's waves (Z follows A after delay, 300 mV each side, 20 ps ramps) at 1 ps; hole: a vector whose
    bit after its input edge has no sample; cut_at: the last time written."""
    import numpy as np
    from uxel import sim
    t = np.arange(0, len(seq) * sim.BIT + 0.5e-12, 1e-12)
    b = np.zeros_like(t)
    for i, v in enumerate(seq):
        t_out = (i * sim.BIT + sim.EDGE / 2 + delay) if i else -1.0
        f = np.clip((t - t_out) / 20e-12 + 0.5, 0, 1)      # 0 before the ramp, 1 after it
        b = f * v[0] + (1 - f) * b
    keep = np.ones_like(t, dtype=bool)
    if hole is not None:
        t_in = hole * sim.BIT + sim.EDGE / 2
        keep &= ~((t > t_in) & (t < t_in + sim.BIT))
    if cut_at is not None:
        keep &= t <= cut_at + 1e-15
    t, b = t[keep], b[keep]
    return {"time": t, "v(zp)": 1.2 - 0.3 * (1 - b), "v(zn)": 1.2 - 0.3 * b, "i(vdut)": -1e-4 + 0 * t}


def _bench_wave_text(seq, **kw):
    w = _bench_wave(seq, **kw)
    names = list(w)
    return " ".join(names) + "\n" + "".join(" ".join(f"{w[n][k]:.7e}" for n in names) + "\n"
                                            for k in range(len(w["time"])))


SEQ = [(0,), (1,), (0,), (1,), (0,), (1,)]


def _check(tmp_path, monkeypatch, w, seq=SEQ):
    """sim.check on the waves w (the simulation and the Verilog model replaced: Z = A)."""
    from uxel import sim
    monkeypatch.setattr(sim, "simulate", lambda cell, spec, pex, corner, run_dir, load_pex=None:
                        sim.measure(cell, spec, corner, w, seq))
    monkeypatch.setattr(sim, "verilog_outputs", lambda cell, spec, model, s, run_dir:
                        {"Z": "".join(str(v[0]) for v in s)})
    return sim.check("uxel_x", BUF, "x.pex.spice", "tt", tmp_path, model=tmp_path / "x.v")


def test_logic_bench_with_every_edge_found_passes(tmp_path, monkeypatch):
    r = _check(tmp_path, monkeypatch, _bench_wave(SEQ))
    assert r["ok"], r["fails"]
    assert r["missed_edges"] == [] and r["max_delay_ps"] == pytest.approx(20, abs=0.5)


def test_logic_bench_with_a_missed_edge_fails_and_has_no_delay(tmp_path, monkeypatch):
    """No sample in the bit after vector 3's input edge: the output still reads as toggled (the samples either
    side), but no crossing is found. Left out of the delays, the other edges' 20 ps passed the 50 ps promise."""
    r = _check(tmp_path, monkeypatch, _bench_wave(SEQ, hole=3))
    assert r["outputs"]["Z"] == "010101", "the damage must leave the logic right"
    assert not r["ok"] and r["missed_edges"] == ["Z at vector 3"] and r["max_delay_ps"] is None
    assert "1 output edges with no crossing in the bit after an input edge (first: Z at vector 3)" in r["fails"][0]


def test_an_output_toggle_without_an_input_edge_is_a_missed_edge():
    from uxel import sim
    seq = [(0,), (1,), (1,), (0,)]
    w = _bench_wave([(0,), (1,), (0,), (0,)])       # Z falls at vector 2 with A held
    r = sim.measure("uxel_x", BUF, "tt", w, seq)
    assert r["missed_edges"] == ["Z at vector 2"] and r["max_delay_ps"] is None


def test_verilog_model_that_prints_too_few_vectors_fails(tmp_path, monkeypatch):
    from uxel import sim
    seq = [(0,), (1,), (0,)]
    monkeypatch.setattr(sim, "run_verilog", lambda tb, models, run_dir, cell="tb": ["V 0", "V 1", "V 0"])
    assert sim.verilog_outputs("uxel_x", BUF, tmp_path / "x.v", seq, tmp_path) == {"Z": "010"}
    monkeypatch.setattr(sim, "run_verilog", lambda tb, models, run_dir, cell="tb": ["V 0", "V 1"])
    with pytest.raises(FlowError) as e:
        sim.verilog_outputs("uxel_x", BUF, tmp_path / "x.v", seq, tmp_path)
    assert "the model printed 2 of 3 vectors" in e.value.cause


# ---- bias and steering cells: every temperature's row, whole waves, every selection time -------------------------
# uxel_bias_replica's DC run at tt, a row per temperature as its _temp_loop deck echoes it: temperature (C),
# v(vbn) (V), the replica's and the target's swings (mV), the output swing (mV), tail and supply currents (uA)
DC_ROWS = [(-40, 0.59223, 365.106, 359.692, 365.077, 103.321, 91.5566),
           (0, 0.592151, 365.75, 359.692, 365.667, 103.131, 94.9386),
           (25, 0.593245, 366.28, 359.692, 366.127, 102.984, 97.1706),
           (85, 0.598338, 368.196, 359.692, 367.629, 102.618, 102.953),
           (125, 0.603121, 370.215, 359.692, 368.995, 102.431, 107.179)]


def _dc_log(rows):
    """ngspice's log of a _temp_loop deck (bias._rows reads it): for each row, the notes of an op at its
    temperature (lines the reader passes over) and its line 'ROW <temperature> <values>'."""
    lines = ["Note: No compatibility mode selected!", "", "Circuit: * uxel_bias_replica dc at tt", ""]
    for t, *vals in rows:
        lines += [f"Doing analysis at TEMP = {t:f} and TNOM = 27.000000", "",
                  "Using SPARSE 1.3 as Direct Linear Solver", "Note: Starting dynamic gmin stepping",
                  "Note: Dynamic gmin stepping completed", "", "No. of Data Rows : 1",
                  " ".join(["ROW", str(t)] + [str(v) for v in vals])]
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


DC_LOG = _dc_log(DC_ROWS)


def _log_copy(tmp_path, text):
    p = tmp_path / "dc_tt.log"
    p.write_text(text)
    return p


def test_temperature_rows_of_a_whole_run_are_read(tmp_path):
    from uxel import bias
    rows = bias._rows("uxel_bias_replica", _log_copy(tmp_path, DC_LOG), width=7, temps=True)
    assert [r[0] for r in rows] == list(bias.TEMPS)


@pytest.mark.parametrize("damage,cause", [
    # one temperature's line lost: the replica check judged the four it got, the decoder's zip() dropped it
    ("row lost", "printed 4 of 5 ROW lines"),
    # op failed at 85 C: ngspice echoes the 25 C values again and exits 0
    ("op aborted", "ngspice: op simulation(s) aborted"),
    ("value not expanded", "a ROW line that is not numbers"),
    ("value lost", "a ROW line with 6 of 7 numbers"),
    ("temperature twice", "rows for [-40.0, 0.0, 25.0, 25.0, 125.0] C"),
])
def test_damaged_temperature_rows_fail_naming_the_log(tmp_path, damage, cause):
    from uxel import bias
    row85 = next(ln for ln in DC_LOG.splitlines() if ln.startswith("ROW 85 "))
    row25 = next(ln for ln in DC_LOG.splitlines() if ln.startswith("ROW 25 "))
    text = {"row lost": DC_LOG.replace(row85 + "\n", ""),
            "op aborted": DC_LOG.replace(row85, "doAnalyses: iteration limit reached\nop simulation(s) aborted\n"
                                         + row25.replace("ROW 25", "ROW 85")),
            "value not expanded": DC_LOG.replace(row85, row85.rsplit(" ", 1)[0] + " $&q5"),
            "value lost": DC_LOG.replace(row85, row85.rsplit(" ", 1)[0]),
            "temperature twice": DC_LOG.replace(row85, row25)}[damage]
    assert text != DC_LOG
    p = _log_copy(tmp_path, text)
    with pytest.raises(FlowError) as e:
        bias._rows("uxel_bias_replica", p, width=7, temps=True)
    assert cause in e.value.cause and e.value.path == str(p), str(e.value)


VF = 0.593245          # the run's final VBN (its 25 C ROW line)


def _startup_wave(vf=VF, t0=2e-9, tau=2e-9, step=4e-9, until=400e-9):
    """A start-up wave as the bench writes it (wrdata with wr_singlescale: time, v(vbn)): VBN at 0 V until t0,
    then settling to vf with time constant tau, a sample every step to until. Within 1 % of vf from
    t0 + tau ln 100 = 11.2 ns: its last sample off by more is the one at 8 ns (VBN 5 % short)."""
    import math
    return "".join(f" {t:.7e}  {vf * (1 - math.exp(-(t - t0) / tau)) if t > t0 else 0.0:.7e} \n"
                   for t in (k * step for k in range(round(until / step) + 1)))


STARTUP = _startup_wave()


def test_startup_settling_of_a_whole_wave(tmp_path):
    from uxel import bias
    p = tmp_path / "startup.txt"
    p.write_text(STARTUP)
    assert 5 < bias.settle_ns("uxel_bias_replica", p, VF, 400) < 20


@pytest.mark.parametrize("damage,cause", [
    # cut at 8 ns, still ramping: every sample is off, and the last one's time read as settled by 8 ns
    ("cut", "waveform ends at"),
    ("empty", "0 samples"),
    ("garbled", "is not 2 numbers"),
    ("missing", "ngspice wrote no waveform"),
])
def test_damaged_startup_wave_fails_naming_it(tmp_path, damage, cause):
    from uxel import bias
    lines = STARTUP.splitlines(keepends=True)
    p = tmp_path / "startup.txt"
    if damage != "missing":
        p.write_text({"cut": "".join(lines[:3]), "empty": "",
                      "garbled": "".join(lines[:50] + [" 2.0e-07  ******\n"] + lines[51:])}[damage])
    with pytest.raises(FlowError) as e:
        bias.settle_ns("uxel_bias_replica", p, VF, 400)
    assert cause in e.value.cause and e.value.path == str(p), str(e.value)


def _steer_cols(seq, bit, edge, hole=None):
    """A decoder's currents (the selected output rising to 93 uA in 100 ps after the input edge, the others
    off; all off while parked) at 5 ps; hole: a vector whose bit has no sample after its input edge."""
    import numpy as np
    t = np.arange(0, len(seq) * bit + 1e-15, 5e-12)
    cur = np.zeros((4, len(t)))
    for i, v in enumerate(seq):
        t0 = i * bit + edge / 2
        m = (t >= i * bit) & (t < (i + 1) * bit)
        if v[2]:
            k = 2 * v[1] + v[0]
            cur[k, m] = 93e-6 * np.clip((t[m] - t0) / 100e-12, 0, 1) if i else 93e-6
    keep = np.ones_like(t, dtype=bool)
    if hole is not None:
        keep &= ~((t > hole * bit + edge / 2) & (t < (hole + 0.95) * bit))
    return [list(t[keep])] + [list(c[keep]) for c in cur] + [[0.5] * int(keep.sum()), [1e-4] * int(keep.sum())]


def test_steering_selection_times_found_for_every_vector():
    from uxel import bias, sim
    seq = sim.vectors(3)
    words, sel, leak, delays, parked, missed = bias.steer_measure(seq, _steer_cols(seq, 2e-9, 50e-12), 2e-9, 50e-12)
    assert missed == [] and delays and max(delays) == pytest.approx(50, abs=5)


def test_steering_selection_time_not_found_is_reported():
    """No sample in the bit after vector 5's edge: its time to half current is not found. Left out, the other
    vectors' 50 ps were the worst and the selection limit passed."""
    from uxel import bias, sim
    seq = sim.vectors(3)
    i = next(i for i in range(1, len(seq)) if seq[i][2] and seq[i] != seq[i - 1])
    words, sel, leak, delays, parked, missed = bias.steer_measure(seq, _steer_cols(seq, 2e-9, 50e-12, hole=i),
                                                                  2e-9, 50e-12)
    assert missed == [i]


# ---- the enable converter: every role's operating point, a limit for the times, a settled time seen --------------
EN_PEX = CASES / "c2cml_en.spice"


def test_enable_roles_of_a_whole_extraction_pass():
    from uxel import c2cml
    devs = c2cml.pex_devices(EN_PEX, "uxel_c2cml_en_2")
    assert c2cml.role_fails(sorted({c2cml.role(d) for d in devs})) == []


def test_enable_roles_missing_a_pair_fail(tmp_path):
    """The pair's lines lost: the disabled state summed no pair current (0.0, 'none to the loads')."""
    from uxel import c2cml
    bad = tmp_path / "x.pex.spice"
    bad.write_text("".join(ln for ln in EN_PEX.read_text().splitlines(keepends=True)
                           if not ln.startswith(("X3 ", "X4 "))))
    fails = c2cml.role_fails(sorted({c2cml.role(d) for d in c2cml.pex_devices(bad, "uxel_c2cml_en_2")}))
    assert len(fails) == 1 and "no ['pair A (ZN side)', 'pair AB (ZP side)']" in fails[0], fails


def _reg(drop=()):
    """Operating points as check_enable sums them: disabled, the tail's 200 uA in the dummy, pA in the pair."""
    reg = {}
    for corner in ("tt", "ss"):
        for a in (1, 0):
            reg[("tail", corner, 1, a)] = {"ids": 2e-4}
            reg[("dummy", corner, 0, a)] = {"ids": 2e-4}
            reg[("pair A (ZN side)", corner, 0, a)] = {"ids": 1e-12}
            reg[("pair AB (ZP side)", corner, 0, a)] = {"ids": 1e-12}
    return {k: v for k, v in reg.items() if k[0] not in drop}


def test_enable_disabled_state_from_every_operating_point_passes():
    from uxel import c2cml
    assert c2cml.disabled_fails(_reg(), ("tt", "ss")) == []


def test_enable_disabled_state_without_the_pairs_operating_points_fails():
    from uxel import c2cml
    fails = c2cml.disabled_fails(_reg(drop=("pair A (ZN side)", "pair AB (ZP side)")), ("tt", "ss"))
    assert len(fails) == 4 and fails[0] == "tt A=1: no operating point for pair A (EN=0), pair AB (EN=0)", fails


def test_enable_check_without_its_time_limit_stops(tmp_path):
    """No [enable] max_ps: the enable and disable times were judged against nothing."""
    from types import SimpleNamespace

    from uxel import c2cml
    c = SimpleNamespace(name="uxel_c2cml_en_2", dir=tmp_path, pex=EN_PEX, spec={"path": tmp_path / "spec.toml"})
    with pytest.raises(FlowError) as e:
        c2cml.check_enable(c)
    assert "[enable] max_ps must be a positive number, got None" in e.value.cause


def test_settle_time_of_a_wave_that_ends_before_the_edge_is_unknown():
    import numpy as np

    from uxel import c2cml
    t = np.arange(0, 3e-9, 1e-12)
    y = np.where(t < 1e-9, 0.0, 1 - np.exp(-(t - 1e-9) / 50e-12))
    assert c2cml.settle_time(t, y, 1e-9, 1.0, 1.0) == pytest.approx(115e-12, abs=2e-12)
    cut = t < 0.9e-9          # the wave cut before the edge: no sample to tell, and not 0 ps
    assert c2cml.settle_time(t[cut], y[cut], 1e-9, 1.0, 1.0) is None


# ---- the 4:1 selector: its wave read to the run's end ------------------------------------------------------------
def test_selector_bench_reads_its_wave_to_the_end(tmp_path, monkeypatch):
    """Cut in the last vector, the old read held the last value to the end: the word could still match."""
    from types import SimpleNamespace

    from uxel import cmlsel, proc, sim
    seq = cmlsel.vectors()
    tstop = len(seq) * cmlsel.BIT
    monkeypatch.setattr(cmlsel, "deck", lambda *a, **k: "* deck\n")
    monkeypatch.setattr(sim, "spiceinit", lambda d: None)

    def fake_run(cell, cmd, cwd, log, timeout=600, env=None, check=True, what=None):
        Path(log).write_text("ngspice-45 done\n")
        t = [k * 10e-12 for k in range(int(round((tstop - cmlsel.BIT / 2) / 10e-12)))]
        (Path(cwd) / "wave.txt").write_text("time v(zp) v(zn) v(s0) v(s1) i(vsel)\n" + "".join(
            f"{x:.6e} 1.2 0.9 0 0 -1e-4\n" for x in t))
        return 0
    monkeypatch.setattr(proc, "run", fake_run)
    c = SimpleNamespace(name="uxel_cmlpair_1", dir=tmp_path)
    with pytest.raises(FlowError) as e:
        cmlsel.simulate(c, "tt", {}, seq, {"min_diff_mv": 200}, tmp_path / "tran_tt")
    assert f"the run was to reach {tstop * 1e9:.4g} ns" in e.value.cause, str(e.value)


# ---- the LEF: its check sees every cell, and its antenna areas are read, not taken as zero -----------------------
def _lef():
    from uxel import lef
    return lef.LEF.read_text()


def _macro(text, cell):
    import re
    return re.search(rf"MACRO {cell}\n.*?END {cell}\n", text, re.S).group(0)


def test_committed_lef_passes_its_own_check():
    from uxel import lef
    assert lef.check_lef_text(lef.LEF) == []


@pytest.mark.parametrize("damage,problem", [
    ("empty", "no MACRO read"),
    ("cell lost", "uxel_cmlbuf_1: not in"),
    ("bias pin without RECT", "uxel_cmlbuf_1: bias pin VBN has no RECT"),
    ("no SIZE", "uxel_cmlbuf_1: no SIZE in"),
    # a pin of the spec lost from the LEF; had its label slipped off the pin shape too, the layout comparison
    # saw two equal sets and nothing told
    ("spec pin lost", "uxel_cmlbuf_1: pin AN of its spec missing from LEF"),
])
def test_damaged_lef_is_a_problem_not_an_empty_list(tmp_path, damage, problem):
    """Each was a clean check before: the check ran over the macros it read (none, or all but the lost one),
    over a bias pin's rectangles (none) and took no SIZE as a crash at best."""
    import re

    from uxel import lef
    text = _lef()
    m = _macro(text, "uxel_cmlbuf_1")
    vbn = re.search(r"  PIN VBN\n.*?  END VBN\n", m, re.S).group(0)
    bad = {"empty": "", "cell lost": text.replace(m, ""),
           "bias pin without RECT": text.replace(m, m.replace(vbn, re.sub(r"\s*RECT [^;]*;", "", vbn))),
           "no SIZE": text.replace(m, re.sub(r"  SIZE [^;]*;\n", "", m)),
           "spec pin lost": text.replace(m, re.sub(r"  PIN AN\n.*?  END AN\n", "", m, flags=re.S))}[damage]
    assert bad != text
    p = tmp_path / "uxel.lef"
    p.write_text(bad)
    probs = lef.check_lef_text(p)
    assert any(problem in x for x in probs), probs


def test_antenna_areas_need_every_size_of_a_device(tmp_path):
    from uxel import lef
    ant = lef.antenna(EN_PEX, "uxel_c2cml_en_2")
    assert ant["VBN"][0] == pytest.approx(1.8 * 0.5) and ant["A"][0] == pytest.approx(1.8 * 0.13 + (0.92 + 1.14) * 0.13)
    bad = tmp_path / "x.pex.spice"
    line = "X0 T VBN VSS VSS sg13_lv_nmos "
    bad.write_text(EN_PEX.read_text().replace(line + "ad=0.5p ", line))
    with pytest.raises(FlowError) as e:
        lef.antenna(bad, "uxel_c2cml_en_2")
    assert "no ad= in the device line 'X0 T VBN" in e.value.cause and e.value.path == str(bad)


def test_lef_macro_without_its_extraction_stops(tmp_path, monkeypatch):
    """No build/<cell>/pex: the macro was written without antenna areas, as if the cell had no gate."""
    import klayout.db as db

    from uxel import lef, tech
    cell = "uxel_cmlbuf_1"
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    top.shapes(ly.layer(*tech.L["prBoundary"])).insert(db.Box(0, 0, 4800, 7560))
    (tmp_path / cell).mkdir()
    ly.write(str(tmp_path / cell / f"{cell}.gds"))
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    with pytest.raises(FlowError) as e:
        lef.macro(cell)
    assert "no extraction, so no antenna areas" in e.value.cause and e.value.path.endswith(f"{cell}.pex.spice")
    (tmp_path / cell / "pex").mkdir()
    shutil.copy(EN_PEX, tmp_path / cell / "pex" / f"{cell}.pex.spice")
    assert "SIZE 4.8 BY 7.56" in lef.macro(cell)


# ---- the library overview: a figure a passed check did not leave is not a '-' ------------------------------------
KIT_LIB = CASES / "kit_small.lib"


def test_kit_figures_read_from_the_liberty():
    from uxel import overview
    got = overview.kit_facts({"sg13g2_buf_1", "sg13g2_fill_1"}, KIT_LIB)
    assert got["sg13g2_buf_1"][0] == 7.2576 and got["sg13g2_fill_1"] == (1.8144, [])
    assert overview.kit_delay("sg13g2_buf_1", got["sg13g2_buf_1"][1], 0.01) == pytest.approx(52.7)


@pytest.mark.parametrize("damage,cause", [
    ("name not in the Liberty", "kit cells ['sg13g2_buf_9'] not in the Liberty"),
    ("tables lost", "an output pin but no cell_rise/cell_fall table read"),
])
def test_kit_figure_not_read_stops_the_overview(tmp_path, damage, cause):
    """Both were a '-' in the kit columns of docs/README.md."""
    import re

    from uxel import overview
    lib, names = KIT_LIB, {"sg13g2_buf_1", "sg13g2_fill_1"}
    if damage == "name not in the Liberty":
        names = names | {"sg13g2_buf_9"}
    else:
        lib = tmp_path / "cut.lib"
        lib.write_text(re.sub(r"cell_(rise|fall) \(.*?\n        \}\n", "", KIT_LIB.read_text(), flags=re.S))
        assert "cell_rise" not in lib.read_text()
    with pytest.raises(FlowError) as e:
        overview.kit_facts(names, lib)
    assert cause in e.value.cause and e.value.path == str(lib), str(e.value)


def _status(**drop):
    """uxel_cmlbuf_1's status as the flow leaves it, less the steps or figures named in drop."""
    sim_ = {"ok": True, "detail": {"supply_ua": 101.2, "max_delay_ps": 21.5, "min_swing_mv": 321.0}}
    st = {k: {"ok": True} for k in ("spec", "netlist", "layout", "drc", "abut", "ring", "lvs", "pex")}
    st.update(sim_tt=copy.deepcopy(sim_), sim_ss=copy.deepcopy(sim_))
    for step, key in drop.items():
        if key is None:
            del st[step]
        else:
            del st[step]["detail"][key]
    return st


def test_overview_row_of_a_whole_status(tmp_path, monkeypatch):
    from uxel import overview, spec, tech
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    r = overview.row("uxel_cmlbuf_1", spec.load("uxel_cmlbuf_1"), _status(), tmp_path / "status.json", {})
    assert r[3:8] == ["101.2", "-", "21.5", "21.5", "321.0"]
    assert r[9] == "DRC ok, abut ok, ring ok, LVS ok, tt ok, ss ok"


def test_overview_row_of_a_passed_check_without_its_figure_stops(tmp_path, monkeypatch):
    from uxel import overview, spec, tech
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    with pytest.raises(FlowError) as e:
        overview.row("uxel_cmlbuf_1", spec.load("uxel_cmlbuf_1"), _status(sim_ss="max_delay_ps"),
                     tmp_path / "status.json", {})
    assert e.value.cause == "sim_ss passed without its max_delay_ps"


def test_overview_row_names_a_check_that_did_not_run(tmp_path, monkeypatch):
    """A status without the LVS step: its row listed the checks it held, and the LVS was just not there."""
    from uxel import overview, spec, tech
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    r = overview.row("uxel_cmlbuf_1", spec.load("uxel_cmlbuf_1"), _status(lvs=None), tmp_path / "status.json", {})
    assert r[9] == "DRC ok, abut ok, ring ok, LVS not run, tt ok, ss ok"
    s = spec.load("uxel_c2cml_en_2")           # a cell with a family check, its step not in the status
    r = overview.row("uxel_c2cml_en_2", s, _status(), tmp_path / "status.json", {})
    assert r[9].endswith("family not run")


# ---- kit-cell XOR: a layout the scan cannot place its window in is not a clean one -------------------------------
def _holds_inv(path, boundary=True):
    """A 10-site cell holding a copy of the kit's sg13g2_inv_1 two sites in, bottom row; with its prBoundary, or
    flattened with every prBoundary shape (the copy's too) removed."""
    import klayout.db as db

    from uxel import tech
    kit = db.Layout()
    kit.read(str(tech.stdcell_gds()))
    ly = db.Layout()
    ly.dbu = kit.dbu
    top = ly.create_cell("uxel_x")
    inv = ly.create_cell("inv")
    inv.copy_tree(kit.cell("sg13g2_inv_1"))
    top.insert(db.CellInstArray(inv.cell_index(), db.Trans(960, 0)))
    if boundary:
        top.shapes(ly.layer(*tech.L["prBoundary"])).insert(db.Box(0, 0, 4800, 7560))
    else:
        top.flatten(-1, True)
        top.shapes(ly.layer(*tech.L["prBoundary"])).clear()
    ly.write(str(path))
    return path


def test_xor_finds_a_kit_cell_in_a_cell_with_its_boundary(tmp_path):
    from uxel import xor
    assert ("sg13g2_inv_1", "bottom", 0.96, "R0") in xor.scan(_holds_inv(tmp_path / "x.gds"))


def test_xor_without_a_boundary_stops(tmp_path):
    """The same cell without prBoundary: no site offset to try, so no kit cell found, and the cell read clean."""
    from uxel import xor
    p = _holds_inv(tmp_path / "x.gds", boundary=False)
    with pytest.raises(FlowError) as e:
        xor.scan(p)
    assert "no prBoundary" in e.value.cause and e.value.path == str(p)
    with pytest.raises(FlowError) as e:
        xor.scan(_holds_inv(tmp_path / "y.gds"), kits=[])
    assert e.value.cause == "no kit cell to compare with"


# ---- Magic extraction: an empty subckt is no extraction ----------------------------------------------------------
@pytest.mark.parametrize("damage,cause", [
    # what Magic writes for a layout whose devices it does not recognise (it exits 0): pins and capacitors only
    ("no device", "the extraction of uxel_c2cml_en_2 holds no device"),
    ("other cell", "no .subckt uxel_c2cml_en_2 ... .ends"),
])
def test_extraction_without_the_cells_devices_stops(tmp_path, damage, cause):
    from uxel import pex
    pex.check_extracted("uxel_c2cml_en_2", EN_PEX)
    text = EN_PEX.read_text()
    bad = tmp_path / "x.pex.spice"
    bad.write_text("".join(ln if not ln.startswith("X") else f"C{ln[1:].split()[0]} {ln.split()[1]} VSS 0.1f\n"
                           for ln in text.splitlines(keepends=True))
                   if damage == "no device" else text.replace("uxel_c2cml_en_2", "uxel_other"))
    with pytest.raises(FlowError) as e:
        pex.check_extracted("uxel_c2cml_en_2", bad)
    assert cause in e.value.cause and e.value.path == str(bad)


# ---- tests/indep.py, the tests' own deck: a run cut short is not measured ----------------------------------------
def _indep_wave(cut_at=None):
    """indep's bits driven (AP - AN, 50 ps edges) and an output Z that follows 30 ps later rail to rail, at 1 ps;
    cut_at: the last time kept."""
    import numpy as np

    import indep
    t = np.arange(0, (len(indep.BITS) + 2) * indep.UI + 0.5e-12, 1e-12)
    d, z = np.full_like(t, -0.3), np.zeros_like(t)
    for i in range(1, len(indep.BITS)):
        if indep.BITS[i] != indep.BITS[i - 1]:
            s = 1 if indep.BITS[i] else -1
            d = np.where(t >= i * indep.UI, np.clip((t - i * indep.UI) / indep.EDGE, 0, 1) * 0.6 * s - 0.3 * s, d)
            z = np.where(t >= i * indep.UI + 45e-12, np.clip((t - i * indep.UI - 45e-12) / 20e-12, 0, 1) * 1.2
                         if s > 0 else 1.2 - np.clip((t - i * indep.UI - 45e-12) / 20e-12, 0, 1) * 1.2, z)
    keep = t <= cut_at if cut_at is not None else np.ones_like(t, dtype=bool)
    return {"t": t[keep], "d": d[keep], "z": z[keep], "i": np.full(int(keep.sum()), 3e-4)}


def test_indep_measures_a_whole_run():
    import indep
    got = indep.measure(_indep_wave(), 1.2)
    assert got["worst_delay_ps"] == pytest.approx(30, abs=1) and got["duty"] == pytest.approx(50, abs=0.5)


def test_indep_run_cut_before_its_final_1010_is_not_measured():
    """Cut after the PRBS: delay, current and run levels still read, and the duty cycle of no edge was nan,
    which a comparison with a failing verdict took for agreement."""
    import indep
    cut = (len(indep.BITS) - indep.TAIL) * indep.UI
    with pytest.raises(AssertionError) as e:
        indep.measure(_indep_wave(cut_at=cut), 1.2)
    assert "the final 1010 gives 0 rising" in str(e.value)


def test_indep_reads_its_wave_to_the_end(tmp_path):
    import numpy as np

    import indep
    w = _indep_wave()
    tstop = w["t"][-1]
    cols = np.column_stack([w["t"], w["d"], w["t"], 0 * w["t"], w["t"], w["z"], w["t"], -w["i"]])
    np.savetxt(tmp_path / "out.txt", cols[::10])
    assert indep.read_out(tmp_path / "out.txt", tstop)["z"][-1] == w["z"][-1]
    np.savetxt(tmp_path / "out.txt", cols[: len(cols) // 2: 10])
    with pytest.raises(AssertionError) as e:
        indep.read_out(tmp_path / "out.txt", tstop)
    assert "the run was to reach" in str(e.value)


# ---- the benches: nothing judged is no pass; a cost run is whole and metered -------------------------------------
def test_pvt45_judge_with_no_output_is_no_pass():
    """A corner judged on no output read as passing: every check ran over an empty list."""
    import benches
    B = benches.load("pvt45_cml2c")
    ok, why, figs = B.judge({"t": [0.0, 1e-9]}, 1.2, [])
    assert not ok and why == "no output to judge"


def test_study_margin_of_an_unmeasured_level_is_a_failure():
    import benches
    S = benches.load("cml2c_study")
    z = {"edges": 160, "edges_wrong": 0, "ones_reach_v": 1.15, "zeros_reach_v": 0.05, "duty_pct": 50.0}
    assert S.margin((True, "", {"Z": z}), 1.2) == pytest.approx(7 / 12)
    assert S.margin((False, "a run of ones peaks at None V", {"Z": dict(z, ones_reach_v=None)}), 1.2) == -1.0


def _cost_build(tmp_path, cpu=1.5):
    import json
    (tmp_path / "cost").mkdir(parents=True)
    (tmp_path / "cost" / "tests.json").write_text(json.dumps({"stages": {}, "tests": {}, "cpu_total": 10.0}))
    (tmp_path / "uxel_cmlbuf_1").mkdir()
    step = {"ok": True, "seconds": 2.0, "cpu": cpu}
    if cpu is None:
        del step["cpu"]
    (tmp_path / "uxel_cmlbuf_1" / "status.json").write_text(json.dumps({"lvs": step}))
    return tmp_path


def test_cost_collects_a_metered_run(tmp_path):
    import benches
    run = benches.load("cost").collect(_cost_build(tmp_path), 60.0, "0,1", "x", "abc")
    assert run["cells"]["uxel_cmlbuf_1"]["steps"]["lvs"] == [2.0, 1.5]


def test_cost_refuses_a_step_without_its_meter(tmp_path):
    """The step read as 0 CPU-s in the page's sums, and as '-' in its cell."""
    import benches
    with pytest.raises(SystemExit) as e:
        benches.load("cost").collect(_cost_build(tmp_path, cpu=None), 60.0, "0,1", "x", "abc")
    assert str(e.value).startswith("FAIL ") and "steps ['lvs'] have no cpu or seconds" in str(e.value)


@pytest.mark.parametrize("exitstatus", [1, None])
def test_cost_collect_refuses_a_suite_that_failed_or_did_not_say(tmp_path, monkeypatch, capsys, exitstatus):
    """--collect records a finished run: one whose suite failed (or whose record lacks its exit status) is refused
    as the suite run by the bench itself is, and nothing is written."""
    import json

    import benches
    b = benches.load("cost")
    monkeypatch.setattr(b, "REPORT", tmp_path / "cost.json")
    build = _cost_build(tmp_path / "build")
    rec = json.loads((build / "cost" / "tests.json").read_text())
    if exitstatus is not None:
        rec["exitstatus"] = exitstatus
    (build / "cost" / "tests.json").write_text(json.dumps(rec))
    assert b.main(["--collect", str(build), "--wall", "60"]) == 1
    out = capsys.readouterr().out
    assert f"the suite's exit status is {exitstatus if exitstatus is not None else 'not recorded'}, not 0" in out, out
    assert not (tmp_path / "cost.json").exists()


def test_cost_collect_refuses_a_build_short_of_cells(tmp_path, monkeypatch, capsys):
    """A collected build with the status of one cell of the library (a narrowed run) is refused, as a run of the
    bench's own is."""
    import json

    import benches
    from uxel import tech
    b = benches.load("cost")
    monkeypatch.setattr(b, "REPORT", tmp_path / "cost.json")
    build = _cost_build(tmp_path / "build")
    rec = json.loads((build / "cost" / "tests.json").read_text())
    (build / "cost" / "tests.json").write_text(json.dumps(dict(rec, exitstatus=0)))
    assert b.main(["--collect", str(build), "--wall", "60"]) == 1
    assert f"status of 1 of {len(tech.cell_names())} cells" in capsys.readouterr().out
    assert not (tmp_path / "cost.json").exists()


def test_cost_collect_records_a_whole_suite_that_passed(tmp_path, monkeypatch, capsys):
    """Just inside: exit status 0 and the status of every cell of the library: recorded, with its cores counted from
    the taskset list."""
    import json
    import shutil

    import benches
    from uxel import tech
    b = benches.load("cost")
    monkeypatch.setattr(b, "REPORT", tmp_path / "cost.json")
    monkeypatch.setattr(b, "PAGE", tmp_path / "cost.md")
    build = _cost_build(tmp_path / "build")
    rec = json.loads((build / "cost" / "tests.json").read_text())
    (build / "cost" / "tests.json").write_text(json.dumps(dict(rec, exitstatus=0)))
    for c in tech.cell_names():
        if c != "uxel_cmlbuf_1":
            shutil.copytree(build / "uxel_cmlbuf_1", build / c)
    assert b.main(["--collect", str(build), "--wall", "60", "--cpus", "0-1", "--label", "t"]) == 0, \
        capsys.readouterr().out
    run = json.loads((tmp_path / "cost.json").read_text())["runs"]["t"]
    assert run["cells_n"] == len(tech.cell_names()) and run["cores"] == 2, run


def test_cost_collect_refuses_uxel_cells(tmp_path, monkeypatch, capsys):
    import benches
    b = benches.load("cost")
    monkeypatch.setenv("UXEL_CELLS", "uxel_cmlbuf_1")
    assert b.main(["--collect", str(_cost_build(tmp_path)), "--wall", "60"]) == 1
    assert "FAIL UXEL_CELLS='uxel_cmlbuf_1' narrows the suite" in capsys.readouterr().out


@pytest.mark.parametrize("cpus,n", [("0,1", 2), ("0-3", 4), ("0-1,4", 3), ("0-1,1", 2), ("7", 1)])
def test_cost_counts_the_cores_of_a_taskset_list(cpus, n):
    import benches
    assert benches.load("cost").count_cpus(cpus) == n


@pytest.mark.parametrize("cpus", ["a", "3-1", "0,", "0-", "-1"])
def test_cost_refuses_a_list_that_is_not_one(cpus):
    import benches
    with pytest.raises(SystemExit) as e:
        benches.load("cost").count_cpus(cpus)
    assert str(e.value) == f"FAIL --cpus {cpus!r}: not a taskset -c list (0,1 or 0-3)"


def test_cost_refuses_a_narrowed_suite(monkeypatch, capsys):
    """UXEL_CELLS narrows the suite it runs: its cost was recorded as the library's."""
    import benches
    b = benches.load("cost")

    def never(*a, **k):
        raise AssertionError("the suite must not start")
    monkeypatch.setattr(b.subprocess, "run", never)
    monkeypatch.setenv("UXEL_CELLS", "uxel_cmlbuf_1")
    assert b.main(["--cpus", ""]) == 1
    assert "FAIL UXEL_CELLS='uxel_cmlbuf_1' narrows the suite" in capsys.readouterr().out


def test_kit_table_names_a_converter_whose_comparison_did_not_run(tmp_path, monkeypatch):
    """Without its kit_row.json a converter was left out of the table (with none, the table was not there)."""
    import json

    from uxel import overview, tech
    monkeypatch.setattr(tech, "BUILD", tmp_path)
    monkeypatch.setattr(tech, "cell_names", lambda: ["uxel_cml2c_1", "uxel_cml2c_2", "uxel_cmlbuf_1"])
    (tmp_path / "uxel_cml2c_2" / "family").mkdir(parents=True)
    (tmp_path / "uxel_cml2c_2" / "family" / "kit_row.json").write_text(json.dumps(
        {"cell": "uxel_cml2c_2", "area": 297.6, "delay": 253.0, "kit": "sg13g2_buf_2", "kit_area": 9.07,
         "kit_delay": 85.0}))
    text = overview.kit_buffers()
    assert "| uxel_cml2c_2 | 297.6 | 253 | sg13g2_buf_2 | 9.1 | 85 |" in text
    assert f"| uxel_cml2c_1 | - | not measured: no {tmp_path / 'uxel_cml2c_1' / 'family' / 'kit_row.json'} |" in text
    assert "uxel_cmlbuf_1" not in text, "a cell without the comparison has no row"


def test_pvt45_commit_of_a_tree_git_cannot_read_is_no_clean_one(monkeypatch):
    """git status failing printed nothing, and nothing read as a tree without changes."""
    import subprocess

    import benches
    B = benches.load("pvt45_cml2c")
    assert B.commit()[:7]
    real = subprocess.run

    def status_fails(cmd, **kw):
        if cmd[:2] == ["git", "status"]:
            return subprocess.CompletedProcess(cmd, 128, "", "fatal: bad pathspec")
        return real(cmd, **kw)
    monkeypatch.setattr(subprocess, "run", status_fails)
    with pytest.raises(SystemExit) as e:
        B.commit()
    assert "git status failed (exit 128): fatal: bad pathspec" in str(e.value)
