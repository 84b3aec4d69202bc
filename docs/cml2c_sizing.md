# uxel_cml2c: sizing study against the 45-corner sweep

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

## Session 4 (2026-12-16): what an output stage of the kit's size can do, and other front ends

### The kit's own buffers under the same criterion

`bench/pvt45_cml2c.py sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4` drives each kit buffer rail to rail (30 ps
edges, the sweep's bits) into 20 fF and judges it like a converter:

| kit cell | corners passing | failures |
|---|---|---|
| sg13g2_buf_1 | 39 of 45 | ss and fs at 1.08 V, every temperature: duty 43.2-44.5 % |
| sg13g2_buf_2 | 45 of 45 | |
| sg13g2_buf_4 | 45 of 45 | |

So an output stage of sg13g2_buf_1's size, given a perfect CMOS input, already misses the duty window at six
corners at 20 fF and 5 Gb/s. uxel_cml2c_1 keeps buf_1's output stage (the issue asks for it), so its front end
would have to pre-distort to reach 45 of 45. That makes the target one for _2 and _4.

### Other front ends, before layout

These runs used schematic netlists with lumped capacitors on the internal nodes (X/Y 3-4 fF, O 3.5 fF, W 3 fF,
T 3 fF, O1 1.5 fF; "caps x1.5" scales all of them). The same criterion and corners were used. As a check, the
committed core drawn this way passes 40 of 45 without the capacitors and 38 of 45 with them; after Magic
extraction it passes 31. Runs marked "20 corners" used only -40/125 C and 1.08/1.32 V.

| front end | output stage | corners passing |
|---|---|---|
| committed core | buf_2's two stages (0.64/1.0, 1.48/2.24 um) | 32 of 45 |
| same, NMOS output mirror 5 fingers against 4 | same | 4 of 45 (duty 37-44 % everywhere) |
| same, NMOS output mirror 6 against 4 | same | 0 of 45 |
| same, mirrors at L = 0.2 um | same | 31 of 45 |
| same, PMOS cross-coupled pair (1 finger) across X/Y | same | 35 of 45 |
| same, keep-alive sinks of 1/2/4 tail fingers on X and Y | same | 29 / 27 / 18 of 45 |
| same, 12 or 24 kOhm from X and Y to VDD | buf_1 | 14 / 15 of 20 corners |
| same, feedback resistor 4/8/16 kOhm around the first inverter | buf_1 | 0 / 1 / 8 of 20 corners |
| PMOS triode loads (gate at VSS), plain PMOS/NMOS output devices | buf_1 | 2-12 of 20 corners |
| folded: PMOS sources into NMOS diode loads | buf_1 | 2-5 of 20 corners |
| fully differential: two mirrored outputs O/OB, a cross-coupled latch (0.3/0.42 um) on O1/O1B | buf_2's output | 38 of 45 |
| same, plus PMOS cross-coupled pair, tail 18 | same | 42 of 45 |
| same, tail 22 | same | 43 of 45 (ss 1.08 V at -40 and 25 C: duty 55-57 %) |
| same, tail 22, caps x2 | same | 38 of 45 |
| candidate "D": same, tail 22, NMOS mirror fingers 1.2 um, first inverters 0.8/1.4 um, latch 0.2/0.3 um, no load on O1B but the latch, caps x1.5 | buf_2's output on O1 | 44 of 45 (ss 1.08 V -40 C: eye) |
| candidate D with a copy of the output stage on O1B, caps x1.5 / x2 | same | 43 / 42 of 45 |
| candidate D without the PMOS cross-coupled pair, caps x1.5 | same | 40 of 45 |
| candidate D with an 18-finger tail, caps x1.5 | same | 40 of 45 |
| uxel_cml2c_2's core and first inverter (tail 18, 2 x 0.37/1.0 um), caps x1 / x1.5 / x2 | same | 33 / 28 / 26 of 45 |

What these runs show:
- The committed core has two weak points:
  - O settles where the pull-up and pull-down currents balance, not at a rail. One extra finger in the NMOS
    output mirror moves the duty cycle from about 57 % to about 40 %.
  - Its pull-down takes one more mirror than its pull-up. At low VDD that makes it late (55-62 %).
- The DC point at ss, 1.08 V, -40 C shows the pair steering properly: 145 uA against 7.4 uA. The failure is in
  the transitions.
- The fully differential core has two symmetric paths, and the latch averages them. Candidate D keeps 42-44 of
  45 with 1.5 to 2 times the capacitors, where uxel_cml2c_2's core drops to 26-28. Extracted, uxel_cml2c_2
  passes 31, so the real parasitics sit near "caps x1.2". That makes D the best front end found. Before
  layout, at caps x1.5: 235 ps at tt (duty 50.1 %), 316 ps and 52.3 % duty at the flow's ss corner.
- Its cost: twice the mirrors, two cross-coupled PMOS, two more inverters, a 22-finger tail instead of 14, and
  a new layout. In the layout, X/Y and O/OB each have to cross between the two halves of the cell. It still fails ss at
  1.08 V. Because it did not reach 45 before layout, it was not drawn.

### uxel_cml2c_2 joins the library; uxel_cml2c_cmp_1 stays out

- uxel_cml2c_2 now has its own core: an 18-finger tail (241 uA at tt, 25 C, from the 50 uA reference;
  uxel.cml2c.CELLS[...]["core"]) and a first inverter of 2 x 0.37/1.0 um. It is clean in every flow check,
  its family checks included. At the flow's ss corner its duty cycle is 50.1 % (tt 47.2 %). It passes 31 of
  45 corners in the sweep; the failures are ss at 1.08 V, and below 45 % at 125 C and 1.2/1.32 V. Other
  first stages, extracted, with an 18-finger tail unless noted:
  - 2 x 0.30/1.0 um: 15 of 45;
  - 2 x 0.37/1.2 um: 20 of 45;
  - 2 x 0.37/1.0 um with a 16-finger tail: 28 of 45.
- The same sizes on uxel_cml2c_4 (tail 18, first inverter 2 x 0.37/1.0 um) pass 17 of 45, against 19 for the
  committed cell, so _4 keeps its sizes.
- uxel_cml2c_cmp_1, extracted, 18-finger tail. Corners passing out of 45:

  | first inverter | third inverter | corners passing |
  |---|---|---|
  | 2 x 0.37/1.0 um | - | 14 |
  | 2 x 0.37/0.84 um | - | 20 |
  | 2 x 0.37/1.0 um (20-finger tail) | - | 16 |
  | 2 x 0.37/1.0 um | 0.55/1.0 um | 12 |
  | 2 x 0.55/1.0 um | 0.55/1.0 um | 17 |

  In the flow's own checks, the ss ZN delay at 20 fF was 412-436 ps, over the 400 ps promise, in each of
  three of these (first inverter 2 x 0.55/1.0 or 1.2 um, third inverter 0.55/1.0 or 0.37/0.84 um, tail 18
  or 22). Their ss duty cycle could not be measured, because pulses were lost.
- Driving ZN straight from O with an inverter of buf_1's output size loads O too much. Before layout, with
  caps x1.5, this passes 4 of 45 corners (ZN duty 33 % at tt).
- The fully differential core would give ZN a path of its own. Before layout (caps x2) it is slow: 279 ps at
  tt, and it loses pulses at the flow's ss corner. So it is no way out for cmp_1 either.
- The 18-finger tail was tried as the shared core. Extracted, it lifts uxel_cml2c_1 from 31 to 34 and
  uxel_cml2c_4 from 19 to 25 of the 45 sweep corners. It also breaks both cells' own ss promise in the flow:
  the duty cycle at ss is 68.7 % (_1) and 62.4 % (_4), against 50 +/- 8 %. Those two cells keep the 14-finger
  tail, and only _2 has the larger one.

### Candidate D, the netlist as simulated (caps x1.5; for the next layout)

```
.subckt uxel_cml2c_1 AP AN Z VBN VDD VSS
XT1 T VBN VSS VSS sg13_lv_nmos w=12.100u l=0.5u ng=22 m=1
XM1 X AP T VSS sg13_lv_nmos w=5.500u l=0.13u ng=10 m=1
XM2 Y AN T VSS sg13_lv_nmos w=5.500u l=0.13u ng=10 m=1
XP1 X X VDD VDD sg13_lv_pmos w=4.000u l=0.13u ng=4 m=1
XP2 Y Y VDD VDD sg13_lv_pmos w=4.000u l=0.13u ng=4 m=1
XP3 O X VDD VDD sg13_lv_pmos w=4.000u l=0.13u ng=4 m=1
XP4 W Y VDD VDD sg13_lv_pmos w=4.000u l=0.13u ng=4 m=1
XP5 OB Y VDD VDD sg13_lv_pmos w=4.000u l=0.13u ng=4 m=1
XP6 WB X VDD VDD sg13_lv_pmos w=4.000u l=0.13u ng=4 m=1
XN1 W W VSS VSS sg13_lv_nmos w=4.800u l=0.13u ng=4 m=1
XN2 O W VSS VSS sg13_lv_nmos w=4.800u l=0.13u ng=4 m=1
XN3 WB WB VSS VSS sg13_lv_nmos w=4.800u l=0.13u ng=4 m=1
XN4 OB WB VSS VSS sg13_lv_nmos w=4.800u l=0.13u ng=4 m=1
XI1N O1 O VSS VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
XI1P O1 O VDD VDD sg13_lv_pmos w=1.400u l=0.13u ng=1 m=1
XJ1N O1B OB VSS VSS sg13_lv_nmos w=0.800u l=0.13u ng=1 m=1
XJ1P O1B OB VDD VDD sg13_lv_pmos w=1.400u l=0.13u ng=1 m=1
XI2N Z O1 VSS VSS sg13_lv_nmos w=1.480u l=0.13u ng=2 m=1
XI2P Z O1 VDD VDD sg13_lv_pmos w=2.240u l=0.13u ng=2 m=1
XL1N O1B O1 VSS VSS sg13_lv_nmos w=0.200u l=0.13u ng=1 m=1
XL1P O1B O1 VDD VDD sg13_lv_pmos w=0.300u l=0.13u ng=1 m=1
XL2N O1 O1B VSS VSS sg13_lv_nmos w=0.200u l=0.13u ng=1 m=1
XL2P O1 O1B VDD VDD sg13_lv_pmos w=0.300u l=0.13u ng=1 m=1
CX X 0 6.0f
CY Y 0 6.0f
CO O 0 5.25f
COB OB 0 5.25f
CW W 0 4.5f
CWB WB 0 4.5f
CT T 0 4.5f
CO1 O1 0 3.0f
CO1B O1B 0 3.0f
XC1 X Y VDD VDD sg13_lv_pmos w=1.000u l=0.13u ng=1 m=1
XC2 Y X VDD VDD sg13_lv_pmos w=1.000u l=0.13u ng=1 m=1
.ends
```

## Session 5 (2026-12-16): candidate D drawn; every converter is now fully differential

`uxel.cml2c.layout` draws candidate D for all three drives (one core: tail 22, pair 10, band mirrors of
3 x 4 fingers + 1 cross-coupled finger, top-row mirrors 4 + 4 x 0.9 um, latch 0.3/0.45 um). Sizes before
layout (caps x1.5, `/tmp` harness): top-row mirror fingers 4 x 0.9 um give 44/45 as 4 x 1.2 um did
(the 1.2 um fingers do not fit under the top rail's tap); a latch NMOS of 0.2 um breaks Gat.d/M1.d in
the kit's PCell, 0.3/0.3 um gives 42, 0.3/0.45 um 44. `_4` needs a larger first stage (1.0/2.4 um total:
44/45; 0.8/1.4: 40, 1.2/2.1: 41, 1.4/2.0: 35).

### The layout lesson: which nets lie side by side

First drawing (O bus over both halves at L1, OB bus over both at the next level, 0.21 um apart): 37/45
after extraction. The extraction had 2.68 fF between O and OB, which swing in antiphase (Miller-doubled).
Deleting that one capacitor from the extracted netlist: 42/45. With the W/WB buses between O and OB,
O lay beside W and OB beside WB (both pairs in antiphase, 1.3-1.8 fF each): 38/45; deleting those two
capacitors: 42/45. The drawn fix puts each output mirror over its own half (C: N1/N2 over A, C': N3/N4
over B), so O is a bus over A only and OB over B only; W and WB change level in the gap so that O only
lies beside WB and OB only beside W (in phase); OB crosses A to J1 in Metal3. Result after extraction:

| cell | sweep corners (45) | before (session 4) |
|---|---|---|
| uxel_cml2c_1 | 40 | 31 |
| uxel_cml2c_2 | 42 | 31 |
| uxel_cml2c_4 | 39 | 19 |

Failures left: ss 1.08 V at every temperature for all three (edges lost or a closed eye), and a few
duty cycles of 44-45 % at fs/sf. sg13g2_buf_1 itself fails 6 corners (ss and fs at 1.08 V, duty),
so uxel_cml2c_1 stays short of 45 by construction.

### uxel_cml2c_cmp_1 stays out (again)

Drawn in the same core (J2 = O1B -> ZN at the left end of the inverter row, fed over a Metal2 jumper
along the band): DRC and LVS clean, but 31/45 in the sweep, and the flow's own check fails at ss: ZN duty
76.1 %, Z/ZN skew 78.9 ps (promise 30 ps). The long O1B jumper and J2's input make O1B much slower than
O1. The next attempt should put J2 next to J1 (a ZN pin in the middle of the row) instead of at the end.

### Tried after landing, not kept

- Deleting C1/C2 (the cross-coupled fingers) from the extracted `_2`: 39/45 (42 with them). They stay.
- The extracted `_2` with 4 more tail fingers (26): 42; with 4 fewer (18): 36; with 14-finger pairs: 42.
- Tail 26, band-mirror groups of 6 and I1/J1 PMOS 2 x 0.9 um: 45/45 before layout (caps x1.5), 44 at caps
  x2. Drawn and extracted: uxel_cml2c_1 34, _2 42, _4 40 (against 40/42/39 for the committed core). Wider A and B add
  W-WB coupling (2.5 fF, antiphase). Deleting it from the extraction gives 43; also deleting OB-WB gives 44.
  Not kept: same or fewer corners, more area and current.
- In every variant, the corner that still fails is ss 1.08 V -40 C. At the operating point (ss, 1.08 V, 25 C)
  the conducting side's pair drain sits 65 mV above the tail node (X 0.23 V, T 0.16 V): the pair is in
  triode there, and the PMOS diode loads take 0.85 V.

### uxel_cml2c_cmp_1, second drawing

J2 moved next to L1 (it takes O1B straight from L1's output bar; the ZN pin sits in the middle of the
inverter row), so the O1B jumper is short. DRC and LVS are clean, but it passes 29 of 45 corners. The cause is
upstream: at ss, 1.2 V, 25 C, ZN's delay ranges over 249-333 ps across the PRBS pattern and Z's over
273-319 ps. ZN follows OB, which reaches J1 over about 20 um of Metal3 and Metal2, while O is local to
I1. A complementary-output cell needs the OB half's first inverter next to the OB mirror, on the B side
of the cell. It has not been drawn.

Also before layout (cmp_1, caps x1.5): the top-row output mirror's ratio must stay 1:1. With 4 diode
fingers and 6 output fingers every corner fails on duty cycle (26-44 %); with 2 output fingers every
corner fails (duty 60-92 % or lost edges). Z and ZN fail differently in the same circuit because ZN sees
the complement of the PRBS pattern: O's rising and falling edges are not equally robust, and the
pattern decides which output meets the weaker one after a long run.

## Session 6 (2026-12-16): uxel_cml2c_cmp_1 drawn a third time, without a latch; the sweep on a whole PRBS-7 period

### Each half's inverters next to its own mirror output

The session-5 note named the cause of cmp_1's failures: OB reached J1 over about 20 um while O was local to I1.
`uxel.cml2c._cmp_inverters` now draws each half's inverters beside its own output mirror: A's (I1, I2 -> Z) over
the tail, left of A, as before; B's (J1, J2 -> ZN) right of B, drawn as A's and mirrored (x -> d_b - x, d_b on the
site grid so ZN's Metal2 access stays on track). O and OB now reach their first inverters over equal short
routes. uxel_cml2c_1/_2/_4 are byte-identical (LayoutDiff). Runs, each a Magic extraction through
`bench/pvt45_cml2c.py` (the 40-bit bench unless noted):

| cmp_1 variant | corners passing | flow check at ss (1.08 V, 125 C, 1010 at 5 Gb/s) |
|---|---|---|
| latch L1/L2 kept, closed across the cell in Metal3 (O1 line 1.9 um from the O1B line) | 27 of 45 | ZN no clean toggle, skew 80 ps |
| same, the 1.09 fF O1-O1B capacitor deleted from the extraction | 34 of 45 | - |
| same, first inverters 3 x 0.34/0.80 um | 21 of 45 | - |
| same, first inverters 3 x 0.40/0.70 um | 27 of 45 | - |
| latch devices deleted from the extraction (and the Metal3 lines) | 35 of 45 | - |
| no latch, drawn | 36 of 45 | Z duty 54.0 %, ZN 64.6 %, skew -64 ps |
| no latch, B's bus levels mirrored from A's (below) | 36 of 45 (whole PRBS-7) | ZN duty 63.4 % in the sweep |
| no latch, +0.64 fF from Y to VDD in the extraction (X carries 0.64 fF more wiring than Y) | 36 of 45 (whole PRBS-7) | unchanged |
| no latch, first inverters 2 x 0.30/0.80 um | - | Z duty 39.2 % (fails) |
| **no latch, first inverters 2 x 0.34/0.80 um (the cell)** | 9 failing of the 16 corners run (whole PRBS-7; run stopped for time) | Z 43.7 %, ZN 55.3 %, skew -20 ps (pass) |

What the runs say:
- Magic's extraction style has `sidehalo 8`: two Metal3 lines 1.5-3.3 um apart over 20 um still couple by
  0.9-1.2 fF. Moving the O1 line from 1.9 to 3.3 um above the O1B line took the O1-O1B capacitor only from 1.09 to
  0.92 fF. A latch across the cell costs more than it gives, so cmp_1 has none (`"latch": None`).
- Without the latch each half keeps its own duty distortion: O and OB rise through one PMOS (P3, P5) and fall
  through a mirror (N2, N4). At ss, 1.08 V, 125 C a long 1010 run settles at 60.9 % (Z) and 61.2 % (ZN); the
  flow's 2 ns window still holds the start from rest (Z starts low, ZN high), hence 54.0 % against 64.6 %. A first
  inverter with a higher threshold (2 x 0.34/0.80 um against 2 x 0.40/0.70 um) trims that to 43.7 / 55.3 % (tt
  46.4 / 46.9 %), at the cost of duty cycles near 44 % at 125 C and 1.2-1.32 V in the sweep.
- B's Metal1 bus levels now mirror A's (over A: L1 O, L2 WB, L3 W; over B: L1 OB, L2 W, L3 WB, cmp_1 only; W and
  WB cross in the gap in Metal2). OB's antiphase neighbour capacitor (to WB) fell from 0.63 to 0.15 fF (O to W:
  0.31 fF), but the sweep did not move: the coupling was not the cause of ZN's extra distortion.
- Z and ZN are judged on complementary bits. With the 40-bit PRBS-7 stretch, inverting the bits swapped their
  failures exactly (tt 1.08 V 25 C, sf 1.08 V 25 C, ss 1.2 V 25 C, fs 1.08 V 25 C: "ZN: eye 0.33..0.92 V" became
  "Z: eye 0.31..0.92 V"). The stretch held more long runs of one polarity, so the sweep judged ZN harder than Z, and
  judged uxel_cml2c_1/_2/_4 (Z only) on the easier polarity. `bench/pvt45_cml2c.py` now runs one whole PRBS-7 period
  (127 bits, every 7-bit word but 0000000) after the 1010 preamble; docs/pvt45.md is regenerated on it.

## Session 7 (2026-12-17): a stricter 45-corner bench, and front ends compared before layout

### The bench is now the issue's criterion

`bench/pvt45_cml2c.py` judges every corner as the issue states it:
- 5 Gb/s, 20 fF, each input pin between VDD - S and VDD, with 50 ps edges;
- 8 settling bits, one whole PRBS-7 period, then 32 bits of 1010;
- every edge followed, every bit after the settling bits decoded right at its centre plus the median delay;
- every run of equal bits reaching 90 % of VDD (ones) or 10 % (zeros) between the output edges that start and end it;
- the final 1010's duty cycle within 50 +/- 5 %;
- the resistor corner following the MOS corner's NMOS letter (s: res_wcs, f: res_bcs, t: res_typ).

The eye at the bit centre (25/75 % of VDD) is gone: a run that reaches only 75 % now fails. The bench runs on an
extraction or, with `--netlist`, on any netlist holding the cell's subckt. `tests/test_pvt45_bench.py` draws its own
waves and puts each term just past and just inside its limit: 89.9/90.1 % and 10.1/9.9 %, duty 54.95/55.05 % and
45.05/44.95 %, a bit 0.6 bit late, a missing and a surplus edge, ZN on the complement, and empty, flat, NaN and
truncated waves. A deck and measuring code of the tests' own (tests/indep.py, sharing nothing with the bench)
re-measure uxel_cml2c_2's extraction at one corner the report passes (tt 1.20 V 25 C) and one it fails (tt 1.08 V
-40 C): worst delay, run levels, duty cycle and verdict. They also re-measure the study winner's tt delay, current
and verdict, and check each current of the headroom table below by an operating point.

