"""The block flow's readers and its verdict (uxel/block.py) on small logs written here, no OpenROAD run: every
figure the verdict or the page uses is found and read, or the flow stops naming the file and the key; each
check_placement run has its own label; a check that did not run fails the verdict with its reason. The logs
hold the lines block/pnr.tcl and block/sta.tcl print (UXEL lines, with a few of the tools' own lines between
them), written from the stated values below; each damaged copy is an edit of them, beside the unchanged case
that passes."""
import copy
import sys

import pytest

from uxel import block
from uxel.tech import FlowError

# the Uxel instances of the log (one UXEL orient line each) and their orientations
ORIENTS = {"u_bias_tail": "MX", "u_c2cml_1": "R0", "u_cmlbuf_1": "MX", "u_cml2c_1": "MX", "u_fill_1": "MX"}
INSTS = list(ORIENTS)
CML_NETS = ["cml0_p", "cml0_n", "cml1_p", "cml1_n"]
ROWS = {"CoreSite": 26, "UxelDoubleSite": 13}
FILLS = {"sg13g2_fill_8": 335, "sg13g2_fill_1": 56, "sg13g2_fill_2": 46, "sg13g2_fill_4": 35}
ROUTE = {"route_s": "93.4", "drt_violations": "0", "pins_without_access": "0", "std_area": "4568.66",
         "core_area": "9953.80", "util": "45.90"}
STA = {"wns_setup": "0.0972", "wns_hold": "0.2027", "tns": "0.0000", "cml_nets": "4", "cml_slack": "0.0972"}
# the ruleset of each corner, as block/constraints.toml [rc] names it in the kit
SPEF = {c: str(f) for c, f in block.constraints.rc_rules(block.CONSTRAINTS).items()}


def pnr_log():
    """What block/pnr.tcl prints, in its order, for the values above."""
    L = ["[INFO ORD-0030] Using 2 thread(s)."]
    L += [f"UXEL rows {s} {n}" for s, n in ROWS.items()]
    L += ["[INFO PPL-0002] Number of I/O             21", "legalized HPWL           2541.3 u",
          "UXEL check_placement_dp ok", "[INFO CTS-0050] Root buffer is sg13g2_buf_4.", "UXEL check_placement_cts ok"]
    L += [f"UXEL orient {i} {o}" for i, o in ORIENTS.items()]
    L += ["[INFO DRT-0199]   Number of violations = 5.", "[INFO DRT-0199]   Number of violations = 0."]
    L += [f"UXEL {k} {v}" for k, v in ROUTE.items()]
    L += [f"[INFO DPL-0001] Placed {sum(FILLS.values())} filler instances."]
    L += [f"UXEL fill {m} {n}" for m, n in FILLS.items()]
    L += [f"UXEL fill_total {sum(FILLS.values())}", "UXEL check_placement_fill ok"]
    L += ["UXEL repair_inserted 2"] + [f"UXEL spef {c} {f}" for c, f in SPEF.items()]
    return "\n".join(L) + "\n"


def sta_log():
    """What block/sta.tcl prints for the values above."""
    return ("UXEL spef /b/uxel_demo_tt.spef\n" + "".join(f"UXEL violations {k} 0\n" for k in block.LIMIT_KINDS)
            + "UXEL unannotated 2\nUXEL unannotated_driver unannotated VDD 0\n"
            "UXEL unannotated_driver unannotated u_capture0/Q_N 0\nUXEL partially_unannotated 0\n"
            "Startpoint: u_launch5 (rising edge-triggered flip-flop clocked by clk)\n"
            + "".join(f"UXEL {k} {v}\n" for k, v in STA.items()))


def cml_path_rpt(tmp_path):
    """OpenSTA's report of the worst path through the CML nets, its head and one line."""
    p = tmp_path / "cml_path.rpt"
    p.write_text("Startpoint: u_launch5 (rising edge-triggered flip-flop clocked by clk)\n"
                 "Endpoint: u_capture1 (rising edge-triggered flip-flop clocked by clk)\nPath Type: max\n\n"
                 "            0.082    0.000    0.631 v u_cmlbuf_1/AN (uxel_cmlbuf_1)\n")
    return p


