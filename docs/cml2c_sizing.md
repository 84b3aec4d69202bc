# uxel_cml2c: sizing study against the 45-corner sweep (issue 4)

Run of 2026-12-16 with `bench/pvt45_cml2c.py`'s criterion (5 Gb/s, 300 mV peak differential, 20 fF, every edge
right, eye within 25/75 % of VDD, duty 50 +/- 5 %) on Magic extractions of uxel_cml2c_1 drawn by
`uxel.cml2c.layout` with the sizes changed below (nothing else changed; the cells in `cells/` keep the base sizes).

| variant | change from the base (tail 14, pair 10, PMOS mirrors 4+4 x 1.0 um, NMOS mirror 4+4 x 0.9 um) | corners passing |
|---|---|---|
| base | none (the committed cell) | 31 of 45 |
| A | pair 12, PMOS mirrors 6+6 x 1.2 um, NMOS mirror 6+6 | 9 of 45 |
| B | pair 12, tail 12, PMOS and NMOS mirrors 6+6 | 3 of 45 |
| C | tail 18, PMOS fingers 1.2 um | 31 of 45 |
| D | tail 18 | 34 of 45 |
| E | tail 24 | 31 of 45 |
| F | tail 24, NMOS mirror 4 (diode) + 6 (output) | 31 of 45 |
| G | tail 18, first inverter 2 x 0.37 / 0.84 um | 33 of 45 |
| H | tail 18, NMOS mirror fingers 0.6 um | 28 of 45 |
| K | tail 18, NMOS mirror fingers 0.6 um, first inverter 2 x 0.37 / 0.84 um | 33 of 45 |

What the runs say:
- At ss, 1.08 V every variant misses edges (or, with more current, keeps a 63-77 % duty cycle). The DC point
  of the base at ss/1.08 V/25 C with the input at 300 mV: tail node 0.21 V, the conducting side's diode node
  0.27 V (the PMOS diode drops 0.81 V), so the pair's on device has 60 mV across it. Tail 18 lowers that node to
  0.25 V and the tail node to 0.18 V.
- Larger mirrors (A, B) give headroom but cost far more speed than they give: every ss corner misses edges.
- The remaining failures are duty cycle, and they go both ways: 55-62 % at 1.08 V (Z high too long) and
  42-45 % at fs or ff, 1.32 V, 125 C. The spread (about 15 points in D) is wider than the 10-point window, so
  trimming the first inverter's threshold (G, K) moves failures from one end to the other.
- Conclusion: this topology (pair, PMOS diode loads, three mirrors, two inverters) does not reach all 45 corners
  by sizing. The committed cells keep the base sizes: variant D's three more corners cost 29 % more tail
  current and 3.5 um of width.

The two cells kept out of `cells/`, drawn by the same generator (`uxel.cml2c.CELLS`), same sweep:

| cell | core | corners passing | at ss, 1.08 V, 125 C (the flow's ss corner) |
|---|---|---|---|
| uxel_cml2c_2 | base | 31 of 45 | duty 65.6 %, eye 0.52..0.67 V |
| uxel_cml2c_2, first inverter 0.55 / 1.0 um | base | 29 of 45 | 24 of 28 edges missed |
| uxel_cml2c_2 | tail 18 | 37 of 45 | duty 62.1 %, eye 0.37..0.88 V |
| uxel_cml2c_cmp_1 | tail 18 | 21 of 45 | Z 27, ZN 25 of 28 edges missed |

Each still breaks the datasheet's own ss promise (duty 50 +/- 8 %), so neither joins the library.
