# Uxel

Open level-crossing cells for IHP SG13G2: a CMOS block built on `sg13g2_stdcell` talks to a
current-mode (CML) data path, with the cells placed by OpenROAD in ordinary rows.

## Two commands (fresh machine of the `chip` kind, kit in `$PDK_ROOT`)

```
make          # installs the Python packages it lacks, builds every cell and view, signs each one off, prints the unmet list
make test     # rebuilds every cell from source and runs every check and damaged copy (pytest)
```

`.ci/run` runs `make test`. Everything built goes to `build/` (ignored by git). `UXEL_CELLS="a b"` narrows
a run on your own machine to some cells: it says so on stderr and in the test summary, a name that is not a
cell stops it, and under CI (`CI` set) the suite refuses to start with it.

## What is not met yet: `make unmet`

Every figure Uxel promises lives in a spec file: `cells/<cell>/spec.toml` (each cell's promises),
`block/constraints.toml` (the block's clock, port delays, driving cell and load, its fanout, transition and
capacitance limits, its derates, the OpenRCX ruleset of each timed corner, and its setup and hold slack) and
`targets.toml` (the library's targets and the cells and reports it promises but has not built yet: the HBT ECL
blocks, the receiver's offset on a converter's input pair, the converters' 45-corner sweep, the front-end study's winner before
layout). `make unmet`
(`python3 -m uxel.unmet`) sets each against its latest measured figure of this tree, from `build/` and from the
committed reports that scripts write (`docs/pvt45.json`, `docs/cml2c_study.json`, `docs/offset.md`,
`docs/cost.json`) and from the characterisation's `lib/between.json` (regenerated equal in CI), and prints one
line per miss:

```
UNMET <id>: <what> - target <value>, measured <value | not built | not measured> (<where measured>)
```

and last `unmet: N`. A figure with no measurement is unmet: in a clone with no `build/` the cells' figures and
the block's slack are listed as not measured. `make test` prints the list at its end, after the damaged-copies
table; `make release` (a tarball of the views in `build/release/`) refuses while the list holds a row.

A committed report counts only as a measurement of the tree it is read in. Its `[[report]]` row in
`targets.toml` lists, as git pathspecs, the files its figures depend on (the benches import the flow, so whole
folders: `uxel`, the cells they simulate; for `docs/cost.json` the whole tree). The report must name a commit
that git finds in this repository, with no uncommitted change (`-dirty`), and none of those files may differ
between that commit and the working tree (untracked files included; the report itself and the pages written
with it left out). Otherwise its rows are listed as not measured, with the figure it holds beside. As of this
commit none of the four committed reports counts: `docs/pvt45.json` names commit b162c7b, which is not in this
repository's history; `docs/cml2c_study.json` (its winner measured at 463e167) and `docs/cost.json` (65d7e65)
measured files that have changed since; `docs/offset.md` names no commit. Their rows were unmet on their
figures too, except the two cost rows, which these reports had counted as met. The kit's own files (models,
decks under the kit's root) are not in this repository and are not compared; a report stays counted across a
kit update.

The cost rows (`ci_cpu_per_cell`, `ci_wall_2core`) read first the suite's own last run:
`tests/conftest.py` writes `build/cost/tests.json` with the commit it ran on (`-dirty` when any file that is not
ignored had changed), whether it was the whole suite (no `UXEL_CELLS`, no file or test chosen, no test
deselected, every collected test run), its exit status, its CPU (this process and every child it waited for),
its wall seconds from start-up to the summary, the cores it could run on and the number of cells. A whole run
that passed, of this tree, measures both rows (the wall time only on the target's 2 cores), so the list that
`make test` prints at its end holds this run's cost. A narrowed, failed or dirty run does not, and then the
cost bench's committed report is read under the rule above.

A family check that measured its figures and found one outside its promise (the DCD check of uxel_cml2c_1 and
uxel_cml2c_2 at ss today: a steady-state duty cycle of about 63 % against 50 +/- 8 %) is such a row: the
datasheet says `FAIL: a promise not met`, `make` and `make test` go on and pass, and the row stays until the cell
meets it. A check that could not decide (a figure it could not read, a wave still settling, a tool that failed)
fails the run.

## What a cell is

`cells/<cell>/`: `<cell>.sch` (xschem 3.4, the source of truth), `layout.py` (klayout.db with the kit's
SG13_dev PCells, drawn on the Uxel frame), `<cell>.v` (Verilog model), `spec.toml` (what the datasheet promises).

`make cell CELL=x` leaves `build/x/x.gds` (top cell `x`) and `build/x/x.spice` (xschem netlist, subckt `x`).

Port order: a cell's subckt lists the ports of its Verilog model in the module header's order, then VDD, VSS
(as the kit's sg13g2_stdcell CDL lists its Verilog ports, then VDD VSS). xschem writes the ports in the order of
the pin symbols in the `.sch` file; LVS fails a netlist whose order differs.
`make check|drc|ring|lvs|pex|sim [CELL=x]` runs the checks (with more than one cell, the kit DRC runs once on all of
them); `python3 -m uxel.flow bench` prints CPU and wall seconds per cell per step.
Each cell's results are in `build/<cell>/status.json`; a failing check prints one line with where its report is.

## The frame (UxelDoubleSite, 0.48 x 7.56 um)

- Two kit rows: VSS Metal1 rails (0.44 um, Metal1 + Metal1.pin) on both outer edges, VDD on the centre rail.
- p-tap under both VSS rails across the full width, as in the kit's cells (a one-site cell too, as the kit's
  sg13g2_fill_1: see below).
- Wells, three variants, each checked in the abutment array:
  - full band: the kit's NWell of both rows (y 1.75..5.81, 0.24 um past the edges) with an n-tap under VDD
    (fill cells, so kit cells on both sides stay one well; cells whose PMOS sit in both rows); the fill cells
    also carry the kit's pSD over the PMOS band of both rows, edge to edge, as the kit's fill cells do;
  - top-row band: only the kit's MX-row NWell (y 3.39..5.81) with the n-tap under VDD, PMOS in the top row,
    the bottom row free for full-size NMOS, pairs and guard rings (converters with an inverter, bias cells);
    rppd loads sit wholly inside that well and their body terminal is VDD in the schematic;
  - none: NMOS-only CML cells.
- What a kit neighbour brings across the edge, measured on every cell of sg13g2_stdcell (`python3 -m
  uxel.kitedge` prints it): NWell up to 0.30 um past its boundary (sg13g2_dlhq_1, sg13g2_slgcp_1; most cells
  0.24), pSD over its PMOS up to 0.16 um (sg13g2_buf_2, _buf_8, _decap_4, _slgcp_1), its taps' pSD up to 0.30 um
  (sg13g2_ebufn_2, sg13g2_slgcp_1). Outside its own NWell a cell keeps P+Activ (guard rings) 0.54 um from its
  left/right edges (0.30 + NW.f 0.24) and N+Activ 0.61 um (0.30 + NW.d 0.31); a ring's pSD is then 0.51 um in,
  pSD.b (0.31) from a neighbour's. Our own NWell (0.24) and pSD (0.07 at the taps and fill bands) reach no
  further than the kit's do.
- A closed p+ guard ring (VSS) around each differential pair and its tail; its bottom side is the rail tap. In
  uxel_isteer4 one ring holds its whole steering tree (tail, park switch, both switch levels); its top side runs
  under the I0..I3 pins and carries a contact wherever the Metal1 around leaves room for one (three). Its
  generator measures LU.d1 (no point of the tie more than 6 um from a contact on it) itself: the kit's deck
  reported no LU.d1 marker on a copy of the cell with those three contacts removed, where the top side from
  x = 6.77 to 12.91 um lies further than 6 um from a contact. The flow's step `ring` checks every ring's closure
  (see Checks).
- VBN: a Metal2 pin on the track x = 1.44 um from the cell's left edge, inside the bottom row, never on a rail.
- Checked by the kit DRC alone, in an abutment array (the cell beside itself, beside its mirror, above itself
  (R0 and MX), and the kit's sg13g2_inv_1 beside it in both rows, below it and above it) and in a row with
  the kit's cells that come nearest its edges (below).
- Beside the kit's cells:
  - Every `make` runs the kit DRC on each cell in a row with the kit cells that come nearest to (or reach
    furthest past) their left or right edge on each layer, ties included: 14 cells (uxel/kitedge.py
    `neighbours`), each R0 and mirrored, as a pair over the cell's two rows (R0 below, MX above). The cell
    flipped (MX) beside such a pair is the same picture mirrored about its VDD rail. A marker names the kit
    cell beside it.
  - tests/test_kit_edges.py measures each cell a second way, with KLayout space checks written there: its
    P+Activ, N+Activ, NFET gates and pSD against the NWell and pSD that all 84 kit cells bring across an edge
    (NW.f, NW.d, pSD.b, pSD.d, pSD.j). Damaged copies 5 nm past each keep-out, on each side, fail both ways;
    copies at the limit pass.
  - tests/test_abut_kit.py builds the case c-abut-kit (five pairs, among them sg13g2_buf_2 on both sides of
    uxel_fill_1) and requires the errors it expects (none).
  - Every cell beside each of the 84 kit cells was run once with `bench/abut_sweep.py` (docs/abut_sweep.md
    names the run): clean. CI does not run it: one kit DRC run a cell, 4,743 s summed over the 21 runs of that
    run (893 s wall on 6 workers).
  - Not checked: two different kit cells in the two rows beside one Uxel cell (each row's neighbour is
    judged, in the second measurement, against all kit cells at once); kit cells placed above or below a
    Uxel cell other than sg13g2_inv_1.
- **uxel_fill_1 alone breaks pSD.k**, as the kit's own sg13g2_fill_1 alone does: its tap's pSD (0.62 x 0.36 um)
  is 0.22 um2, under 0.25. Beside any cell with a tap it joins that cell's pSD and is clean. A larger tap pSD
  comes within pSD.d (0.18 um) of the N+Activ that the kit's fill cells draw 0.16 um inside their edges; a
  fill without a tap leaves the taps of two kit neighbours under pSD.b apart, and sg13g2_fill_1's alone. The
  flow reports it (`UNMET`), and `make unmet` holds it as the row `uxel_fill_1_alone` (targets.toml kind
  `drc`, which lists the rules a cell breaks alone: any other rule still fails).

## Checks

- DRC: the kit's `run_drc.py --no_density`, full rule set, one KLayout thread, zero violations (alone and
  abutted). Two runs for all cells, side by side: one on every cell's abutment array plus a copy of the cell
  alone 20 um away, one on every cell's row with the kit's nearest cells (the kit cells shared by the rows);
  markers are split by place (a marker inside the cell counts for both; one inside a kit cell, or of no
  cell, fails every cell).
- Guard rings (`uxel/ring.py`, step `ring` of every cell that is not a fill): which devices a ring must hold is
  read from the circuit, the same way from the xschem netlist and from a connectivity extraction of the GDS
  (Activ, GatPoly, Cont, Metal1..3 and the .text labels; not the kit's LVS). A steering node is a net other
  than VDD and VSS on which two NMOS with different gates carry the current on to two different nets that are
  not VSS, and which a third NMOS (a tail, or the switch of the level below) also reaches, or which is a port
  (uxel_cmlpair_1's T); every NMOS on a steering node is a member: the pairs and their tail. Pass = as many
  steering nodes and member fingers in the layout as in the schematic (ng x m), and every member's gate in a
  hole of one polygon of p+ diffusion outside NWell (Activ AND pSD, NOT NWell, NOT GatPoly) that is on VSS. A side missing, or a
  cut anywhere in the ring, leaves no hole. Members today: the pair and tail of every converter and buffer
  (with the enable and select switches of uxel_c2cml_en_2 and uxel_c2cml_mux2_2), uxel_cmlpair_1's pair, and
  uxel_isteer4's tail, park switch and both switch levels; the bias cells, uxel_cmlload_1 and the fills have
  none. `tests/test_ring.py` cuts each ringed cell's ring (its top side removed; a gap of one contact pitch,
  0.36 um, in each side and in the rail tap; a 0.01 um thread left across a gap, which is still closed and
  passes), plants the case's fault in the frame's ring routine (`tests/faults/ring_top_side_dropped.patch`),
  and runs a two-pair layout drawn in the test (one ring cut, a gate line across one ring, one ring on a net
  other than VSS, a finger missing from the layout or a device from the schematic). It also holds uxel_isteer4's
  LU.d1 measure to its limit (a tie 5.98 um past its contact passes, 6.02 um fails, one such tie among three is
  the one named, and the built cell without its ring's top-side contacts fails).
- LVS: the kit's KLayout deck in deep mode against the xschem netlist; pass = the match message, equal pin
  names, and every Uxel cell's subckt in the netlist listing its ports in the published order (above). The
  deck pairs top-level pins by name, so alone it matches a netlist whose subckt line has two ports swapped;
  a layout carries no port order, so the order is held to the Verilog model's. A Verilog header not read (a
  bus, a port twice, a supply in it) or a netlist without the cell's subckt gives no verdict. The deck has no
  tolerance on MOS W and L or rppd l: one grid step (0.005 um) either way is a mismatch. Fill cells have no
  devices, which the deck cannot compare alone: they are compared in context, with the kit's sg13g2_inv_1
  beside them in both rows. `tests/test_lvs.py` swaps two ports on the subckt line of every cell (only the
  order check catches it), runs the case (uxel_c2cml_2's netlist with ZP and ZN swapped), plants the same swap
  in a copy of uxel_c2cml_2's schematic (`tests/faults/lvs_port_swap.patch`), moves W and L of a pair NMOS
  and l of a load rppd one grid step each way (the deck catches each), and tries without the deck every swap
  of two of each cell's ports, a rotation of three, and a port dropped, added or repeated.
- Extraction: Magic 8.3.629 with coupling capacitance (`ext2spice cthresh 0`). It is older than 8.3.679 and
  overestimates sidewall capacitance, so extracted delays lean slow.
- Simulation: ngspice 45 on the extraction at tt (mos_tt, res_typ, 1.2 V, 25 C) and ss (mos_ss, res_wcs,
  1.08 V, 125 C); outputs digitised (CML: sign of the differential voltage) and compared with the Verilog
  model in Icarus on the same vectors; CML outputs must reach the swing in spec.toml, driving a copy of a
  Uxel CML input. VBN comes from an ideal reference mirror stated in the bench (50 uA into a diode-connected
  sg13_lv_nmos 1.8/0.5 um; one tail unit of 2 x 1.8/0.5 um then carries 100 uA).
  The swing promise (`[swing] min_diff_mv`, the least differential level at the sample point of every bit) and
  the delay promise (`[delay] max_ps`, the slowest output edge) are judged on the figure to 1e-6 of its unit,
  not on the figure as shown (0.1 mV, 0.01 ps): a swing 0.04 mV under its promise fails, though the datasheet
  shows it as the promise, and the check's message and the unmet row show the digits that tell the two apart.
  `tests/test_gate_limits.py` runs the case c-gate-limits through the check (each gate 0.1 under and over its
  limit, one edge of three past in both orders, one corner past and the other inside in both assignments,
  through the unmet list's rows too) and a copy with both gates loosened by 10 %
  (`tests/faults/sim_gates_loosened.patch`), which passes the entries the case says fail.
- Family checks (spec.toml `[checks] extra`) run after the extraction. A cell whose bench load or family check
  reads other cells' extractions starts once those cells are done, and reads their `build/` extractions (rebuilt
  in its own folder only if not up to date). The 4:1 selector check runs once, as uxel_cmlpair_1's;
  uxel_cmlload_1's datasheet shows its result (`[datasheet] from`).
- A figure of a repeating pattern is read in its periodic steady state: the converters' DCD check runs 40 bits
  of 1010 at 5 Gb/s (8 ns; its 1 and 2.5 Gb/s and held-input copies as long) and reads the duty cycle and the
  supply currents over the whole periods of the run's second half, only when each period's figure lies within
  0.5 points (duty) or 0.5 % (current) of the others'; otherwise the check fails as undecided. Each copy of a
  family check's deck has its own VBN reference mirror: one shared reference carried one copy's switching into
  the others (0.4 points on a 5 Gb/s duty cycle). The delay benches (amplitude sweep, load table, kit
  comparison) read single edges 0.5 ns apart, worst of four; they are not judged for settling, and
  tests/test_dcd_steady.py checks on each converter's extraction at ss that the worst of those four edges is the
  worst of the fifteen after them within 2 ps (measured: within 1 ps).
- Liberty: CI regenerates `lib/*.lib` and `lib/between.json` and requires them to equal the committed files byte
  for byte. The regeneration (`python3 -m uxel.char --out build/char/test_libs`, one child process) starts as
  soon as the suite has built the cells and runs beside the tests in between, on the cores their
  single-threaded runs leave idle; `tests/test_liberty.py` waits for it. OpenSTA must read each .lib without a warning and list every arc. This shows only that the files are
  what the characterisation writes.
  - **A wave that turns back** (it passes a threshold, comes back, and passes it again) is read at its widest:
    the delay to its last crossing of the output threshold, the transition from its first crossing of the slew
    threshold it meets first to its last crossing of the other. Each such point is counted and listed (below),
    never read silently. Until this mend the characterisation read the first crossing of each threshold and the
    separate bench the last, and neither counted them.
  - **Between index points.** The characterisation also simulates every arc at the centre of every square of
    index points (the geometric means of neighbouring slews and of neighbouring loads: 16 points a table), with
    the same decks and measurement, and reads each delay and transition table there bilinearly, as a timing tool
    does. `lib/between.json` lists every figure further from the simulation than 5 % and 2 ps (targets.toml
    `liberty_between`, `max_pct` and `max_ps`: within 5 % or 2 ps, whichever is larger, holds) and every point,
    on the grid or between it, where an output wave passes a threshold more than once. Each cell and corner
    with such a figure or point says so in its .lib comment and in the datasheet's section "Liberty tables
    between index points", and each CML cell is a row `liberty_between.<cell>` of `make unmet`. Energies are
    not judged between index points. A point away from a square's centre is not simulated by the
    characterisation.
  - **What does not hold: the five cells with a CMOS input.** `python3 -m uxel.char` (2026-12-19, commit
    6d9f28a, whose `lib/between.json` is unchanged since): the tables of uxel_c2cml_1, uxel_c2cml_2, uxel_c2cml_4, uxel_c2cml_en_2 and uxel_c2cml_mux2_2
    are off between index points at every corner: 60, 46, 44, 137 and 130 figures (of 384, 384, 384, 768 and
    1152), nearly all of them transitions (uxel_c2cml_en_2's cell_rise too), the worst +197 % (uxel_c2cml_en_2
    A -> ZP fall_transition at ff, 49 ps, 1.7 fF: table 46.4 ps, simulation 15.6 ps). One switch gate of these
    cells is driven by A and the other by an inverter of A; above an input slew of about 40-60 ps the output's
    20-80 % time follows the input's, and at input slews from 30 to 320 ps the output turns back on its way at
    80 points over the five cells and three corners, so its transition jumps between the index points 30 and
    80 ps and bends between 80 and 500 ps. A 9-point CMOS slew axis (0.01 to 0.5 ns, for these cells alone) was tried: it cut
    the figures off from 417 of 3072 to 266 of 6144, and not the worst (199 %), for 1.9 times the copies
    simulated; it was not kept. The cells with CML inputs (uxel_cmlbuf_*, uxel_cml2c_*) hold everywhere: the
    converters within 1.3 %, the buffers within 6.5 % (each figure past 5 % within 2 ps).
  - **The re-simulation.** `python3 -m uxel.char --verify` (and its test) re-runs one arc per cell, its fingers
    one by one, at the centre of the square of slew index points 2-3 and load index points 3-4, and judges its
    four tables there at the same limit; each verdict must be the one `lib/between.json` (merged fingers) gives.
    It uses the characterisation's own deck builder and edge measurement: it checks the merged fingers and the
    report, and cannot see a fault in either.
  - **The separate bench.** The entries themselves are compared with `tests/libbench.py`
    (`tests/test_lib_entries.py`), a bench that shares no code with the characterisation (uxel/char.py, its
    deck template, uxel/pex.py); of the library it uses only uxel/tech.py's paths (kit models, ngspice,
    `build/`). It has its own decks, bias mirror, ramps, settling test and energy integral, and the crossings of
    tests/indep.py.
    - It takes every condition from the .lib it judges: kit corner, supply, temperature, units, thresholds,
      index points and the CML input swing in each cell's comment; it reads a wave that turns back at its
      widest, as the .lib header says.
    - It simulates the raw Magic extraction finger by finger.
    - It finds by simulation which input states move each pin and which way.
  - **What it compares**, for every cell with arcs in each of the three libraries, at two index points of each
    table (slew index 1 with load index 3, slew index 3 with load index 1):
    - cell_rise/cell_fall, rise/fall_transition and rise/fall_power, each the largest over the states that
      move the pin;
    - timing_sense, the set of arcs, function, leakage per state and cell_leakage_power (the mean of the
      states);
    - every input pin's capacitances, and the bias pin's from an AC analysis at 100 MHz;
    - max_transition, max_capacitance and default_max_transition against the tables' ranges.
  - **Limit:** 10 %. Measured on 2026-12-17 at commit 4a72e6d, with `libbench.measure` and `libbench.compare`
    over the three committed libraries (what the test runs), over 1983 entries: delays within 3.4 %, transitions
    2.5 %, energies 5.8 %, capacitances 1.6 %, leakage 1.5 %. The bench agrees with the case c-lib-entries'
    separate bench within 0.6 %.
  - **What does not hold: energies.** Energies are compared to within 10 % or 1.2 fJ, whichever is larger. The
    characterisation reads an edge's energy over its own window, and at ss some cells' supply current still
    settles after it. uxel_c2cml_4's A -> ZP fall_power at 200 ps, 3 fF is -2.73 fJ in the table and -1.59 fJ
    over a 6 ns window (the test re-measures this). So a factor of 2 on an energy under 1.2 fJ in size (156 of
    the 456 energies compared) is not caught. This is the row `liberty_small_energies` of `make unmet`.
  - **Between index points** (`tests/test_lib_between.py`): the bench simulates each (library, cell)'s worst
    figure of `lib/between.json`, its first point between index points with a wave that turns back, and the
    four points of the case c-lib-between. There its figures must agree with the report's within 2 %, its own bilinear
    reading of the committed table with the report's within 0.02 ps, and its verdict at the limit with the
    report's; where a wave turns back it must count more than one crossing too. Measured 2026-12-19 at commit
    246ac07 (the test's own checks, their deviations printed): at the 36 worst points within 0.04 % of the report, where a wave
    turns back (9 points) within 0.25 %, the tables' readings within 0.005 ps, every verdict the same. At the
    case's points the bench gives 98.4, 82.9 and 70.2 ps against the case's 98.3, 82.7 and 70.1 ps (the last the
    widest reading of a wave through a threshold three times). Each case point whose tables the bench fails
    (three of the four: -15.9 %, +12.1 % and -24.7 % on fall_transition) must lie in a square of index points
    where the report lists the same table off, and its cell must be an unmet row of `make unmet`: these are
    such rows, and do not fail CI.
    The limit is tested just past and just inside 5 % and 2 ps, on each side, for a delay and a transition, one
    figure off among the others; the worst over states and the worst error in both orders. The fault planted in
    the characterisation, `tests/faults/char_last_crossing.patch` (each threshold read at its last crossing,
    no crossing counted), applied to a copy that characterises uxel_c2cml_2 at tt, must list no turning wave
    and give a transition off the bench's where the report lists one.
  - **Damaged copies it must fail:**
    - rise and fall transitions swapped in every table of a library, and the same swap planted in the
      characterisation (`tests/faults/char_transitions_swapped.patch`, applied to a copy that characterises
      uxel_c2cml_1 at tt);
    - a delay doubled and halved, a timing_sense inverted, and the least over states written where the worst
      belongs (uxel_c2cml_mux2_2);
    - a capacitance, a leakage and an energy doubled, a function inverted, an arc dropped;
    - each kind 10.1 % off on each side in one entry of one library (9.9 % passes).
- The library overview's kit columns (docs/README.md): each row's kit delay is read from the kit's typical
  Liberty at the load in the row's load column, the one the Uxel delays beside it were measured into (a CMOS
  output's [bench] cload_ff; for a CML output pair, one input of its bench load cell, taken as that cell's AP/AN
  capacitance in lib/uxel_typ_1p20V_25C.lib). It is interpolated linearly between the table's two loads around
  it, at the table's smallest input slew (18.6 ps; the Uxel benches' 30 ps ramps are 18 ps between the same
  20-80 % thresholds), the largest of cell_rise/cell_fall over the cell's arcs. The table's axes are taken from
  its template's variables and its units from the Liberty; a load outside a table, or a table, unit or template
  not read, stops `make` naming the file. Until this mend the column was labelled 10 fF and held the table's
  value at its nearest load index, 1 fF (sg13g2_buf_1 52.7 ps; 76.1 ps at 10 fF). `tests/test_kit_figures.py`
  compares every row with OpenSTA's `report_dcalc` on the same Liberty (within 0.15 ps, and away from the
  smaller edge) and with its own ngspice run of the kit's spice netlist (no layout parasitics) at the row's
  load: the page's figure is 1.017 to 1.102 times the run's worst edge (measured 2026-12-18), the band is 1.00
  to 1.15, and a figure read at 1 fF, or half or twice the row's, falls outside it on every row. The run does
  not tell the smaller edge from the worst on the rows whose edges both lie within the band (uxel_c2cml_1,
  uxel_c2cml_2, uxel_cml2c_2: sg13g2_buf_1 at 5.2 fF, sg13g2_buf_2 at 10.4 and 20 fF); OpenSTA's comparison
  does. The kit cell drives a capacitor where the Uxel cell drives its load cell's
  extracted netlist.
- Nothing passes silently: every check reads its tool's own verdict and figures (DRC's verdict line against
  its report, LVS's match or mismatch line, ngspice's log, a wave read to the run's end, OpenROAD's and
  OpenSTA's `UXEL` lines once each) or fails naming the file and what it did not see; a check that did not
  run fails the cell, the datasheet says `not run`. OpenROAD runs on 2 threads with the routers' seeds
  stated, so the block is the same on every machine; docs/block.md and docs/offset.md are checked equal to
  the suite's own run. The checks the library owes and does not run yet are rows of `make unmet` (kind
  `check` in `targets.toml`).
