"""LEF: regenerated equal to the committed lib/uxel.lef, our own rail/bias/layout checks, OpenROAD pin access,
and the damaged copies those checks must catch."""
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
    res = pinaccess.run_check(lef=fresh, run_dir=tmp_path)
    cells = [c for c in tech.cell_names() if spec.load(c)["kind"] != "fill"]
    for c in cells:
        for o in ("R0", "MX"):
            assert any(k[0] == c and k[1] == o for k in res), f"{c} {o}: no pins analysed"
    low = {k: n for k, n in res.items() if n < pinaccess.MIN_POINTS}
    assert not low, f"signal pins with fewer than {pinaccess.MIN_POINTS} Metal2 access points: {low}"


def _edit_pin(text, cell, pin, fn):
    """Apply fn to the first RECT of PIN pin in MACRO cell."""
    m = re.search(rf"MACRO {cell}\n.*?END {cell}\n", text, re.S)
    block = m.group(0)
    p = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", block, re.S)
    pin_block = p.group(0)
    r = re.search(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", pin_block)
    new_rect = "RECT " + " ".join(lef.f3(v) for v in fn(*map(float, r.groups()))) + " ;"
    new_pin = pin_block.replace(r.group(0), new_rect, 1)
    return text.replace(block, block.replace(pin_block, new_pin, 1), 1)


def test_damaged_pin_moved_off_its_shape(fresh, tmp_path):
    bad = tmp_path / "moved.lef"
    bad.write_text(_edit_pin(fresh.read_text(), "uxel_cmlbuf_1", "AP", lambda a, b, c, d: (a + 0.48, b, c + 0.48, d)))
    probs = lef.check_lef(bad, ["uxel_cmlbuf_1"])
    assert any("pin AP in LEF" in p and "differs from the layout" in p for p in probs), probs


def test_damaged_bias_pin_on_rail(fresh, tmp_path):
    bad = tmp_path / "bias_on_rail.lef"
    bad.write_text(_edit_pin(fresh.read_text(), "uxel_cmlbuf_1", "VBN",
                             lambda a, b, c, d: (a, tech.ROW_H - 0.3, c, tech.ROW_H + 0.3)))
    probs = lef.check_lef(bad, ["uxel_cmlbuf_1"], layout=False)
    assert any("bias pin VBN" in p and "overlaps the rail" in p for p in probs), probs


def test_damaged_rails_swapped(fresh, tmp_path):
    text = fresh.read_text()
    m = re.search(r"MACRO uxel_cmlbuf_1\n.*?END uxel_cmlbuf_1\n", text, re.S).group(0)
    swapped = m.replace("PIN VDD", "PIN TMP").replace("END VDD", "END TMP").replace("PIN VSS", "PIN VDD") \
        .replace("END VSS", "END VDD").replace("PIN TMP", "PIN VSS").replace("END TMP", "END VSS")
    bad = tmp_path / "swapped.lef"
    bad.write_text(text.replace(m, swapped))
    probs = lef.check_lef(bad, ["uxel_cmlbuf_1"], layout=False)
    assert any("rail at y=3.78 is ['VSS'], must be VDD" in p for p in probs), probs