The committed converters under it, from their Magic extractions at S = 300 mV (docs/pvt45.md, with its commit and
command): uxel_cml2c_1 27, uxel_cml2c_2 38, uxel_cml2c_4 37 and uxel_cml2c_cmp_1 22 of 45; the kit's sg13g2_buf_1 39, buf_2 and buf_4 45, driven rail to rail with the same bits (commit 463e167, `python3 bench/pvt45_cml2c.py uxel_cml2c_1 uxel_cml2c_2 uxel_cml2c_4 uxel_cml2c_cmp_1 sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 --report docs/pvt45.json`, 2026-12-17). Under the old criterion the same cells passed 36, 40, 38 and 26. The corners lost are those where a run
stops short of 90/10 % of VDD, mostly at 1.08 V and at ss 1.2 V. uxel_cml2c_1 loses the most (36 to 27): its
output stage is sg13g2_buf_1's size, and buf_1 itself, driven rail to rail, now fails 6 corners.

### Why 1.08 V at ss is hard: the headroom arithmetic

The page block below gives |VGS| of one 1/0.13 um device at 10 and 50 uA, per corner (`bench/cml2c_study.py vth`). At
ss, -40 C an NMOS needs 0.64 V and a PMOS 0.68 V at 10 uA: together 1.32 V, more than the 1.08 V supply. The input
sits at VDD, so an NMOS pair's tail node sits one VGS below VDD (0.3-0.45 V at ss, 1.08 V). Any load that needs a
VSG of its own (a PMOS diode, a PMOS common-source stage gated from the pair's drain) then leaves the pair's drain
below its gate by more than a threshold, or below its own source. Every candidate below meets this wall in one form:
- a PMOS diode load on the input pair (today's core, C) leaves the pair with VGS(n) - VSG(p) of drain-source
  voltage. This is negative at ss -40 C and at fs.
- a resistor load (A, A', E) can drop at most VGS(n) minus the pair's saturation voltage, about 0.5 V at ss, -40 C.
  A PMOS gated by that node then has at most that VSG: 0.5 V, below its 10 uA point (0.68 V). The PMOS stage of A
  conducts a few uA there.
- a source follower (B, D, F) shifts the input by a VGS that grows at ss and shrinks at ff, the opposite of what
  the next stage needs. After it, the input common mode runs from 0.25 V (ss, 1.08 V, -40 C) to 0.8 V (ff, 1.32 V).
  A complementary amplifier (B) or a PMOS pair (D, F) gets a tail headroom of S/2 + VGS(n) - VSG(p). That is
  about zero at fs.

### The candidates

Each is a schematic netlist of the kit's devices and a lumped capacitor on every node, at the role values from
uxel_cml2c_2's extraction (the page block gives them), x1 and x1.5. The output stage is the same one inverter of
sg13g2_buf_2's size in all of them. Their generators and docstrings are in `bench/cml2c_study.py`:
- A (rcml_pmos): an rppd-loaded CML gain stage from VDD. PMOS common-source devices at VDD are gated by its outputs:
  one pulls O up, the other feeds an NMOS diode whose mirror pulls O down.
- A' (rcml_ota) and A2 (rcml_fd): the gain stage's loads hang under one shared resistor RC. This is an I x RC shift
  that follows no supply. A' follows it with an NMOS pair and a PMOS mirror; A2 with today's fully differential core.
- B (shift_cda): NMOS source followers, then a complementary self-biased (Bazes) amplifier.
- C (fd_latch): today's fully differential core with its latch. Its reference row (today) is uxel_cml2c_2's own
  sizes, and a test checks that this row is uxel_cml2c_2 device by device.
- D (shift_ota): NMOS source followers, then a PMOS pair (tail mirrored from VBN) with an NMOS mirror load.
- E (rcml_cda): the RC-shifted gain stage, then the Bazes amplifier.
- F (shift_tia): NMOS source followers and a PMOS pair whose tail is steered into two shunt-feedback inverters.
  Each inverter input then sits at that inverter's own switching point.

Each was sized by a seeded search of 24 runs: the hand-picked base, 15 uniform draws, then 8 steps that each nudge
two sizes of the best so far. The search ran on the eight screen corners at S = 150 mV, caps x1.5. The best of
each then ran at all 45 corners at S = 150 and 300 mV, caps x1 and x1.5.

### What the runs say

Corner counts are out of 45; figures are at S = 300 mV, caps x1.5 unless stated. The runs are those in the block
below.
- C, today's core (the reference row):
  - 9 corners at S = 150 mV x1.5, 19 at x1; 33 at 300 mV x1.5, 42 at x1;
  - 262 ps and 718 uA at tt.
  - At 300 mV x1 it fails only ss at 1.08 V. At 150 mV it misses edges at every 1.08 V corner and at tt and ss 1.2 V.
    Its pair, with 336 uA in 10 fingers, does not steer fully on 150 mV.
- C, the search's best (the winner):
  - 14 corners at 150 mV x1.5, 25 at x1; 30 at 300 mV x1.5, 42 at x1;
  - 280 ps, 746 uA and 308 um2.
  - It has more tail (26 fingers) on a narrower pair (8), and two cross-coupled PMOS fingers. Its misses at 300 mV x1
    are again the three ss 1.08 V corners.
- D (source followers, then a PMOS pair with an NMOS mirror load):
  - 4 corners at 150 mV x1.5, 13 at x1; 30 at 300 mV x1.5, 39 at x1;
  - 230 ps, 466 uA and 202 um2: the fastest and smallest of those that work at 300 mV.
  - At 300 mV x1 it misses ss 1.08 V, where its NMOS mirror leaves the zeros at 0.44-0.48 V, and sf 1.08 V (duty
    59-60 %). At 150 mV the follower-shifted pair is over-driven and does not steer.
- A' (gain stage with the RC shift, then an NMOS pair with a PMOS mirror):
  - 6 corners at 150 mV x1.5, 15 at 300 mV; 243 ps, 416 uA.
  - It passes only at ff and sf, 1.32 V. At 150 mV x1.5 it misses edges at 23 corners, isolated ones stop short at 7,
    and the duty drifts outside 45-55 % at 9. O's low level is the second pair's tail node, not VSS (0.44 V at sf,
    1.32 V, 125 C in the base sizing).
- A (gain stage from VDD, then PMOS common-source devices at VDD):
  - 7 corners at 150 mV x1.5, 1 at 300 mV; 384 uA.
  - It passes only at the fast and hot corners. Elsewhere the PMOS, gated by at most about 0.5 V, conducts too little
    to turn the NMOS mirror on and off in a bit.
- A2 (the gain stage, then today's core):
  - 3 corners at 150 mV x1.5 and 14 at x1; 4 at 300 mV x1.5 and 14 at x1;
  - 586 uA and 398 um2, with edges missed at tt.
  - Ahead of today's core, the gain stage costs more speed on its 8-11 fF nodes than its swing gives. Its misses are
    all missed edges: at every 1.08 V and 1.2 V corner but ff, and at every ss corner.
- B (source followers, then a complementary self-biased amplifier): 1 corner at 150 mV x1.5, 2 at 300 mV. The shifted
  common mode (0.25-0.8 V) keeps the amplifier off its balance point, so edges are missed.
- E (the RC-shifted gain stage, then the same amplifier): 0 corners at any condition. The gain stage's output common
  mode (0.7-0.8 of VDD) leaves the amplifier's PMOS half off.
- F (source followers, a PMOS pair and shunt-feedback inverters): 0 corners at 150 mV, 1 at 300 mV. The pair's
  ±0.13 V input steers too little current for the feedback resistors to swing the inverters' outputs.

The searches themselves found little: most of the 24 runs per candidate pass 0 or 1 of the 8 screen corners.

### Not reached

No candidate reaches the targets before layout. The winner by the stated rule (fd_latch, the search's best sizing of
today's core) misses all four:
- corners at S = 150 mV, caps x1.5: 14 of 45, against 45;
- tt delay at 300 mV: 279.5 ps, against 130 ps;
- tt current: 746.4 uA, against 400 uA;
- area estimate: 307.6 um2, against 200 um2.

The four misses are rows of `make unmet` (frontend_corners, frontend_tt_delay, frontend_current, frontend_area),
read from `docs/cml2c_study.json`. Its schematic and netlist are in `bench/cml2c_frontend/`, with the rationale
beside them.

Two limits shape any front end here:
- Speed. At x1.5 a node of a mirror or a gain stage holds 8-11 fF of wiring before any gate. A 5 Gb/s bit needs a
  time constant of about 40 ps, so such a node needs R <= about 1.6 kohm (a CML stage: 300 uA for a 0.5 V swing) or
  about 150 uA of slew current per node.
- Headroom. The fast fix for small inputs is a gain stage first, and the headroom above says that its output can
  move at most about 0.5 V below VDD at ss, -40 C. Neither a PMOS nor a second NMOS pair fully switches on that
  without a second shift.

What was not tried:
- AC coupling: a coupling capacitor with a self-biased inverter. It does not hold a DC input, which the Verilog
  model and every library user assume.
- A clocked sense amplifier: the cell has no clock.

### The study's figures

These figures predate the 45-corner bench's steady-state duty reading: they read the final 1010's duty cycle from
its third bit on, start-up included. On the converters' extractions the two readings differ by -0.5 to +0.6
points; the study was not run again.

<!-- cml2c_study: begin -->

Written by `bench/cml2c_study.py` from `docs/cml2c_study.json` (commit 37ccd12); do not edit between the markers. Each candidate is a schematic netlist of the kit's devices plus one lumped capacitor on every internal node, judged by `bench/pvt45_cml2c.py`'s criterion (its docstring: 45 corners, 5 Gb/s, 20 fF, every run to 90/10 % of VDD, every bit decoded, duty 50 +/- 5 % on a final 1010, 50 ps input edges, resistor corner by the NMOS letter). Output stage of every candidate: one inverter of sg13g2_buf_2's output size (4 x 0.37/0.56 um).

Node capacitors (x1), from the Magic extraction of uxel_cml2c_2 (every capacitor touching the net, summed; of two symmetric nets the larger); a candidate's node takes the value of its role:

| role | nets in uxel_cml2c_2 | x1 (fF) |
|---|---|---|
| a pair's drain / diode-load node | X, Y | 5.06 |
| an NMOS mirror's gate node | W, WB | 6.81 |
| between two inverters | O1, O1B | 3.26 |
| a high-impedance node driving a first inverter | O, OB | 5.43 |
| a tail node | T | 7.55 |
| the output pin | Z | 0.95 |

Headroom arithmetic: |VGS| of a 1/0.13 um device at 10 and 50 uA (|VDS| 0.6 V), from `python3 bench/cml2c_study.py vth` (commit 98247bd, 2026-12-17):

| MOS corner | temp (C) | NMOS VGS 10 / 50 uA (V) | PMOS VSG 10 / 50 uA (V) | NMOS VGS + PMOS VSG at 10 uA (V) |
|---|---|---|---|---|
| ss | -40 | 0.641 / 0.798 | 0.675 / 0.888 | 1.316 |
| ss | 125 | 0.551 / 0.743 | 0.593 / 0.855 | 1.144 |
| sf | -40 | 0.613 / 0.772 | 0.572 / 0.778 | 1.185 |
| fs | -40 | 0.555 / 0.714 | 0.640 / 0.852 | 1.195 |
| tt | 25 | 0.548 / 0.716 | 0.576 / 0.804 | 1.124 |
| sf | 125 | 0.519 / 0.711 | 0.477 / 0.727 | 0.996 |
| fs | 125 | 0.456 / 0.647 | 0.554 / 0.812 | 1.010 |
| ff | -40 | 0.525 / 0.683 | 0.538 / 0.741 | 1.063 |
| ff | 125 | 0.425 / 0.616 | 0.440 / 0.684 | 0.865 |

Area estimate: the devices' drawn area (contacted pitch, pads, rppd heads) times 2.761, uxel_cml2c_2's layout area over its own devices' drawn area.

Searches (S = 150 mV, caps x1.5, on the screen corners ss 1.08 V -40 C, ss 1.08 V 125 C, sf 1.08 V -40 C, fs 1.08 V 125 C, fs 1.08 V -40 C, sf 1.32 V 125 C, ff 1.32 V 125 C, tt 1.20 V 25 C):

| candidate | seed | runs | best draw | screen corners passed | its tt delay at 150 mV (ps) | run |
|---|---|---|---|---|---|---|
| fd_latch | 20 | 24 | 17 | 2 of 8 | edges missed | 2026-12-17, commit not recorded (a working tree before c37e876) |
| rcml_cda | 20 | 24 | 18 | 0 of 8 | edges missed | 2026-12-17, commit not recorded (a working tree before c37e876) |
| rcml_fd | 22 | 24 | 20 | 1 of 8 | edges missed | 2026-12-17, commit not recorded (a working tree before c37e876) |
| rcml_ota | 17 | 24 | 20 | 2 of 8 | edges missed | 2026-12-17, commit not recorded (a working tree before c37e876) |
| rcml_pmos | 17 | 24 | 22 | 2 of 8 | edges missed | b60955e-dirty 2026-12-17 |
| shift_cda | 18 | 24 | 8 | 1 of 8 | edges missed | 2026-12-17, commit not recorded (a working tree before c37e876) |
| shift_ota | 19 | 24 | 21 | 0 of 8 | edges missed | 2026-12-17, commit not recorded (a working tree before c37e876) |
| shift_tia | 21 | 24 | 9 | 0 of 8 | edges missed | c37e876-dirty 2026-12-17 |

The full run of each search's best sizing (label best), made separately, fails exactly the screen corners that its search run failed (tests/test_cml2c_study.py compares them).

Full criterion, 45 corners each (corners passed); tt delay (worst edge, tt 1.20 V 25 C) and supply current (tt, 5 Gb/s, the cell's own VDD) at S = 300 mV, caps x1.5:

| candidate | sizing | S=150 mV x1 | S=150 mV x1.5 | S=300 mV x1 | S=300 mV x1.5 | tt delay (ps) | tt current (uA) | devices | area est. (um2) | run |
|---|---|---|---|---|---|---|---|---|---|---|
| C: today's fully differential core (PMOS diode loads, three mirrors a side, cross-coupled PMOS), latch on O1/O1B | best | 25 | 14 | 42 | 30 | 279.5 | 746.4 | 25 | 307.6 | 463e167 2026-12-17 |
| C: today's fully differential core (PMOS diode loads, three mirrors a side, cross-coupled PMOS), latch on O1/O1B | today | 19 | 9 | 42 | 33 | 262.4 | 718.0 | 25 | 297.6 | 463e167 2026-12-17 |
| E: CML gain stage with the RC shift, then a complementary self-biased amplifier | best | 0 | 0 | 0 | 0 | edges missed | 212.0 | 16 | 262.9 | 463e167 2026-12-17 |
| A2: CML gain stage (rppd loads under a shared resistor RC: a fixed I x RC shift), then C's core | best | 14 | 3 | 14 | 4 | edges missed | 585.8 | 31 | 397.6 | 463e167 2026-12-17 |
| A': CML gain stage with the RC shift, then an NMOS pair with a PMOS mirror load | best | 7 | 6 | 16 | 15 | 243.1 | 416.2 | 15 | 262.4 | 463e167 2026-12-17 |
| A: CML gain stage (rppd loads from VDD), then PMOS common-source devices at VDD with an NMOS mirror | best | 7 | 7 | 0 | 1 | edges missed | 383.8 | 13 | 255.4 | 463e167 2026-12-17 |
| B: NMOS source-follower shift (VGS), then a complementary self-biased amplifier | best | 3 | 1 | 5 | 2 | edges missed | 245.5 | 14 | 171.0 | 463e167 2026-12-17 |
| D: NMOS source-follower shift, then a PMOS pair (tail mirrored from VBN) with an NMOS mirror load | best | 13 | 4 | 39 | 30 | 230.4 | 466.4 | 15 | 202.2 | 463e167 2026-12-17 |
| F: NMOS source-follower shift, PMOS pair steering into two shunt-feedback inverters | best | 0 | 0 | 1 | 1 | edges missed | 378.5 | 21 | 277.2 | 463e167 2026-12-17 |

Winner by the rule of `rank()` (corners at S = 150 mV x1.5, then at 300 mV x1.5, then at 150 mV x1, then the tt delay): **fd_latch best**, sizes `{"group": 4, "group_n": 4, "i1n": 0.44, "i1p": 0.53, "latch": 0.64, "pair": 8, "tail": 26, "xc": 2}`; its schematic is bench/cml2c_frontend/fd_latch.sch.

<!-- cml2c_study: end -->