def block_def(tmp_path):
    """A DEF in OpenROAD's form with the net sections the bias reader reads: one special net, three nets (the
    bias net on Metal2 to Metal4, with a via on Metal1 only in another net)."""
    p = tmp_path / "uxel_demo.def"
    p.write_text("""VERSION 5.8 ;
DESIGN uxel_demo ;
UNITS DISTANCE MICRONS 1000 ;
SPECIALNETS 1 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 9600 11340 ) ( 110880 11340 ) ;
END SPECIALNETS
NETS 3 ;
    - bias_tail_IREF ( PIN bias_tail_IREF ) ( u_bias_tail IREF ) + USE SIGNAL
      + ROUTED Metal2 ( 35520 420 0 ) ( * 7560 )
      NEW Metal1 ( 36960 32340 ) Via1_XY ;
    - cml0_p ( u_c2cml_1 ZP ) ( u_cmlbuf_1 AP ) + USE SIGNAL
      + ROUTED Metal2 ( 50400 50820 0 ) ( 50880 * )
      NEW Metal3 ( 50880 50820 ) ( 58560 * ) ;
    - vbn_bias_tail ( u_cmlbuf_1 VBN ) ( u_c2cml_1 VBN ) ( u_cml2c_1 VBN )
      ( u_bias_tail VBN ) + USE SIGNAL
      + ROUTED Metal3 ( 45120 69300 ) ( 50400 * )
      NEW Metal2 ( 58560 69300 ) ( * 80640 0 )
      NEW Metal4 ( 91680 24780 ) ( * 35700 ) ;
END NETS
END DESIGN
""")
    return p


def _log(tmp_path, edit=None, name="openroad.log"):
    """The OpenROAD log of pnr_log(), edited by edit(text) -> text."""
    text = pnr_log()
    if edit:
        new = edit(text)
        assert new != text, "the edit changed nothing"
        text = new
    p = tmp_path / name
    p.write_text(text)
    return p


def _sub(old, new, count=1):
    def edit(text):
        assert text.count(old) == count, (old, text.count(old))
        return text.replace(old, new)
    return edit


def _raises(log, *words):
    with pytest.raises(FlowError) as e:
        block.parse_pnr_log(log, INSTS)
    msg = str(e.value)
    assert str(log) in msg and all(w in msg for w in words), msg
    return msg


def _res(tmp_path):
    """A whole result as run_flow builds it, from the log, with DRC, LVS and STA run and clean."""
    res = {"out": str(tmp_path), "skipped": [], "netlist": {"bias_nets": ["vbn_bias_tail"]},
           "bias_layers": {"vbn_bias_tail": ["Metal2", "Metal3", "Metal4"]},
           "drc": {}, "drc_errors": 0, "lvs": {"ok": True, "log": str(tmp_path / "lvs.log")}, "lvs_ok": True}
    res.update(block.parse_pnr_log(_log(tmp_path), INSTS))
    limits = {k: {"pin": "p", "limit": 1.0, "value": 0.5, "slack": 0.5, "violators": []} for k in block.LIMIT_KINDS}
    for corner in block.CORNERS:
        res[f"sta_{corner}"] = {"setup_ns": 0.097, "hold_ns": 0.2, "tns_ns": 0.0, "cml_slack_ns": 0.097,
                                "limits": copy.deepcopy(limits), "spef": f"/b/uxel_demo_{corner}.spef",
                                "spef_pf": 0.35, "unannotated": [("unannotated", "VDD", 0)], "no_liberty": []}
    return res


# ---- the OpenROAD log --------------------------------------------------------------------------------------

def test_the_log_reads_and_its_verdict_holds(tmp_path):
    r = block.parse_pnr_log(_log(tmp_path), INSTS)
    assert r["placement"] == {k: "ok" for k in block.PLACEMENT_CHECKS}, r["placement"]
    assert (r["drt_violations"], r["inst_pins_no_ap"], r["util_pct"]) == (0, 0, 45.9), r
    assert r["rows"] == {"CoreSite": 26, "UxelDoubleSite": 13}, r["rows"]
    assert sum(r["fills"].values()) == 472 and r["orients"]["u_bias_tail"] == "MX", r
    assert block.verdict(_res(tmp_path)) == []


