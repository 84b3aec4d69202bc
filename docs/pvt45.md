# 45-corner sweep of the CML-to-CMOS converters

Written by `bench/pvt45_cml2c.py --report` on 2026-12-16: 5 Gb/s, 300 mV peak differential, 20 fF, duty 50 +/- 5 % (criterion in the script's docstring). Kit buffers are driven rail to rail with the same bits, as the reference for their output stage.

| cell | corners passing |
|---|---|
| uxel_cml2c_1 | 31 of 45 |
| uxel_cml2c_2 | 31 of 45 |
| uxel_cml2c_4 | 19 of 45 |
| sg13g2_buf_1 | 39 of 45 |
| sg13g2_buf_2 | 45 of 45 |
| sg13g2_buf_4 | 45 of 45 |

| corner | uxel_cml2c_1 | uxel_cml2c_2 | uxel_cml2c_4 | sg13g2_buf_1 | sg13g2_buf_2 | sg13g2_buf_4 |
|---|---|---|---|---|---|---|
| tt 1.08 V -40 C | FAIL: Z: duty 59.1 % | pass | FAIL: Z: eye 0.47..0.95 V | pass | pass | pass |
| tt 1.08 V 25 C | FAIL: Z: duty 55.3 % | pass | FAIL: Z: duty 56.0 % | pass | pass | pass |
| tt 1.08 V 125 C | pass | pass | FAIL: Z: duty 42.6 % | pass | pass | pass |
| tt 1.20 V -40 C | pass | pass | pass | pass | pass | pass |
| tt 1.20 V 25 C | pass | pass | pass | pass | pass | pass |
| tt 1.20 V 125 C | pass | FAIL: Z: duty 44.0 % | FAIL: Z: duty 40.9 % | pass | pass | pass |
| tt 1.32 V -40 C | pass | pass | pass | pass | pass | pass |
| tt 1.32 V 25 C | pass | pass | pass | pass | pass | pass |
| tt 1.32 V 125 C | pass | FAIL: Z: duty 42.5 % | FAIL: Z: duty 39.8 % | pass | pass | pass |
| ss 1.08 V -40 C | FAIL: Z: 24 of 28 edges missed or wrong | FAIL: Z: eye 0.56..0.98 V | FAIL: Z: 27 of 28 edges missed or wrong | FAIL: Z: duty 44.5 % | pass | pass |
| ss 1.08 V 25 C | FAIL: Z: 24 of 28 edges missed or wrong | FAIL: Z: eye 0.44..0.93 V | FAIL: Z: 27 of 28 edges missed or wrong | FAIL: Z: duty 43.2 % | pass | pass |
| ss 1.08 V 125 C | FAIL: Z: 22 of 28 edges missed or wrong | FAIL: Z: eye 0.17..0.79 V | FAIL: Z: 22 of 28 edges missed or wrong | FAIL: Z: duty 44.2 % | pass | pass |
| ss 1.20 V -40 C | FAIL: Z: eye 0.32..1.07 V | pass | FAIL: Z: 22 of 28 edges missed or wrong | pass | pass | pass |
| ss 1.20 V 25 C | FAIL: Z: duty 58.4 % | pass | FAIL: Z: eye 0.53..0.83 V | pass | pass | pass |
| ss 1.20 V 125 C | pass | pass | FAIL: Z: eye 0.01..0.62 V | pass | pass | pass |
| ss 1.32 V -40 C | pass | pass | pass | pass | pass | pass |
| ss 1.32 V 25 C | pass | pass | pass | pass | pass | pass |
| ss 1.32 V 125 C | pass | FAIL: Z: duty 43.9 % | FAIL: Z: eye 0.00..0.97 V | pass | pass | pass |
| ff 1.08 V -40 C | pass | pass | pass | pass | pass | pass |
| ff 1.08 V 25 C | pass | pass | pass | pass | pass | pass |
| ff 1.08 V 125 C | pass | FAIL: Z: duty 44.3 % | FAIL: Z: duty 42.0 % | pass | pass | pass |
| ff 1.20 V -40 C | pass | pass | pass | pass | pass | pass |
| ff 1.20 V 25 C | pass | pass | pass | pass | pass | pass |
| ff 1.20 V 125 C | pass | FAIL: Z: duty 43.2 % | FAIL: Z: duty 41.6 % | pass | pass | pass |
| ff 1.32 V -40 C | pass | pass | pass | pass | pass | pass |
| ff 1.32 V 25 C | pass | FAIL: Z: duty 45.0 % | FAIL: Z: duty 44.9 % | pass | pass | pass |
| ff 1.32 V 125 C | pass | FAIL: Z: duty 41.9 % | FAIL: Z: duty 40.5 % | pass | pass | pass |
| sf 1.08 V -40 C | FAIL: Z: duty 61.2 % | pass | pass | pass | pass | pass |
| sf 1.08 V 25 C | FAIL: Z: duty 57.9 % | pass | pass | pass | pass | pass |
| sf 1.08 V 125 C | pass | pass | FAIL: Z: duty 38.9 % | pass | pass | pass |
| sf 1.20 V -40 C | pass | pass | pass | pass | pass | pass |
| sf 1.20 V 25 C | pass | pass | pass | pass | pass | pass |
| sf 1.20 V 125 C | pass | FAIL: Z: duty 44.8 % | FAIL: Z: duty 40.2 % | pass | pass | pass |
| sf 1.32 V -40 C | pass | pass | pass | pass | pass | pass |
| sf 1.32 V 25 C | pass | pass | FAIL: Z: duty 45.0 % | pass | pass | pass |
| sf 1.32 V 125 C | pass | FAIL: Z: duty 43.7 % | FAIL: Z: duty 40.2 % | pass | pass | pass |
| fs 1.08 V -40 C | FAIL: Z: eye 0.38..0.92 V | pass | FAIL: Z: 24 of 28 edges missed or wrong | FAIL: Z: duty 44.2 % | pass | pass |
| fs 1.08 V 25 C | FAIL: Z: eye 0.30..0.87 V | pass | FAIL: Z: 22 of 28 edges missed or wrong | FAIL: Z: duty 43.3 % | pass | pass |
| fs 1.08 V 125 C | FAIL: Z: eye 0.15..0.79 V | pass | FAIL: Z: eye 0.13..0.56 V | FAIL: Z: duty 43.6 % | pass | pass |
| fs 1.20 V -40 C | pass | pass | FAIL: Z: duty 55.6 % | pass | pass | pass |
| fs 1.20 V 25 C | pass | pass | pass | pass | pass | pass |
| fs 1.20 V 125 C | FAIL: Z: duty 43.4 % | FAIL: Z: duty 42.7 % | FAIL: Z: duty 39.0 % | pass | pass | pass |
| fs 1.32 V -40 C | pass | pass | pass | pass | pass | pass |
| fs 1.32 V 25 C | pass | pass | pass | pass | pass | pass |
| fs 1.32 V 125 C | FAIL: Z: duty 41.4 % | FAIL: Z: duty 40.2 % | FAIL: Z: duty 36.2 % | pass | pass | pass |
