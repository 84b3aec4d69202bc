"""The committed generated pages (docs/datasheets/*.md, docs/README.md) equal what the measurements give now."""
import pytest

from uxel import datasheet, overview, tech


@pytest.mark.parametrize("cell", tech.cell_names())
def test_datasheet_regenerates_equal(results, cell, tmp_path):
    new = datasheet.render(cell, tmp_path)
    old = datasheet.DOCS / f"{cell}.md"
    assert old.exists(), f"{old} missing: run make and commit"
    assert new.read_text() == old.read_text(), f"{old} differs from the regenerated {new}: run make and commit"


def test_overview_regenerates_equal(results, tmp_path):
    new = overview.write(tmp_path / "README.md")
    assert new.read_text() == overview.OUT.read_text(), "docs/README.md differs from the regenerated one"
