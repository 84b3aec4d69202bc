# uxel_fill_4: double-height fill, 4 site(s) of 0.48 um.
from uxel.frame import fill_cell

fill_cell(CELL, 4, OUT)  # noqa: F821 (CELL, OUT from the runner)