- Worst, least and greatest values: each one that a check judges, that a datasheet, the overview or a report
  shows, or that the Liberty holds is fed unequal inputs, in the order given and reversed, by a test that fails
  when min and max change places, and, where a limit judges it, just inside and just past that limit:
  `tests/test_minmax.py` (the overview's bench load, the Liberty tables' worst over input states, pin
  capacitances and limits, the report of the tables between index points, the front-end study's role
  capacitances and margin), `tests/test_minmax_sim.py` (the extracted-netlist check, the 4:1 selector, the
  enable check), `tests/test_minmax_cml2c.py` (the converters' family checks, the 45-corner bench) and
  `tests/test_minmax_bias.py` (the bias cells, uxel_isteer4). They run the product's own functions with only
  the simulation replaced by stated numbers. Each entry of the case c-minmax is fed by one of these files, and
  `tests/test_minmax.py` fails on an entry fed by none or by two. For the sites these files feed, a scratch
  copy with one site's min and max swapped (or its first and last crossing) at a time was run against them
  and failed each time; the copies were not kept. Sites that earlier tests feed (the block's least slack, the
  kit edges, the 45-corner levels, the unmet rows, the datasheet's and the overview's worst) were not run with
  swaps. The extracted-netlist check now reads an output's delay at its last zero crossing in the bit, where it
  read the first; on every cell's tt and ss bench waves of commit da87c87 no output crossed zero more than
  once in a bit, so no figure moved. Rows of `make unmet`: `minmax_rest` (the study's best draw, and the maxima
  ngspice takes inside the bias decks, whose deck text alone is checked) and `load_table_transition_window`
  (the load table's 20-80 % transition reads the first crossing of each level).
- The demonstration block (`make block`, docs/block.md): its verdict fails when placement, routing, fill, the
  bias nets' layers, the kit DRC or LVS fail, when a corner's SPEF was not extracted with the ruleset
  `block/constraints.toml` [rc] names, when a driver whose net has loads lacks parasitics, or when a Uxel cell is
  timed as a black box (no Liberty for it). Its SDC is
  written from `block/constraints.toml` and `tests/test_constraints.py` compares it, command by command, with
  that file; each corner is timed with its own SPEF (tt: the kit's nominal `IHP_rcx_patterns.rules`; ss: the
  kit's max ruleset `ihp-sg13g2.max.magic.rules`, which the kit generated with open tools), and the test
  extracts both again from the block's database. OpenROAD's `repair_design` buffers the nets past a limit after
  global placement, with kit buffers only and never on the bias or CML nets. The setup and hold slack and the
  limits (OpenSTA's `report_check_types` at each corner: every pin past its fanout, transition or capacitance
  limit, read from its report and counted against OpenSTA's own count) are figures: a corner that misses one
  is a row of `make unmet` (`block.setup_<corner>`, `block.limits_<corner>`) and is named on the page's
  verdict line. **Not met today** (docs/block.md gives the pins and values): at both corners the bias net of
  uxel_bias_replica, which feeds half of the block's VBN pins, is past the capacitance limit, a digital limit
  set on every pin of the design; at ss the reset nets that `repair_design` buffered are past the
  transition limit, because the repair sees the placement's wire estimate at the nominal RC and the ss SPEF
  carries more capacitance; ss setup slack is negative. `tests/test_constraints.py` also times small netlists
  of kit cells through `block/sta.tcl`: each kind of limit just inside (passes), just past (fails), one driver
  of three past, one corner past and the other inside, and the reports garbled or cut (fail).
- Damaged copies: `tests/test_damage_suite.py` builds one from a real cell for every check in a scratch folder
  and asserts the check's own failure message (a crash is not a catch): Metal1 spacing cut (DRC), the only
  contact of a node removed (LVS), two inputs of an asymmetric cell swapped (LVS), an inner node cut (LVS),
  ZP/ZN swapped on a netlist's subckt line (LVS, port order), one device one grid step wider (LVS), a
  LEF pin moved off its shape and a bias pin moved onto a rail (LEF check; the block flow stops at its LEF check
  on the LEF that a copy of the LEF writer with every bias pin on the VDD rail writes,
  `tests/faults/lef_bias_on_rail.patch`), a Liberty delay halved
  (re-simulation), AP/AN swapped in a CML-to-CMOS converter (ngspice versus Verilog), a kit cell pasted in
  (kit-cell XOR). `make test` ends with the table damage / check / caught. Family checks (converters, bias,
  selector) keep their own damaged copies next to them (tests/test_<family>.py).
  `tests/test_block.py` places and routes a small block on a LEF with VBN on the rail by calling the flow's
  place-and-route step alone (no run of the flow gets past the LEF check), and the block LVS must not match.
- Planted faults are patches in `tests/faults/`, each applied by its test to a scratch copy, whose first lines
  say it is a deliberate test bug; the product has no parameter, variable or option that damages a result or
  leaves a check out (the block flow always runs its LEF check, DRC, LVS and STA; the amplitude sweep, the load
  table and the DCD/power check always judge tt and ss; the offset Monte Carlo simulates the extraction it is given, and its test gives it an edited
  copy with one load resistor longer). `tests/test_faults.py` holds the
  fault list (every file in tests/faults/ is on it, each applies to a copy of its folder and its test names it)
  and reads the source of uxel/ and bench/ with Python's ast: every parameter that a test sets and the product
  never does, every environment variable read and every command-line option must be listed there as an input
  with its reason, and a name that says damage or a skipped check (override, fault, imbalance, skip, no_ ...)
  fails unless listed with its reason (one is: `read_columns(skip=)`, the header lines of a data file). What it does not see: calls are matched by function name alone, a test that monkeypatches a product
  name (tests/test_dcd_steady.py shortens the DCD run, tests/test_silent*.py replace tool runs) is not read, and
  a switch read through getattr or a dict is not found.

## Benches (scripts, not CI)

- `bench/pvt45_cml2c.py [CELL ...] [--input-mv S] [--netlist FILE] [--report docs/pvt45.json]`: the CML-to-CMOS
  converters at 45 corners (tt/ss/ff/sf/fs x 1.08/1.2/1.32 V x -40/25/125 C, the resistor corner following the NMOS
  letter), 5 Gb/s, 20 fF, each input pin between VDD - S and VDD (S = 300 mV unless given) with 50 ps edges: 8 settling
  bits, one whole PRBS-7 period, 32 bits of 1010. A corner passes when every edge is followed, every bit is decoded
  right, every run of equal bits reaches 90 % of VDD (ones) or 10 % (zeros), and the final 1010's duty cycle is
  50 +/- 5 %, read over the whole periods of its last 16 bits once they have settled there (each period within
  0.5 points of the others; a tail still settling fails the corner). It runs on each cell's extraction, or with
  `--netlist` on any netlist holding the cell's subckt (a schematic before layout). It judges the kit buffers named as cells the same way. `--report` writes the figures to
  `docs/pvt45.json` (read by `make unmet`, which counts it only when it simulated the cells' extraction: a
  `--netlist` report measures no target) and renders `docs/pvt45.md` from them; neither is edited by hand, and a
  test checks the page equal to the JSON's rendering. `tests/test_pvt45_bench.py` puts each term of the criterion
  just past and just inside its limit on waves it draws itself.
- `bench/cml2c_study.py caps|search CAND|full CAND|render`: the converters' front ends studied before layout on
  schematic netlists, with a lumped capacitor on every node taken from the Magic extraction of uxel_cml2c_2 (x1 and
  x1.5), judged by the same criterion at S = 150 and 300 mV; a seeded search of fixed count per candidate; the
  figures in `docs/cml2c_study.json`, the table rendered into `docs/cml2c_sizing.md`, the winner's xschem schematic
  and netlist in `bench/cml2c_frontend/`. `make unmet` reads the winner's figures against `targets.toml`. The
  committed figures predate the steady-state duty reading: they read the final 1010's duty cycle from its third
  bit on, start-up included (on the extractions the two readings differ by up to 0.6 points); they were not run
  again.
- `make bench` (`bench/cost.py`, in a clean clone): the whole test suite on 2 cores (`taskset -c 0,1`), then
  `docs/cost.json` and `docs/cost.md`: CPU and wall seconds per cell per step, per block step and per test
  stage, a run before and after the last cuts, ending `CI average: N CPU-s a cell`. `make unmet` reads the
  CPU per cell and the 2-core wall time against `targets.toml` only while the latest run measured this tree
  (see "What is not met yet"); the run records the full commit it started on. A test checks the page equal
  to the JSON's rendering. Every tool's CPU is read from the kernel's accounting of that process (`uxel/proc.py`).
  `--collect BUILD --wall S --commit REV` records a suite run made elsewhere; it is refused, as a run of the
  bench's own is, when the suite's recorded exit status is not 0 (or not recorded), when BUILD holds the status
  of fewer cells than the library has, and under `UXEL_CELLS`. The wall seconds and the commit are taken as
  given.

## Packages

Python 3.11: klayout, numpy, scipy, pytest, jinja2, liberty-parser (from `pyproject.toml`). The kit's DRC and
LVS scripts run on `$PYTHON_EXE` (/opt/eda/bin/python), as the kit asks.
