# uxel_fill_8: double-height fill, 8 site(s) of 0.48 um.
from uxel.frame import fill_cell

fill_cell(CELL, 8, OUT)  # noqa: F821 (CELL, OUT from the runner)