def test_placement_failed_after_cts_fails_the_verdict(tmp_path):
    """The check after clock-tree synthesis failed while the one before it passed: the first "ok" no longer
    hides it."""
    res = _res(tmp_path)
    res.update(block.parse_pnr_log(_log(tmp_path, _sub(
        "UXEL check_placement_cts ok", "UXEL check_placement_cts failed: [ERROR DPL-0033] detailed placement "
        "checks failed.")), INSTS))
    assert res["placement"]["check_placement_dp"] == "ok"
    why = block.verdict(res)
    assert why == ["check_placement after clock-tree synthesis and its detailed placement: failed: "
                   "[ERROR DPL-0033] detailed placement checks failed."], why


@pytest.mark.parametrize("label", list(block.PLACEMENT_CHECKS))
def test_each_placement_label_failed_fails_the_verdict(tmp_path, label):
    res = _res(tmp_path)
    res.update(block.parse_pnr_log(_log(tmp_path, _sub(f"UXEL {label} ok", f"UXEL {label} failed: overlap")),
                                   INSTS))
    why = block.verdict(res)
    assert len(why) == 1 and why[0].startswith(f"check_placement {block.PLACEMENT_CHECKS[label]}: failed"), why


# each edit of the log that the reader must refuse, and the words of its refusal
BAD_LOGS = {
    # the CTS check printed under the old shared label: it counts for no label, so the CTS label is missing
    "placement label missing": ("UXEL check_placement_cts ok", "UXEL check_placement ok",
                                "no 'UXEL check_placement_cts' line"),
    "placement label twice": ("UXEL check_placement_dp ok", "UXEL check_placement_dp ok\nUXEL check_placement_dp ok",
                              "2 'UXEL check_placement_dp' lines"),
    "placement neither ok nor failed": ("UXEL check_placement_fill ok", "UXEL check_placement_fill skipped",
                                        "UXEL check_placement_fill: neither ok nor failed"),
    "drt_violations garbled": ("UXEL drt_violations 0", "UXEL drt_violations 0x", "UXEL drt_violations: cannot read '0x'"),
    "drt_violations without value": ("UXEL drt_violations 0", "UXEL drt_violations",
                                     "UXEL drt_violations: cannot read ''"),
    "util not a number": ("UXEL util 45.90", "UXEL util nan", "UXEL util: 'nan' is not a finite number"),
    "double-site rows missing": ("UXEL rows UxelDoubleSite 13\n", "", "no 'UXEL rows UxelDoubleSite' line"),
    "fill lines against fill_total": ("UXEL fill sg13g2_fill_1 56\n", "",
                                      "UXEL fill lines count 416 fill cells, UXEL fill_total 472"),
    "fill master twice": ("UXEL fill sg13g2_fill_1 56\n", "UXEL fill sg13g2_fill_1 28\nUXEL fill sg13g2_fill_1 28\n",
                          "UXEL fill: sg13g2_fill_1 given twice"),
    "orientation of an instance missing": ("UXEL orient u_cmlbuf_1 MX\n", "", "missing ['u_cmlbuf_1']"),
    "orientation unknown": ("UXEL orient u_cmlbuf_1 MX", "UXEL orient u_cmlbuf_1 flipped",
                            "UXEL orient: cannot read 'u_cmlbuf_1 flipped'"),
    "ss SPEF not extracted": (f"UXEL spef ss {SPEF['ss']}\n", "", "no 'UXEL spef' line for the corners ['ss']"),
    "tt SPEF not extracted": (f"UXEL spef tt {SPEF['tt']}\n", "", "no 'UXEL spef' line for the corners ['tt']"),
}


@pytest.mark.parametrize("case", BAD_LOGS)
def test_a_garbled_log_is_an_error(tmp_path, case):
    old, new, words = BAD_LOGS[case]
    _raises(_log(tmp_path, _sub(old, new)), words)


