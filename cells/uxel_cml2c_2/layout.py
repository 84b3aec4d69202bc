# uxel_cml2c_2: CML-to-CMOS converter, output stage sized like sg13g2_buf_2 (see uxel/cml2c.py).
from uxel.cml2c import layout

layout(CELL, OUT)  # noqa: F821 (CELL, OUT from the runner)
