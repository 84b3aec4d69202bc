# uxel_fill_2: double-height fill, 2 site(s) of 0.48 um.
from uxel.frame import fill_cell

fill_cell(CELL, 2, OUT)  # noqa: F821 (CELL, OUT from the runner)