def test_drt_violations_nonzero_fails_the_verdict(tmp_path):
    res = _res(tmp_path)
    res.update(block.parse_pnr_log(_log(tmp_path, _sub("UXEL drt_violations 0", "UXEL drt_violations 1")), INSTS))
    assert block.verdict(res) == [f"detailed route: 1 violations ({tmp_path}/drt.rpt)"]


def test_pins_without_access_fail_the_verdict(tmp_path):
    res = _res(tmp_path)
    res.update(block.parse_pnr_log(_log(tmp_path, _sub(
        "UXEL pins_without_access 0", "UXEL no_access u_cmlbuf_1/VBN\nUXEL pins_without_access 1")), INSTS))
    assert block.verdict(res) == ["1 pins without access points: u_cmlbuf_1/VBN"]


@pytest.mark.parametrize("key", ["route_s", "drt_violations", "pins_without_access", "std_area", "core_area", "util",
                                 "fill_total", "repair_inserted"])
def test_every_figure_missing_is_an_error(tmp_path, key):
    def drop(text):
        return "\n".join(ln for ln in text.splitlines() if not ln.startswith(f"UXEL {key} ")) + "\n"
    _raises(_log(tmp_path, drop), f"no 'UXEL {key}' line")


@pytest.mark.parametrize("corner", block.CORNERS)
def test_a_corner_extracted_with_another_ruleset_fails_the_verdict(tmp_path, corner):
    """Each corner's SPEF from the ruleset block/constraints.toml [rc] states for it, the other corner's too."""
    res = _res(tmp_path)
    other = [c for c in block.CORNERS if c != corner][0]
    res["rcx"][corner] = res["rcx"][other]
    why = block.verdict(res)
    assert len(why) == 1 and why[0].startswith(f"SPEF at {corner} extracted with {res['rcx'][other]}"), why


@pytest.mark.parametrize("corner", block.CORNERS)
@pytest.mark.parametrize("driver,loads,words", [
    (("unannotated", "u_ldrv0/X", 3), None, "u_ldrv0/X (3 loads)"),
    (("partially", "u_ldrv0/X", 0), None, "u_ldrv0/X (0 loads), partly annotated"),
    (("unannotated", "u_x/Y", None), None, "u_x/Y (unknown pin)")])
def test_a_driver_with_loads_and_no_parasitics_fails_the_verdict(tmp_path, corner, driver, loads, words):
    """An open output or a supply port without parasitics passes; a loaded driver, one partly annotated, or one
    OpenSTA cannot find fails at its corner, the other corner clean."""
    res = _res(tmp_path)
    res[f"sta_{corner}"]["unannotated"].append(driver)
    why = block.verdict(res)
    assert len(why) == 1 and why[0].startswith(f"OpenSTA at {corner}: 1 drivers with loads lack parasitics") \
        and words in why[0], why


@pytest.mark.parametrize("corner", block.CORNERS)
def test_a_cell_timed_as_a_black_box_fails_the_verdict(tmp_path, corner):
    """A Uxel cell missing from the corner's Liberty is timed as a black box (paths through it not timed): a reason
    at that corner, the other corner clean."""
    res = _res(tmp_path)
    res[f"sta_{corner}"]["no_liberty"] = ["uxel_cmlbuf_1"]
    assert block.verdict(res) == [f"OpenSTA at {corner}: no Uxel Liberty for uxel_cmlbuf_1: timed as black boxes "
                                  "(paths through them not timed)"]


def test_fill_with_a_decap_fails_the_verdict(tmp_path):
    res = _res(tmp_path)
    res.update(block.parse_pnr_log(_log(tmp_path, _sub("UXEL fill sg13g2_fill_1 56", "UXEL fill sg13g2_decap_4 56")),
                                   INSTS))
    assert block.verdict(res) == ["fill with cells that are not fill cells: ['sg13g2_decap_4']"]


def test_no_log_is_an_error(tmp_path):
    _raises(tmp_path / "openroad.log", "no OpenROAD log")


