# uxel_c2cml_2: CMOS A -> CML Z, 200 uA tail, 1800 ohm rppd loads; one inverter makes the complement of A.
from uxel.c2cml import c2cml

c2cml(CELL, n=2, r_load=1800.0, w_res=0.5, out=OUT)  # noqa: F821 (CELL, OUT from the runner)
