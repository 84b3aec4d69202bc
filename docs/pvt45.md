# 45-corner sweep of the CML-to-CMOS converters

Written by `bench/pvt45_cml2c.py --report` on 2026-12-17 (commit 5f1e6aa) from `pvt45.json` beside it; do not edit. 5 Gb/s, 300 mV peak differential, 20 fF, 139 bits (1010, then one whole PRBS-7 period), eye within 25/75 % of VDD, duty 50 +/- 5 % (criterion in the script's docstring). Kit buffers are driven rail to rail with the same bits, as the reference for their output stage.

| cell | corners passing | Z delay at tt 1.20 V 25 C, median / worst (ps) |
|---|---|---|
| uxel_cml2c_1 | 36 of 45 | 256.1 / 266.0 |
| uxel_cml2c_2 | 40 of 45 | 241.9 / 252.3 |
| uxel_cml2c_4 | 38 of 45 | 242.3 / 253.4 |
| uxel_cml2c_cmp_1 | 26 of 45 | 235.6 / 242.2 |
| sg13g2_buf_1 | 39 of 45 | 99.8 / 100.4 |
| sg13g2_buf_2 | 45 of 45 | 78.9 / 82.5 |
| sg13g2_buf_4 | 45 of 45 | 78.1 / 78.1 |

| corner | uxel_cml2c_1 | uxel_cml2c_2 | uxel_cml2c_4 | uxel_cml2c_cmp_1 | sg13g2_buf_1 | sg13g2_buf_2 | sg13g2_buf_4 |
|---|---|---|---|---|---|---|---|
| tt 1.08 V -40 C | FAIL: Z: eye 0.31..0.87 V | pass | FAIL: Z: eye 0.32..1.03 V | FAIL: ZN: eye 0.29..0.94 V | pass | pass | pass |
| tt 1.08 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| tt 1.08 V 125 C | pass | pass | pass | FAIL: Z: duty 44.4 % | pass | pass | pass |
| tt 1.20 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| tt 1.20 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| tt 1.20 V 125 C | pass | pass | pass | FAIL: Z: duty 44.5 % | pass | pass | pass |
| tt 1.32 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| tt 1.32 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| tt 1.32 V 125 C | pass | pass | pass | FAIL: Z: duty 44.3 % | pass | pass | pass |
| ss 1.08 V -40 C | FAIL: Z: 58 of 75 edges missed or wrong | FAIL: Z: 65 of 75 edges missed or wrong | FAIL: Z: 65 of 75 edges missed or wrong | FAIL: Z: 31 of 75 edges missed or wrong | FAIL: Z: duty 44.5 % | pass | pass |
| ss 1.08 V 25 C | FAIL: Z: 40 of 75 edges missed or wrong | FAIL: Z: 40 of 75 edges missed or wrong | FAIL: Z: 65 of 75 edges missed or wrong | FAIL: Z: eye 0.54..0.78 V | FAIL: Z: duty 43.2 % | pass | pass |
| ss 1.08 V 125 C | FAIL: Z: 40 of 75 edges missed or wrong | FAIL: Z: 40 of 75 edges missed or wrong | FAIL: Z: 65 of 75 edges missed or wrong | FAIL: Z: eye 0.40..0.75 V | FAIL: Z: duty 44.2 % | pass | pass |
| ss 1.20 V -40 C | FAIL: Z: eye 0.44..0.93 V | FAIL: Z: eye 0.37..1.11 V | FAIL: Z: 7 of 75 edges missed or wrong | FAIL: ZN: 2 of 75 edges missed or wrong | pass | pass | pass |
| ss 1.20 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| ss 1.20 V 125 C | pass | pass | pass | FAIL: Z: duty 43.9 % | pass | pass | pass |
| ss 1.32 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| ss 1.32 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| ss 1.32 V 125 C | pass | pass | pass | FAIL: Z: duty 44.0 % | pass | pass | pass |
| ff 1.08 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.08 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.08 V 125 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.20 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.20 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.20 V 125 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.32 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.32 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.32 V 125 C | pass | pass | pass | FAIL: Z: duty 45.0 % | pass | pass | pass |
| sf 1.08 V -40 C | FAIL: Z: eye 0.43..0.84 V | FAIL: Z: eye 0.29..0.97 V | FAIL: Z: eye 0.50..0.66 V | FAIL: Z: eye 0.28..0.97 V | pass | pass | pass |
| sf 1.08 V 25 C | FAIL: Z: eye 0.33..0.90 V | pass | pass | FAIL: ZN: eye 0.30..0.97 V | pass | pass | pass |
| sf 1.08 V 125 C | pass | pass | FAIL: Z: duty 44.4 % | pass | pass | pass | pass |
| sf 1.20 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| sf 1.20 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| sf 1.20 V 125 C | pass | pass | pass | pass | pass | pass | pass |
| sf 1.32 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| sf 1.32 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| sf 1.32 V 125 C | pass | pass | pass | pass | pass | pass | pass |
| fs 1.08 V -40 C | pass | pass | pass | pass | FAIL: Z: duty 44.2 % | pass | pass |
| fs 1.08 V 25 C | pass | pass | pass | FAIL: Z: duty 43.1 % | FAIL: Z: duty 43.3 % | pass | pass |
| fs 1.08 V 125 C | FAIL: Z: duty 44.2 % | pass | pass | FAIL: Z: duty 40.5 % | FAIL: Z: duty 43.6 % | pass | pass |
| fs 1.20 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| fs 1.20 V 25 C | pass | pass | pass | FAIL: Z: duty 44.1 % | pass | pass | pass |
| fs 1.20 V 125 C | FAIL: Z: duty 44.7 % | pass | pass | FAIL: Z: duty 41.2 % | pass | pass | pass |
| fs 1.32 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| fs 1.32 V 25 C | pass | pass | pass | FAIL: Z: duty 44.4 % | pass | pass | pass |
| fs 1.32 V 125 C | pass | pass | pass | FAIL: Z: duty 41.2 % | pass | pass | pass |
