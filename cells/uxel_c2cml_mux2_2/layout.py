# uxel_c2cml_mux2_2: 2:1 selector from CMOS S, A0, A1 to CML Z (stacked merged current switch), 200 uA tail,
# 1800 ohm rppd loads; one inverter per CMOS input makes its complement.
from uxel.c2cml import c2cml_mux2

c2cml_mux2(CELL, n=2, r_load=1800.0, w_res=0.5, out=OUT)  # noqa: F821 (CELL, OUT from the runner)
