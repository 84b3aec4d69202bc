"""Planted faults are patches that a test applies to a copy, never switches of the product.

- The fault list (FAULTS) is fixed: every file in tests/faults/ is on it and every entry is there; each patch says in
  its first three lines that it is a deliberate test bug, applies to a copy of the folder it names (git apply), and
  is applied by the test file it names (which names it).
- The product's switches (tests/faultscan.py, a reading of the source): every parameter that a test sets and the
  product never does, every environment variable the product reads and every command-line option it declares is
  listed below with what it is: an input (what to read, where to write, how many samples, which corners a bench
  runs), never a way to damage a result or leave a check out. A name whose words say damage or a skipped check
  fails unless listed here with its reason. A finding not listed fails, and so does a listed one no longer found.
- The scan itself: the small trees of tests/cases/fault_switches/ (a switch only a test sets, by keyword and by
  position; the same parameter also set by the product; the switches this rule removed from the block flow and the
  offset Monte Carlo; a switch named by an environment variable, an option or a constant), and trees it cannot read
  (a file that does not parse, a variable read under a computed name, no product file), which give no verdict.
What the scan does not see is said in tests/faultscan.py: calls are matched by function name only, and
monkeypatching a product name from a test is not read."""
import shutil
from pathlib import Path

import pytest

import faultscan as fs
from uxel import tech

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "fault_switches"

# patch -> (the test file that applies it, the folder of the product it applies to)
FAULTS = {
    "char_last_crossing.patch": ("tests/test_lib_between.py", "uxel"),
    "char_transitions_swapped.patch": ("tests/test_lib_entries.py", "uxel"),
    "lef_bias_on_rail.patch": ("tests/test_damage_suite.py", "uxel"),
    "lvs_port_swap.patch": ("tests/test_lvs.py", "cells/uxel_c2cml_2"),
    "ring_top_side_dropped.patch": ("tests/test_ring.py", "uxel"),
    "sim_gates_loosened.patch": ("tests/test_gate_limits.py", "uxel"),
    "unmet_any_tree.patch": ("tests/test_report_tree.py", "uxel"),
}

# parameters that a test sets and the product never does: each an input, with what it is
TEST_ONLY = {
    "uxel/block.py run_sta(cml_nets=)": "input: the nets whose worst path is reported (a small kit netlist has none)",
    "uxel/block.py run_flow(report=)": "output: whether the page and picture are written (the suite writes none; "
                                       "test_block.py renders the page from the result and compares it)",
    "uxel/block.py main(argv=)": "input: the command line",
    "uxel/char.py between_limit(root=)": "input: the tree whose targets.toml is read (a garbled copy in the test)",
    "uxel/char.py verify(lib=)": "input: the library re-simulated (the damaged copy of the damage suite)",
    "uxel/datasheet.py between_section(path=)": "input: the report of the tables between index points read (one "
                                                 "written by the test, to name the worst in both orders)",
    "uxel/char.py main(argv=)": "input: the command line",
    "uxel/flow.py main(argv=)": "input: the command line",
    "uxel/kitedge.py kit_layout(gds=)": "input: the kit GDS read (an edited copy in the test)",
    "uxel/layout.py build(script=)": "input: the layout script run (a broken one in the test)",
    "uxel/lef.py main(argv=)": "input: the command line",
    "uxel/lvs.py published_ports(verilog=)": "input: the Verilog model read (a garbled copy in the test)",
    "uxel/overview.py kit_facts(lib=)": "input: the kit Liberty read (a garbled copy in the test)",
    "uxel/overview.py pin_caps(lib=)": "input: the Uxel typical Liberty read (a missing one in the test)",
    "uxel/pinaccess.py run_check(lef=)": "input: the LEF checked",
    "uxel/pinaccess.py run_check(run_dir=)": "output: the run folder",
    "uxel/sim.py check(model=)": "input: the Verilog model the simulation is compared with",
    "uxel/unmet.py drc_alone_known(root=)": "input: the tree read",
    "uxel/unmet.py main(argv=)": "input: the command line",
    "uxel/xor.py scan(kits=)": "input: the kit GDS files the cells are compared with",
    "bench/abut_sweep.py main(argv=)": "input: the command line",
    "bench/cml2c_study.py page_block(path=)": "input: the page read",
    "bench/cml2c_study.py main(argv=)": "input: the command line",
    "bench/cost.py main(argv=)": "input: the command line",
    "bench/pvt45_cml2c.py judge(bits=)": "input: the bits the judged wave carries (waves drawn by the test)",
    "bench/pvt45_cml2c.py judge(tail=)": "input: the length of the wave's final 1010 (waves drawn by the test)",
    "bench/pvt45_cml2c.py run(outs=)": "input: the outputs simulated; each result is keyed by cell and corner and "
                                       "the report (main) runs every output",
    "bench/pvt45_cml2c.py run(quiet=)": "output: one line per corner printed or not",
    "bench/pvt45_cml2c.py run(corners=)": "input: the corners simulated; each result is keyed by corner, and the "
                                          "report (main) runs all 45, which `make unmet` counts",
    "bench/pvt45_cml2c.py main(argv=)": "input: the command line",
}

