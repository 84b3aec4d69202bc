# Every Uxel cell beside every kit cell (kit DRC)

Run of 1262a34, `PDK=ihp-sg13g2 python3 bench/abut_sweep.py --jobs 6`, 2026-12-18, 979 s wall.

Each of the 21 cells in a row with all 84 cells of sg13g2_stdcell, each R0 and mirrored (MY), spanning the cell's two rows (R0 below, MX above); the kit's run_drc.py, full rule set, --no_density, one run per cell (uxel/drc.py kit_rows_layout). The cell flipped (MX) beside the same pair is the same picture mirrored about its VDD rail. The cell alone is not judged here (make check does; see uxel_fill_1_alone in make unmet).

| cell | violations beside a kit cell | s |
|---|---|---|
| uxel_bias_replica | none | 221 |
| uxel_bias_tail | none | 222 |
| uxel_c2cml_1 | none | 239 |
| uxel_c2cml_2 | none | 245 |
| uxel_c2cml_4 | none | 251 |
| uxel_c2cml_en_2 | none | 253 |
| uxel_c2cml_mux2_2 | none | 261 |
| uxel_cml2c_1 | none | 290 |
| uxel_cml2c_2 | none | 289 |
| uxel_cml2c_4 | none | 295 |
| uxel_cml2c_cmp_1 | none | 284 |
| uxel_cmlbuf_1 | none | 231 |
| uxel_cmlbuf_2 | none | 235 |
| uxel_cmlbuf_4 | none | 235 |
| uxel_cmlload_1 | none | 207 |
| uxel_cmlpair_1 | none | 222 |
| uxel_fill_1 | none | 204 |
| uxel_fill_2 | none | 202 |
| uxel_fill_4 | none | 208 |
| uxel_fill_8 | none | 206 |
| uxel_isteer4 | none | 259 |

21 of 21 cells clean beside every kit cell.
