# uxel_c2cml_1: CMOS A -> CML Z, 100 uA tail, 3600 ohm rppd loads; one inverter makes the complement of A.
from uxel.c2cml import c2cml

c2cml(CELL, n=1, r_load=3600.0, w_res=0.5, out=OUT)  # noqa: F821 (CELL, OUT from the runner)