# ---- the verdict: every check ran and passed ---------------------------------------------------------------

@pytest.mark.parametrize("drop,reason", [
    (("drc", "drc_errors"), "kit DRC not run"),
    (("lvs", "lvs_ok"), "kit LVS not run"),
    (("sta_tt",), "OpenSTA at tt not run"),
    (("sta_ss",), "OpenSTA at ss not run")])
def test_a_check_not_run_fails_the_verdict(tmp_path, drop, reason):
    res = _res(tmp_path)
    for k in drop:
        del res[k]
    assert block.verdict(res) == [reason]


def test_drc_errors_and_lvs_mismatch_fail_the_verdict(tmp_path):
    res = _res(tmp_path)
    res.update({"drc": {"M1.b": 2}, "drc_errors": 2, "lvs": {"ok": False, "log": "lvs.log"}, "lvs_ok": False})
    assert block.verdict(res) == [f"kit DRC: 2 errors {{'M1.b': 2}} ({tmp_path}/drc)", "kit LVS: no match (lvs.log)"]


@pytest.mark.parametrize("failed,said", [("match", "no match"), ("pins_equal", "pin names differ"),
                                         ("order_ok", "a cell's ports out of their published order")])
def test_each_term_of_the_lvs_verdict_is_named(tmp_path, failed, said):
    """One term of uxel/lvs.py's verdict false while the other two hold: the block's verdict names that one."""
    res = _res(tmp_path)
    lv = {"ok": False, "match": True, "pins_equal": True, "order_ok": True, "log": "lvs.log"}
    lv[failed] = False
    res.update({"lvs": lv, "lvs_ok": False})
    assert block.verdict(res) == [f"kit LVS: {said} (lvs.log)"]


@pytest.mark.parametrize("note", ["uxel_cml2c_2: not built (no uxel_cml2c_2.gds or uxel_cml2c_2.spice), skipped",
                                  "uxel_cmlbuf_4: left out on request (--exclude)"])
def test_a_cell_left_out_of_the_block_fails_the_verdict(tmp_path, note):
    """The block stands for the library: a cell of it not built, or left out, is a reason like any other."""
    res = _res(tmp_path)
    res["skipped"] = [note]
    assert block.verdict(res) == [f"1 cells of the library or of the block's list not in the block: {note}"]


@pytest.mark.parametrize("layers,reason", [
    ([], "bias net vbn_bias_tail: no wire in the DEF"),
    (["Metal1", "Metal2"], "bias net vbn_bias_tail routed on Metal1 (Metal1, Metal2)")])
def test_bias_net_off_metal2_up_fails_the_verdict(tmp_path, layers, reason):
    res = _res(tmp_path)
    res["bias_layers"] = {"vbn_bias_tail": layers}
    assert not block.bias_on_metal2_up(res)
    assert block.verdict(res) == [reason]


def _page_res(tmp_path):
    """_res with what the page needs besides: the boxes, the instances, the Liberty and the CML path."""
    res = _res(tmp_path)
    res.update({"skipped": [], "die": [0, 0, 120.48, 113.4], "core": [9.6, 7.56, 110.88, 105.84],
                "bias_on_metal2_up": True})
    res["netlist"].update({"uxel_instances": {"uxel_cmlbuf_1": ["u_cmlbuf_1"]}, "instances": {"uxel_cmlbuf_1": 1},
                           "n_launch": 1, "n_capture": 1, "bias": {"vbn_bias_tail": ["u_cmlbuf_1/VBN"]}, "notes": []})
    for s in (res["sta_tt"], res["sta_ss"]):
        s.update({"uxel_lib": "lib/uxel.lib", "no_liberty": [], "cml_path": "u_launch0 -> u_capture0"})
    return res


