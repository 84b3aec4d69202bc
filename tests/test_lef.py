"""LEF: regenerated equal to the committed lib/uxel.lef, our own rail/bias/layout checks, OpenROAD pin access,
and the rails-swapped damaged copy (pin moved off its shape and bias pin on a rail: test_damage_suite.py)."""
import re

import pytest

from uxel import lef, pinaccess, spec, tech


@pytest.fixture(scope="module")
def fresh(results, tmp_path_factory):
    bad = [c for c, st in results.items() if not st.get("layout", {}).get("ok")]
    assert not bad, f"cells without a layout: {bad}"
    out = tmp_path_factory.mktemp("lef") / "uxel.lef"
    return lef.write(tech.cell_names(), out)


def test_committed_lef_equals_regenerated(fresh):
    assert fresh.read_text() == lef.LEF.read_text(), \
        f"lib/uxel.lef differs from the LEF regenerated from the layouts ({fresh}): run make lef and commit"


def test_lef_check_clean(fresh):
    assert lef.check_lef(fresh) == []


def test_pin_access_two_points_per_signal_pin(fresh, tmp_path):
    """Every signal pin of the LEF of every cell but the fills, at R0 and MX, has its count of access points
    (a pin the log does not count fails in pinaccess.access_counts; here the whole key set is compared)."""
    res = pinaccess.run_check(lef=fresh, run_dir=tmp_path)
    macros = lef.parse(fresh)
    cells = [c for c in tech.cell_names() if spec.load(c)["kind"] != "fill"]
    want = {(c, o, p) for c in cells for o in ("R0", "MX")
            for p, d in macros[c]["pins"].items() if d["use"] not in ("POWER", "GROUND")}
    assert all(any(k[0] == c for k in want) for c in cells), "a cell without signal pins in the LEF"
    assert set(res) == want, (f"pins analysed but not signal pins of the LEF: {sorted(set(res) - want)[:5]}; "
                              f"signal pins not analysed: {sorted(want - set(res))[:5]}")
    low = {k: n for k, n in res.items() if n < pinaccess.MIN_POINTS}
    assert not low, f"signal pins with fewer than {pinaccess.MIN_POINTS} Metal2 access points: {low}"


def test_damaged_rails_swapped(fresh, tmp_path):
    text = fresh.read_text()
    m = re.search(r"MACRO uxel_cmlbuf_1\n.*?END uxel_cmlbuf_1\n", text, re.S).group(0)
    swapped = m.replace("PIN VDD", "PIN TMP").replace("END VDD", "END TMP").replace("PIN VSS", "PIN VDD") \
        .replace("END VSS", "END VDD").replace("PIN TMP", "PIN VSS").replace("END TMP", "END VSS")
    bad = tmp_path / "swapped.lef"
    bad.write_text(text.replace(m, swapped))
    probs = lef.check_lef_text(bad, ["uxel_cmlbuf_1"])
    assert any("rail at y=3.78 is ['VSS'], must be VDD" in p for p in probs), probs