# product names whose words match faultscan.WORDS, with what they are
WORDED = {
    "parameter uxel/sim.py read_columns(skip=)": "the lines of a data file before its numbers (a header), not a check",
}

# environment variables the product reads
ENV = {
    "PDK": "the kit: SG13G2 only (uxel/tech.py stops on any other)",
    "PDK_ROOT": "where the kit is installed",
    "PYTHON_EXE": "the Python with the klayout module that runs the kit's DRC and LVS",
    "UXEL_JOBS": "how many cells run at once",
    "UXEL_CELLS": "a quick run on some cells on one's own machine: each narrowed run says so on stderr with the cells "
                  "not checked; tests/conftest.py refuses it under CI and bench/cost.py always",
}

# command-line options the product declares
CLI = {
    "uxel/block.py --out": "output folder",
    "uxel/block.py --exclude": "cells left out: each is a reason in the block's verdict, which then fails",
    "uxel/char.py --check": "regenerate into build/char/check and compare with lib/ (a check added)",
    "uxel/char.py --verify": "re-simulate one arc per cell against lib/ (a check added)",
    "uxel/char.py --jobs": "processes",
    "uxel/char.py --out": "output folder for the .lib files",
    "uxel/flow.py --steps": "the checks run (make drc, make lvs ...): only those run and are saved in "
                            "build/<cell>/status.json, the others absent from it, not passed; the datasheets are "
                            "rendered only after a run of every check, and the suite runs every check",
    "uxel/unmet.py --release": "exit 1 while the list holds a row",
    "uxel/unmet.py --root": "input: the tree read",
    "uxel/unmet.py --build": "input: the build folder read",
    "bench/abut_sweep.py --jobs": "processes",
    "bench/char_bench.py --jobs": "processes",
    "bench/cml2c_study.py --runs": "the search's fixed count of candidates",
    "bench/cml2c_study.py --jobs": "processes",
    "bench/cml2c_study.py --sizes": "input: the sizing studied",
    "bench/cml2c_study.py --label": "output: the label of the result",
    "bench/cost.py --label": "output: the label of the run",
    "bench/cost.py --cpus": "the cores the suite runs on; the report states them",
    "bench/cost.py --collect": "input: a finished run's build folder",
    "bench/cost.py --wall": "input: that run's wall seconds",
    "bench/cost.py --commit": "input: the commit that run tested",
    "bench/cost.py --render": "output: render the page from the JSON only",
    "bench/pvt45_cml2c.py --jobs": "processes",
    "bench/pvt45_cml2c.py --input-mv": "input: the input swing S (the report states it; `make unmet` holds it to "
                                       "targets.toml input_mv)",
    "bench/pvt45_cml2c.py --netlist": "input: the netlist simulated instead of the extraction (the report names it)",
    "bench/pvt45_cml2c.py --report": "output: where the report is written",
    "bench/pvt45_cml2c.py --render": "output: render the page from the JSON only",
}


def _key(where, shown):
    return f"{where.rsplit(':', 1)[0]} {shown}"


def findings(root):
    """{kind: {key: [where ...]}} of the tree at root."""
    out = {"test_only": {}, "worded": {}, "env": {}, "cli": {}}
    for where, shown, by in fs.test_only(root):
        out["test_only"].setdefault(_key(where, shown), []).extend(by)
    for kind, where, shown in fs.worded(root):
        out["worded"].setdefault(f"{kind} {_key(where, shown)}", []).append(where)
    for where, name in fs.env_vars(root):
        out["env"].setdefault(name, []).append(where)
    for where, opt in fs.cli_options(root):
        out["cli"].setdefault(_key(where, opt), []).append(where)
    return out


