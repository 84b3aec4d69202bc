# The front-end study's winner (not yet a cell)

`fd_latch.sch` is the xschem schematic that `python3 bench/cml2c_study.py winner` writes for the winner of the
front-end study. `fd_latch.spice` is its xschem netlist (LVS form). The study and its table are in
"uxel_cml2c: sizing study against the 45-corner sweep", section "Session 7 (2026-12-17): a stricter 45-corner bench,
and front ends compared before layout". `tests/test_cml2c_study.py` checks two things. The schematic netlists to exactly
the devices that the study simulated. A deck and crossing code written in the test re-measure the winner's tt delay
and current within 3 %.

## Why this one, and where it loses

It is today's fully differential core, resized by the study's seeded search:
- tail 26 fingers instead of 22;
- pair 8 fingers instead of 10;
- two cross-coupled PMOS fingers instead of one;
- a latch PMOS of 0.64 um;
- first inverters of 0.44/0.53 um.

It wins by the study's rule: the most corners at S = 150 mV with the node capacitors x1.5. The count is still far
from the target, and it keeps no more headroom at 1.08 V than today's core.

At S = 300 mV with the capacitors x1 it fails only the three ss 1.08 V corners, as today's core does. There the
PMOS diode loads take VSG(p) from VDD while the input pair's tail sits VGS(n) below VDD. That leaves the pair
VGS(n) - VSG(p) of drain-source voltage, about zero or below at ss, -40 C (page block: 0.641 + 0.675 V at 10 uA
against 1.08 V).

Against the other candidates:
- It wins on small inputs because its larger tail steers more current through a pair that is no wider. The gain
  stages of A' and A2, which should have helped, cost more speed on their 8-11 fF nodes than they gave in swing.
  A's PMOS stage, gated by at most about 0.5 V, conducts too little except at the fast and hot corners.
- It loses to D (source followers and a PMOS pair) on current and area: about 470 uA and 202 um2 against about
  750 uA and 308 um2. D also loses at ss 1.08 V at 300 mV, where its NMOS mirror does not pull O below 0.44 V.

What it would take is in the same study, section "Session 7", subsection "Not reached": a stage that moves the input's common
mode by an amount that grows with VDD and with device speed, which no candidate here does.
