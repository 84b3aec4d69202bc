"""The case c-minmax (tests/fixtures/c-minmax/reductions.toml) as the tests/test_minmax*.py files feed it: an entry
by its exact `where`, and inputs as given and reversed."""
import tomllib
from pathlib import Path

CASE_FILE = Path(__file__).resolve().parent / "fixtures" / "c-minmax" / "reductions.toml"
CASE = tomllib.loads(CASE_FILE.read_text())["reduction"]


def entry(where):
    """The case's entry by its exact `where`; a KeyError names it when the case has none (or two)."""
    hits = [e for e in CASE if e["where"] == where]
    if len(hits) != 1:
        raise KeyError(f"{CASE_FILE}: {len(hits)} entries with where = {where!r}")
    return hits[0]


def both(xs):
    """The inputs as given and reversed (two different orders for two or more unequal values)."""
    xs = list(xs)
    assert len(set(map(repr, xs))) > 1, f"the inputs {xs} are not unequal"
    return [xs, xs[::-1]]