def judge(found, listed):
    """Problems: every finding not listed (naming where it is set), every listed entry no longer found."""
    probs = []
    for kind, table in listed.items():
        for key, where in sorted(found[kind].items()):
            if key not in table:
                probs.append(f"{kind}: {key} ({', '.join(where[:3])}) is not listed with a reason in "
                             "tests/test_faults.py: a switch of the product, or an input to list")
        for key in sorted(set(table) - set(found[kind])):
            probs.append(f"{kind}: {key} is listed in tests/test_faults.py but no longer found")
    return probs


LISTED = {"test_only": TEST_ONLY, "worded": WORDED, "env": ENV, "cli": CLI}


def test_the_product_has_no_switch_that_is_not_an_input():
    assert judge(findings(tech.ROOT), LISTED) == []


def test_no_listed_name_says_damage_but_the_one_stated():
    """The reasons themselves: none of the inputs above is a parameter or option named for damage or a skip."""
    assert [k for k in TEST_ONLY if fs.WORDS.search(k.split("(")[-1].rstrip("=)"))] == []
    assert [k for k in CLI if fs.WORDS.search(k.split()[-1].lstrip("-").replace("-", "_"))] == []


# ---- the scan on the small trees -------------------------------------------------------------------------

def _case(name):
    return CASES / name


def test_clean_tree_has_no_finding():
    f = findings(_case("clean"))
    assert f == {"test_only": {}, "worded": {}, "env": {}, "cli": {}}, f


@pytest.mark.parametrize("case", ["test_only_keyword", "test_only_positional"])
def test_a_parameter_only_a_test_sets_is_found(case):
    f = findings(_case(case))
    assert list(f["test_only"]) == ["uxel/m.py run(check=)"], f
    assert f["test_only"]["uxel/m.py run(check=)"] == ["tests/uses.py:5"]
    assert judge(f, {"test_only": {}, "worded": {}, "env": {}, "cli": {}}) == [
        "test_only: uxel/m.py run(check=) (tests/uses.py:5) is not listed with a reason in tests/test_faults.py: a "
        "switch of the product, or an input to list"]


def test_the_same_parameter_set_by_the_product_too_is_not_a_test_switch():
    """Just inside: the product's own call sets check=, so the parameter is the product's (a worded name would still
    be found)."""
    assert findings(_case("product_sets_it"))["test_only"] == {}


def test_the_switches_this_rule_removed_are_found():
    """The signatures of run_flow and offset_mc before the mend, with the calls the tests made."""
    f = findings(_case("old_switches"))
    assert set(f["test_only"]) == {f"uxel/block.py run_flow({p}=)" for p in
                                   ("lef_override", "steps", "report", "check_lef", "quiet")} | \
        {"uxel/bias.py offset_mc(imbalance=)", "uxel/bias.py offset_mc(name=)"}, f["test_only"]
    assert set(f["worded"]) == {"parameter uxel/block.py run_flow(lef_override=)",
                                "parameter uxel/block.py run_flow(check_lef=)",
                                "parameter uxel/bias.py offset_deck(imbalance=)",
                                "parameter uxel/bias.py offset_mc(imbalance=)"}, f["worded"]
    probs = judge(f, {"test_only": {"uxel/block.py run_flow(report=)": "output"}, "worded": {}, "env": {}, "cli": {}})
    assert len(probs) == 6 + 4 and not any("run_flow(report=)" in p for p in probs), probs


def test_a_listed_entry_no_longer_found_fails():
    f = findings(_case("clean"))
    assert judge(f, {"test_only": {"uxel/m.py run(check=)": "input"}, "worded": {}, "env": {}, "cli": {}}) == [
        "test_only: uxel/m.py run(check=) is listed in tests/test_faults.py but no longer found"]