def test_page_says_the_verdict_and_what_did_not_run(tmp_path):
    """The page of a result without DRC and ss timing: both said not run, the verdict FAIL with its reasons;
    the whole result's page says pass."""
    good = _page_res(tmp_path)
    good["why"] = block.verdict(good)
    good["ok"] = not good["why"]
    bad = copy.deepcopy(good)
    del bad["drc"], bad["drc_errors"], bad["sta_ss"]
    bad["why"] = block.verdict(bad)
    bad["ok"] = not bad["why"]
    block.write_report(good, tmp_path / "good.md")
    block.write_report(bad, tmp_path / "bad.md")
    g, b = (tmp_path / "good.md").read_text(), (tmp_path / "bad.md").read_text()
    assert "- Verdict: pass: every check above ran and passed; the slack and the limits below" in g, g
    assert "- Verdict: FAIL: kit DRC not run; OpenSTA at ss not run; " in b, b
    assert "(not met:" not in g, g
    assert "on the merged GDS: not run\n" in b and "| ss | sg13g2_stdcell_slow_1p08V_125C | not run |" in b, b
    assert "- check_placement: clean after detailed placement, clean after clock-tree synthesis" in g, g


# ---- the OpenSTA log ---------------------------------------------------------------------------------------

def _sta(tmp_path, edit=None):
    text = sta_log()
    if edit:
        new = edit(text)
        assert new != text, "the edit changed nothing"
        text = new
    (tmp_path / "sta.log").write_text(text)
    return tmp_path / "sta.log"


def _sta_raises(log, *words, rpt=None):
    with pytest.raises(FlowError) as e:
        block.parse_sta_log(log, CML_NETS, rpt or cml_path_rpt(log.parent), "/b/uxel_demo_tt.spef")
    msg = str(e.value)
    assert all(w in msg for w in words), msg
    return msg


def test_the_sta_log_reads(tmp_path):
    r = block.parse_sta_log(_sta(tmp_path), CML_NETS, cml_path_rpt(tmp_path), "/b/uxel_demo_tt.spef")
    assert r == {"setup_ns": 0.0972, "hold_ns": 0.2027, "tns_ns": 0.0, "cml_slack_ns": 0.0972,
                 "cml_path": "u_launch5 -> u_capture1", "spef": "/b/uxel_demo_tt.spef",
                 "violations": {k: 0 for k in block.LIMIT_KINDS},
                 "unannotated": [("unannotated", "VDD", 0), ("unannotated", "u_capture0/Q_N", 0)]}, r


@pytest.mark.parametrize("key", ["wns_setup", "wns_hold", "tns", "cml_nets", "cml_slack", "spef", "unannotated",
                                 "partially_unannotated"])
def test_sta_figure_missing_is_an_error(tmp_path, key):
    def drop(text):
        return "\n".join(ln for ln in text.splitlines() if not ln.startswith(f"UXEL {key} ")) + "\n"
    log = _sta(tmp_path, drop)
    _sta_raises(log, str(log), f"no 'UXEL {key}' line")


# each edit of the OpenSTA log that the reader must refuse, and the words of its refusal
BAD_STA = {
    "setup not a number": ("UXEL wns_setup 0.0972", "UXEL wns_setup INF",
                           "UXEL wns_setup: 'INF' is not a finite number"),
    "setup twice": ("UXEL wns_setup 0.0972", "UXEL wns_setup 0.0972\nUXEL wns_setup -0.3", "2 'UXEL wns_setup' lines"),
    "no path through the CML nets": ("UXEL cml_slack 0.0972", "UXEL cml_slack none",
                                     "no timed path runs through the CML nets"),
    "CML nets not all in the netlist": ("UXEL cml_nets 4", "UXEL cml_nets 3", "3 of the 4 CML nets are in the netlist"),
}


@pytest.mark.parametrize("case", BAD_STA)
def test_a_garbled_sta_log_is_an_error(tmp_path, case):
    old, new, words = BAD_STA[case]
    log = _sta(tmp_path, _sub(old, new))
    _sta_raises(log, str(log), words)


def test_sta_cml_path_report_missing_or_empty_is_an_error(tmp_path):
    log = _sta(tmp_path)
    _sta_raises(log, str(tmp_path / "none.rpt"), "no report of the worst path", rpt=tmp_path / "none.rpt")
    (tmp_path / "empty.rpt").write_text("No paths found.\n")
    _sta_raises(log, str(tmp_path / "empty.rpt"), "no Startpoint or Endpoint", rpt=tmp_path / "empty.rpt")


