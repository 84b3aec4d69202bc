"""The front-end study (bench/cml2c_study.py): the extraction's capacitors land on the right schematic nets; its
reference row is today's uxel_cml2c_2; the winner is picked by its stated rule whichever order the candidates come
in; the committed page block is the JSON's rendering; the winner's committed xschem schematic netlists to exactly
the devices the study simulated."""
import json
import re
from pathlib import Path

import pytest

import benches
import indep

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "study"


def _study():
    return benches.load("cml2c_study")


S = _study()


def test_node_caps_sum_every_capacitor_on_the_matched_net():
    caps = S.node_caps(CASE / "pex.spice", CASE / "sch.spice")
    assert caps == {"X": 1.75, "Z": 2.5, "Y": 0.3, "A": 0.0, "VDD": 0.3, "VSS": 3.25}, caps


def test_node_caps_refuses_nets_it_cannot_tell_apart(tmp_path):
    sch = tmp_path / "sch.spice"
    sch.write_text(".subckt two A VSS\nMN1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                   "MN2 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    pex = tmp_path / "pex.spice"
    pex.write_text(".subckt two A VSS\nX0 a_1# A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                   "X1 a_2# A VSS VSS sg13_lv_nmos w=1u l=0.13u\nC0 a_1# VSS 1f\n.ends\n")
    with pytest.raises(ValueError) as e:
        S.node_caps(pex, sch)
    assert str(pex) in str(e.value) and "not one net" in str(e.value)


@pytest.mark.parametrize("bad,cause", [("C9 Z VSS 2.0p\n", "unexpected units"), ("", "no .subckt line")])
def test_a_garbled_extraction_stops_with_its_name(tmp_path, bad, cause):
    pex = tmp_path / "pex.spice"
    text = (CASE / "pex.spice").read_text()
    pex.write_text(text.replace(".ends", bad + ".ends") if bad else text.replace(".subckt", "*"))
    with pytest.raises(ValueError) as e:
        S.node_caps(pex, CASE / "sch.spice")
    assert str(pex) in str(e.value) and cause in str(e.value)


def test_the_reference_row_is_uxel_cml2c_2():
    """fd_latch at REFERENCE's sizes is today's uxel_cml2c_2, device by device."""
    from uxel import cml2c
    cand, sizes = S.REFERENCE
    mine = sorted((nm, k, d, g, s, b, round(w * f, 3), l, f) for nm, k, d, g, s, b, w, l, f in S.CANDIDATES[cand][0](sizes))
    cell = sorted((nm, k, d, g, s, b, round(w * f, 3), l, f)
                  for nm, k, d, g, s, b, w, l, f in cml2c.devices("uxel_cml2c_2"))
    assert mine == cell


def test_the_reports_today_row_ran_at_uxel_cml2c_2s_sizes():
    cand, sizes = S.REFERENCE
    assert _report()["candidates"][cand]["today"]["sizes"] == sizes


def _fig(p150, p300=0, p150x1=0, delay=200.0, full=True):
    f = {"passing": {"x1.5_150": p150, "x1.5_300": p300, "x1_150": p150x1}, "tt": {"x1.5_300": {"delay_ps": delay,
                                                                                                "current_ua": 300.0}}}
    if full:
        f["passing"]["x1_300"] = 0
    return f


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_winner_rule_in_both_orders(order):
    figs = {"a": {"best": _fig(40, 45)}, "b": {"best": _fig(41, 10)}}
    assert S.pick_winner({c: figs[c] for c in order}) == {"candidate": "b", "label": "best"}
    # equal corners: the lower tt delay wins, whichever comes first
    figs = {"a": {"best": _fig(41, 10, delay=150.0)}, "b": {"best": _fig(41, 10, delay=149.9)}}
    assert S.pick_winner({c: figs[c] for c in order}) == {"candidate": "b", "label": "best"}


def _ranked(p150=40, p300=30, p150x1=20, delay=200.0, current=300.0):
    f = _fig(p150, p300, p150x1, delay)
    f["tt"]["x1.5_300"]["current_ua"] = current
    return {"best": f}


@pytest.mark.parametrize("term,worse,better", [("p150", 40, 41), ("p300", 30, 31), ("p150x1", 20, 21),
                                               ("delay", 200.0, 199.9), ("current", 300.0, 299.9)])
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_each_term_of_the_winner_rule_decides_in_both_orders(term, worse, better, order):
    """Equal in every earlier term, b is better by the least step in one: b wins whichever comes first, and a
    later term does not outweigh it (a is better in every later one)."""
    terms = ["p150", "p300", "p150x1", "delay", "current"]
    later = terms[terms.index(term) + 1:]
    kick = {"p150": 5, "p300": 5, "p150x1": 5, "delay": -50.0, "current": -50.0}
    base = {"p150": 40, "p300": 30, "p150x1": 20, "delay": 200.0, "current": 300.0}
    a = dict(base, **{term: worse}, **{k: base[k] + kick[k] for k in later})
    b = dict(base, **{term: better})
    figs = {"a": _ranked(**a), "b": _ranked(**b)}
    assert S.pick_winner({c: figs[c] for c in order}) == {"candidate": "b", "label": "best"}


def test_a_sizing_not_run_at_every_condition_cannot_win():
    cands = {"a": {"best": _fig(45, 45, full=False)}, "b": {"best": _fig(1)}}
    assert S.pick_winner(cands) == {"candidate": "b", "label": "best"}
    assert S.pick_winner({"a": {"best": _fig(45, full=False)}}) is None


def _report():
    p = ROOT / "docs" / "cml2c_study.json"
    assert p.exists(), f"{p} missing: run bench/cml2c_study.py"
    return json.loads(p.read_text())


def test_the_page_block_is_the_reports_rendering():
    data = _report()
    block = S.page_block()
    assert block is not None, "docs/cml2c_sizing.md has no study block"
    assert block == S.render(data), "docs/cml2c_sizing.md's study block is not bench/cml2c_study.py's rendering"


def test_a_damaged_page_block_is_caught(tmp_path):
    data = _report()
    page = tmp_path / "p.md"
    page.write_text((ROOT / "docs" / "cml2c_sizing.md").read_text())
    block = S.page_block(page)
    n = next(iter(data["candidates"].values()))
    k = next(iter(n.values()))["passing"]["x1.5_150"]
    assert f"| {k} |" in block
    page.write_text(page.read_text().replace(block, block.replace(f"| {k} |", f"| {k + 1} |", 1)))
    assert S.page_block(page) != S.render(data) and S.page_block(page) != block


def _devices(text):
    """(name, model, nets, w, l, ng) of every device line, whatever the netlist's form."""
    out = []
    for ln in re.sub(r"\n\+", " ", text).splitlines():
        f = ln.split()
        if not f or f[0][0] not in "XMRxmr" or f[0].startswith("*"):
            continue
        kv = dict(x.split("=", 1) for x in f if "=" in x and not x.startswith("$"))
        model = next((x for x in f if x.startswith("sg13_lv_") or x in ("rppd", "$[rppd]")), None)
        if model is None:
            continue
        model = model.strip("$[]")
        nets = tuple(f[1:3] if model == "rppd" else f[1:5])
        num = lambda v: round(float(v.rstrip("u").replace("e-6", "")), 3)  # noqa: E731
        out.append((f[0][1:], model, nets, num(kv["w"]), num(kv["l"]), kv.get("ng", "1")))
    return sorted(out)


def test_the_winners_schematic_is_what_the_study_simulated():
    data = _report()
    w = data["winner"]
    f = data["candidates"][w["candidate"]][w["label"]]
    sch = ROOT / "bench" / "cml2c_frontend" / f"{w['candidate']}.sch"
    net = ROOT / "bench" / "cml2c_frontend" / f"{w['candidate']}.spice"
    assert sch.exists() and net.exists(), "the winner's schematic and netlist are not committed"
    assert sch.read_text() == S.schematic_text(w["candidate"], f["sizes"])
    from uxel import schematic
    fresh = schematic.netlist(w["candidate"], sch, Path(S.tech.BUILD) / "test_study")
    simulated = S.netlist(w["candidate"], f["sizes"], 1.0, {r: 0.0 for r in S.ROLES})
    assert _devices(fresh.read_text()) == _devices(simulated)
    assert _devices(net.read_text()) == _devices(simulated)


# ---- figures re-measured by tests/indep.py (a deck and measuring code that share nothing with the bench) ------------

def test_the_winners_tt_figures_by_an_independent_deck(tmp_path):
    """The committed schematic, netlisted by xschem in simulation form, with the report's lumped capacitors x1.5,
    at tt 1.20 V 25 C, S = 300 mV: the worst delay and the mean supply current within 3 % of the report's figures (a
    factor of 2, a swapped edge or the best delay for the worst cannot pass), and the same verdict on the run levels
    and the duty cycle as the report's."""
    import os
    import subprocess

    from uxel import tech
    data = _report()
    w = data["winner"]
    cand = w["candidate"]
    f = data["candidates"][cand][w["label"]]
    want = f["tt"]["x1.5_300"]
    sch = ROOT / "bench" / "cml2c_frontend" / f"{cand}.sch"
    home = tmp_path / "home"
    home.mkdir()
    r = subprocess.run([str(tech.tool("xschem")), "-n", "-s", "-q", "-x", "--rcfile",
                        str(tech.kit_tech() / "xschem" / "xschemrc"), "-o", str(tmp_path), "--tcl",
                        "set top_is_subckt 1", str(sch)], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                       env=dict(os.environ, HOME=str(home)))
    net = tmp_path / f"{cand}.spice"
    assert net.exists(), r.stdout + r.stderr
    net.write_text(net.read_text().replace(".ends", "\n".join(
        f"C_{n} {n} VSS {data['role_caps_ff'][role] * 1.5:.4f}f" for n, role in data["roles"][cand].items()) + "\n.ends"))
    vdd = 1.2
    got = indep.measure(indep.run(tmp_path, net, cand, "mos_tt", "res_typ", vdd, 25, 0.3), vdd)
    assert abs(got["worst_delay_ps"] - want["delay_ps"]) <= 0.03 * want["delay_ps"], (got, want)
    assert abs(got["current_ua"] - want["current_ua"]) <= 0.03 * want["current_ua"], (got, want)
    ok = got["ones"] >= 0.9 * vdd and got["zeros"] <= 0.1 * vdd and abs(got["duty"] - 50) <= 5
    assert ok == ("tt 1.20 V 25 C" not in f["fails"]["x1.5_300"]), (got, f["fails"]["x1.5_300"].get("tt 1.20 V 25 C"))


def test_the_headroom_table_by_operating_points(tmp_path):
    """Every |VGS| of the report's headroom table, applied to the same device in an operating point, gives its
    current (10 or 50 uA) within 2 %."""
    rows = _report()["vth"]["rows"]
    assert len(rows) == 9
    for m, t, n10, n50, p10, p50 in rows:
        for kind, vgs, amps in (("n", n10, 10), ("n", n50, 50), ("p", p10, 10), ("p", p50, 50)):
            i = indep.vgs_at(tmp_path, f"mos_{m}", t, kind, vgs)
            assert abs(i - amps) <= 0.02 * amps, (m, t, kind, vgs, i)


def test_every_searched_candidate_was_run_in_full_and_repeats_its_search():
    """Each candidate's search best went through the full criterion (label 'best'), at least three different
    candidates did, and the full run, made separately, fails exactly the screen corners its search run failed."""
    data = _report()
    check = S.screen_check(data)
    assert set(check) == set(data["search"]), set(data["search"]) - set(check)
    assert len(check) >= 3
    for cand, (searched, full, same_sizes) in check.items():
        assert same_sizes and searched == full, (cand, searched, full)


def test_screen_check_sees_a_full_run_that_disagrees():
    data = json.loads(json.dumps(_report()))
    cand = next(iter(data["search"]))
    sr = data["search"][cand]
    corner = sr["screen"][0]
    fails = data["candidates"][cand]["best"]["fails"]["x1.5_150"]
    if corner in fails:
        del fails[corner]
    else:
        fails[corner] = "planted"
    searched, full, _ = S.screen_check(data)[cand]
    assert searched != full
