# 45-corner sweep of the CML-to-CMOS converters

> Hand-added on 2026-12-16 (session 6), not by the script: the table below was written by the earlier bench, whose 40-bit PRBS-7 stretch judged Z on the easier polarity (docs/cml2c_sizing.md, session 6). The bench now runs one whole PRBS-7 period; its full report was not re-run this session. Partial run on the whole period: uxel_cml2c_1 failed 8 of the 37 corners it reached (the five below, plus sf 1.08 V at -40 and 25 C and ss 1.2 V at -40 C: eye); uxel_cml2c_cmp_1 (not in the table) fails 9 of 45 with 2 x 0.40/0.70 um first inverters, and its committed 2 x 0.34/0.80 um version failed 9 of the 16 corners reached before the run was stopped (tt at 125 C and ss 1.2 V 125 C: duty 43.9-44.7 %; ss 1.08 V; tt 1.08 V and ss 1.2 V at -40 C).

Written by `bench/pvt45_cml2c.py --report` on 2026-12-16: 5 Gb/s, 300 mV peak differential, 20 fF, duty 50 +/- 5 % (criterion in the script's docstring). Kit buffers are driven rail to rail with the same bits, as the reference for their output stage.

| cell | corners passing |
|---|---|
| uxel_cml2c_1 | 40 of 45 |
| uxel_cml2c_2 | 42 of 45 |
| uxel_cml2c_4 | 39 of 45 |
| sg13g2_buf_1 | 39 of 45 |
| sg13g2_buf_2 | 45 of 45 |
| sg13g2_buf_4 | 45 of 45 |

| corner | uxel_cml2c_1 | uxel_cml2c_2 | uxel_cml2c_4 | sg13g2_buf_1 | sg13g2_buf_2 | sg13g2_buf_4 |
|---|---|---|---|---|---|---|
| tt 1.08 V -40 C | pass | pass | pass | pass | pass | pass |
| tt 1.08 V 25 C | pass | pass | pass | pass | pass | pass |
| tt 1.08 V 125 C | pass | pass | pass | pass | pass | pass |
| tt 1.20 V -40 C | pass | pass | pass | pass | pass | pass |
| tt 1.20 V 25 C | pass | pass | pass | pass | pass | pass |
| tt 1.20 V 125 C | pass | pass | pass | pass | pass | pass |
| tt 1.32 V -40 C | pass | pass | pass | pass | pass | pass |
| tt 1.32 V 25 C | pass | pass | pass | pass | pass | pass |
| tt 1.32 V 125 C | pass | pass | pass | pass | pass | pass |
| ss 1.08 V -40 C | FAIL: Z: 12 of 28 edges missed or wrong | FAIL: Z: 18 of 28 edges missed or wrong | FAIL: Z: 18 of 28 edges missed or wrong | FAIL: Z: duty 44.5 % | pass | pass |
| ss 1.08 V 25 C | FAIL: Z: eye 0.38..0.60 V | FAIL: Z: eye 0.36..0.58 V | FAIL: Z: 18 of 28 edges missed or wrong | FAIL: Z: duty 43.2 % | pass | pass |
| ss 1.08 V 125 C | FAIL: Z: eye 0.36..0.65 V | FAIL: Z: eye 0.28..0.78 V | FAIL: Z: 18 of 28 edges missed or wrong | FAIL: Z: duty 44.2 % | pass | pass |
| ss 1.20 V -40 C | pass | pass | FAIL: Z: eye 0.00..0.72 V | pass | pass | pass |
| ss 1.20 V 25 C | pass | pass | pass | pass | pass | pass |
| ss 1.20 V 125 C | pass | pass | pass | pass | pass | pass |
| ss 1.32 V -40 C | pass | pass | pass | pass | pass | pass |
| ss 1.32 V 25 C | pass | pass | pass | pass | pass | pass |
| ss 1.32 V 125 C | pass | pass | pass | pass | pass | pass |
| ff 1.08 V -40 C | pass | pass | pass | pass | pass | pass |
| ff 1.08 V 25 C | pass | pass | pass | pass | pass | pass |
| ff 1.08 V 125 C | pass | pass | pass | pass | pass | pass |
| ff 1.20 V -40 C | pass | pass | pass | pass | pass | pass |
| ff 1.20 V 25 C | pass | pass | pass | pass | pass | pass |
| ff 1.20 V 125 C | pass | pass | pass | pass | pass | pass |
| ff 1.32 V -40 C | pass | pass | pass | pass | pass | pass |
| ff 1.32 V 25 C | pass | pass | pass | pass | pass | pass |
| ff 1.32 V 125 C | pass | pass | pass | pass | pass | pass |
| sf 1.08 V -40 C | pass | pass | FAIL: Z: eye 0.00..0.66 V | pass | pass | pass |
| sf 1.08 V 25 C | pass | pass | pass | pass | pass | pass |
| sf 1.08 V 125 C | pass | pass | FAIL: Z: duty 44.4 % | pass | pass | pass |
| sf 1.20 V -40 C | pass | pass | pass | pass | pass | pass |
| sf 1.20 V 25 C | pass | pass | pass | pass | pass | pass |
| sf 1.20 V 125 C | pass | pass | pass | pass | pass | pass |
| sf 1.32 V -40 C | pass | pass | pass | pass | pass | pass |
| sf 1.32 V 25 C | pass | pass | pass | pass | pass | pass |
| sf 1.32 V 125 C | pass | pass | pass | pass | pass | pass |
| fs 1.08 V -40 C | pass | pass | pass | FAIL: Z: duty 44.2 % | pass | pass |
| fs 1.08 V 25 C | pass | pass | pass | FAIL: Z: duty 43.3 % | pass | pass |
| fs 1.08 V 125 C | FAIL: Z: duty 44.2 % | pass | pass | FAIL: Z: duty 43.6 % | pass | pass |
| fs 1.20 V -40 C | pass | pass | pass | pass | pass | pass |
| fs 1.20 V 25 C | pass | pass | pass | pass | pass | pass |
| fs 1.20 V 125 C | FAIL: Z: duty 44.7 % | pass | pass | pass | pass | pass |
| fs 1.32 V -40 C | pass | pass | pass | pass | pass | pass |
| fs 1.32 V 25 C | pass | pass | pass | pass | pass | pass |
| fs 1.32 V 125 C | pass | pass | pass | pass | pass | pass |
