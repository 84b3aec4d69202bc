# uxel_c2cml_4: CMOS A -> CML Z, 400 uA tail, 900 ohm rppd loads; one inverter makes the complement of A.
from uxel.c2cml import c2cml

c2cml(CELL, n=4, r_load=900.0, w_res=0.8, out=OUT)  # noqa: F821 (CELL, OUT from the runner)