def test_no_sta_log_is_an_error(tmp_path):
    _sta_raises(tmp_path / "sta.log", str(tmp_path / "sta.log"), "no OpenSTA log")


# ---- the DEF's bias routing, the Liberty, the picture -----------------------------------------------------

def test_bias_layers_from_the_def(tmp_path):
    assert block.bias_route_layers(block_def(tmp_path), {"vbn_bias_tail"}) == {
        "vbn_bias_tail": {"Metal2", "Metal3", "Metal4"}}


def test_def_without_nets_section_is_an_error(tmp_path):
    text = block_def(tmp_path).read_text()
    a, b = text.index("NETS 3 ;"), text.index("END NETS\n") + len("END NETS\n")
    (tmp_path / "x.def").write_text(text[:a] + text[b:])
    with pytest.raises(FlowError, match="DEF has no NETS section"):
        block.bias_route_layers(tmp_path / "x.def", {"vbn_bias_tail"})


def test_bias_net_not_in_the_def_is_an_error(tmp_path):
    with pytest.raises(FlowError, match=r"bias nets not in the DEF's NETS section: \['vbn_bias_replica'\]"):
        block.bias_route_layers(block_def(tmp_path), {"vbn_bias_tail", "vbn_bias_replica"})


def test_liberty_missing_or_empty_is_an_error(tmp_path):
    assert {"uxel_cmlbuf_1", "uxel_bias_tail"} <= block.lib_cells(block.lib_path("tt"))
    with pytest.raises(FlowError, match="no Uxel Liberty file"):
        block.lib_cells(tmp_path / "uxel_typ_1p20V_25C.lib")
    (tmp_path / "empty.lib").write_text("library (uxel) {\n}\n")
    with pytest.raises(FlowError, match="no cell in the Uxel Liberty file"):
        block.lib_cells(tmp_path / "empty.lib")


def _small_gds(tmp_path):
    import klayout.db as db
    ly = db.Layout()
    top = ly.create_cell(block.NAME)
    top.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 2000, 1000))
    ly.write(str(tmp_path / "small.gds"))
    return tmp_path / "small.gds"


def test_picture_written(tmp_path):
    out = block.png(_small_gds(tmp_path), tmp_path / "small.png")
    assert out.exists() and out.stat().st_size > 0


def test_picture_without_klayout_view_is_an_error(tmp_path, monkeypatch):
    gds = _small_gds(tmp_path)
    monkeypatch.setitem(sys.modules, "klayout.lay", None)
    with pytest.raises(FlowError, match="no picture: klayout.lay does not import"):
        block.png(gds, tmp_path / "small.png")


@pytest.mark.parametrize("corner", block.CORNERS)
def test_page_names_a_limit_violation_at_its_corner(tmp_path, corner):
    """One pin past a limit at one corner: the checks still pass, the page's verdict line and its limits table
    name that corner, the pin and its row of the unmet list; the other corner has none."""
    res = _page_res(tmp_path)
    res[f"sta_{corner}"]["limits"]["max_fanout"] = {"pin": "rst_n", "limit": 8, "value": 9, "slack": -1,
                                                    "violators": [["rst_n", 8, 9, -1]]}
    res["why"] = block.verdict(res)
    res["ok"] = not res["why"]
    assert res["ok"], res["why"]
    block.write_report(res, tmp_path / "p.md")
    p = (tmp_path / "p.md").read_text()
    assert f"(not met: {corner} limits VIOLATED)" in p, p
    assert f"\n{corner}: limit VIOLATED: max fanout at 1 pins: rst_n 9 (limit 8) (row block.limits_{corner} of " in p
    assert f"| {corner} | max fanout | loads | rst_n | 9 | 8 | -1 | 1 |" in p, p
    other = [c for c in block.CORNERS if c != corner][0]
    assert f"| {other} | max fanout | loads | p | 0.5 | 1 | 0.5 | 0 |" in p and f"{other}: limit VIOLATED" not in p, p
