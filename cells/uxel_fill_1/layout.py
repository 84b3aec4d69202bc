# uxel_fill_1: double-height fill, 1 site(s) of 0.48 um.
from uxel.frame import fill_cell

fill_cell(CELL, 1, OUT)  # noqa: F821 (CELL, OUT from the runner)