@pytest.mark.parametrize("case,kind,key", [
    ("env_switch", "worded", "environment variable uxel/m.py UXEL_SKIP_DRC"),
    ("cli_switch", "worded", "command-line option uxel/m.py --no-lvs"),
    ("module_switch", "worded", "module name uxel/m.py FORCE_PASS"),
])
def test_a_switch_named_for_damage_or_a_skip_is_found(case, kind, key):
    f = findings(_case(case))
    assert list(f[kind]) == [key], f
    assert any(p.startswith(f"{kind}: {key} ") for p in judge(f, {k: {} for k in LISTED}))


def test_every_environment_variable_and_option_is_found():
    assert set(findings(_case("env_switch"))["env"]) == {"UXEL_SKIP_DRC", "PDK"}
    assert set(findings(_case("cli_switch"))["cli"]) == {"uxel/m.py --out", "uxel/m.py --no-lvs"}


@pytest.mark.parametrize("case,cause", [
    ("garbled", "uxel/m.py: line 1: "),
    ("env_not_literal", "uxel/m.py:7: an environment variable read under a name that is not a literal"),
    ("empty", "no Python file in uxel, bench: nothing to scan"),
])
def test_a_tree_the_scan_cannot_read_gives_no_verdict(case, cause):
    with pytest.raises(fs.ScanError) as e:
        findings(_case(case))
    assert cause in str(e.value), str(e.value)


# ---- the fault list ----------------------------------------------------------------------------------------

def patch_problems(faults_dir, faults, root):
    """Problems of the patches in faults_dir against the list faults (see FAULTS), each applied to a scratch copy
    of its folder of root."""
    probs = []
    have = {p.name for p in Path(faults_dir).iterdir() if p.is_file()}
    probs += [f"{n}: in {faults_dir} but not on the fault list" for n in sorted(have - set(faults))]
    probs += [f"{n}: on the fault list but not in {faults_dir}" for n in sorted(set(faults) - have)]
    for name in sorted(have & set(faults)):
        test, folder = faults[name]
        patch = Path(faults_dir) / name
        head = patch.read_text().splitlines()[:3]
        if not any("deliberate test bug" in ln.lower() for ln in head):
            probs.append(f"{name}: its first three lines do not say it is a deliberate test bug")
        if name not in (Path(root) / test).read_text():
            probs.append(f"{name}: {test} does not name it")
        scratch = Path(faults_dir).parent / f"apply_{name}"
        shutil.rmtree(scratch, ignore_errors=True)
        err = fs.apply_to_copy(patch, root, folder, scratch)
        if err:
            probs.append(f"{name}: does not apply to a copy of {folder}: {err}")
        shutil.rmtree(scratch, ignore_errors=True)
    return probs


@pytest.fixture
def faults_copy(tmp_path):
    d = tmp_path / "faults"
    shutil.copytree(HERE / "faults", d)
    return d


def test_the_fault_list_is_whole_and_every_patch_applies(faults_copy):
    assert patch_problems(faults_copy, FAULTS, tech.ROOT) == []


def test_a_patch_without_its_first_lines_fails(faults_copy):
    p = faults_copy / "lef_bias_on_rail.patch"
    p.write_text("\n".join(p.read_text().splitlines()[3:]) + "\n")
    assert patch_problems(faults_copy, FAULTS, tech.ROOT) == [
        "lef_bias_on_rail.patch: its first three lines do not say it is a deliberate test bug"]


def test_a_patch_off_the_list_and_one_missing_fail(faults_copy):
    shutil.copy(faults_copy / "ring_top_side_dropped.patch", faults_copy / "extra.patch")
    (faults_copy / "lvs_port_swap.patch").unlink()
    assert patch_problems(faults_copy, FAULTS, tech.ROOT) == [
        f"extra.patch: in {faults_copy} but not on the fault list",
        f"lvs_port_swap.patch: on the fault list but not in {faults_copy}"]


def test_a_garbled_patch_and_one_no_test_names_fail(faults_copy):
    p = faults_copy / "ring_top_side_dropped.patch"
    p.write_text(p.read_text().replace("        ring = db.Region(", "        ring = Region(", 1))
    other = dict(FAULTS, **{"ring_top_side_dropped.patch": ("tests/test_lvs.py", "uxel")})
    probs = patch_problems(faults_copy, other, tech.ROOT)
    assert len(probs) == 2 and probs[0] == "ring_top_side_dropped.patch: tests/test_lvs.py does not name it", probs
    assert probs[1].startswith("ring_top_side_dropped.patch: does not apply to a copy of uxel: "), probs
