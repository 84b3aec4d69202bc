"""Kit-cell XOR: no Uxel cell holds a kit sg13g2_stdcell cell (the pasted-in damaged copy is in
test_damage_suite.py)."""
import pytest

from uxel import tech, xor


@pytest.fixture(scope="module")
def kits():
    return xor.kit_cells()


def test_no_uxel_cell_holds_a_kit_cell(results, kits):
    hits = {c: xor.scan(tech.BUILD / c / f"{c}.gds", kits) for c in tech.cell_names()}
    assert not any(hits.values()), {c: h[:3] for c, h in hits.items() if h}
