# uxel_cml2c_cmp_1: CML-to-CMOS converter with complementary outputs Z and ZN (see uxel/cml2c.py).
from uxel.cml2c import layout

layout(CELL, OUT)  # noqa: F821 (CELL, OUT from the runner)
