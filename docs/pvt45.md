# 45-corner sweep of the CML-to-CMOS converters

Written by `bench/pvt45_cml2c.py --report` on 2026-12-17 (commit b162c7b) from `pvt45.json` beside it; do not edit. Simulated: build/<cell>/pex/<cell>.pex.spice (Magic extraction). 5 Gb/s, each input pin between VDD - 300 mV and VDD (50 ps edges), 20 fF, 167 bits (8 settling bits of 1010, one whole PRBS-7 period, 32 bits of 1010). A corner passes when every edge is followed, every bit is decoded right, every run of equal bits reaches 90 % of VDD (ones) and 10 % (zeros), and the final 1010's duty cycle is 50 +/- 5 % (criterion in the script's docstring; resistor corner: t -> res_typ, s -> res_wcs, f -> res_bcs by the NMOS letter). Duty cycle read in periodic steady state: the mean over the whole periods of the tail's second half (its last 16 bits, from half a bit before to half a bit after, at the median delay), each period's duty within 0.5 points of the others', at least 2 periods; else the corner fails. Kit buffers are driven rail to rail with the same bits, as the reference for their output stage.

| cell | corners passing | Z delay at tt 1.20 V 25 C, median / worst (ps) |
|---|---|---|
| uxel_cml2c_1 | 27 of 45 | 256.8 / 266.7 |
| uxel_cml2c_2 | 38 of 45 | 242.4 / 253.0 |
| uxel_cml2c_4 | 37 of 45 | 242.8 / 254.2 |
| uxel_cml2c_cmp_1 | 22 of 45 | 236.4 / 243.0 |
| sg13g2_buf_1 | 39 of 45 | 102.9 / 105.5 |
| sg13g2_buf_2 | 45 of 45 | 85.6 / 87.4 |
| sg13g2_buf_4 | 45 of 45 | 79.1 / 83.2 |

| corner | uxel_cml2c_1 | uxel_cml2c_2 | uxel_cml2c_4 | uxel_cml2c_cmp_1 | sg13g2_buf_1 | sg13g2_buf_2 | sg13g2_buf_4 |
|---|---|---|---|---|---|---|---|
| tt 1.08 V -40 C | FAIL: Z: a run of ones peaks at 0.912 V (< 90 % of 1.08 V) | FAIL: Z: a run of zeros bottoms at 0.233 V (> 10 % of 1.08 V) | FAIL: Z: a run of zeros bottoms at 0.447 V (> 10 % of 1.08 V) | FAIL: Z: a run of ones peaks at 0.969 V (< 90 % of 1.08 V) | pass | pass | pass |
| tt 1.08 V 25 C | FAIL: Z: a run of ones peaks at 0.928 V (< 90 % of 1.08 V) | pass | pass | FAIL: Z: a run of ones peaks at 0.963 V (< 90 % of 1.08 V) | pass | pass | pass |
| tt 1.08 V 125 C | FAIL: Z: a run of ones peaks at 0.904 V (< 90 % of 1.08 V) | pass | pass | FAIL: Z: a run of ones peaks at 0.927 V (< 90 % of 1.08 V) | pass | pass | pass |
| tt 1.20 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| tt 1.20 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| tt 1.20 V 125 C | pass | pass | pass | FAIL: Z: duty 44.7 % | pass | pass | pass |
| tt 1.32 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| tt 1.32 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| tt 1.32 V 125 C | pass | pass | pass | FAIL: Z: duty 44.4 % | pass | pass | pass |
| ss 1.08 V -40 C | FAIL: Z: 89 of 102 edges missed or wrong | FAIL: Z: 96 of 102 edges missed or wrong | FAIL: Z: 96 of 102 edges missed or wrong | FAIL: Z: 62 of 102 edges missed or wrong | FAIL: Z: a run of ones peaks at 0.914 V (< 90 % of 1.08 V) | pass | pass |
| ss 1.08 V 25 C | FAIL: Z: 71 of 102 edges missed or wrong | FAIL: Z: 71 of 102 edges missed or wrong | FAIL: Z: 96 of 102 edges missed or wrong | FAIL: Z: 2 of 102 edges missed or wrong | FAIL: Z: a run of ones peaks at 0.889 V (< 90 % of 1.08 V) | pass | pass |
| ss 1.08 V 125 C | FAIL: Z: 71 of 102 edges missed or wrong | FAIL: Z: 71 of 102 edges missed or wrong | FAIL: Z: 96 of 102 edges missed or wrong | FAIL: Z: a run of ones peaks at 0.751 V (< 90 % of 1.08 V) | FAIL: Z: a run of ones peaks at 0.877 V (< 90 % of 1.08 V) | pass | pass |
| ss 1.20 V -40 C | FAIL: Z: a run of ones peaks at 1.001 V (< 90 % of 1.20 V) | FAIL: Z: a run of zeros bottoms at 0.52 V (> 10 % of 1.20 V) | FAIL: Z: 13 of 102 edges missed or wrong | FAIL: Z: a run of ones peaks at 1.067 V (< 90 % of 1.20 V) | pass | pass | pass |
| ss 1.20 V 25 C | FAIL: Z: a run of ones peaks at 1.019 V (< 90 % of 1.20 V) | pass | FAIL: Z: a run of zeros bottoms at 0.12 V (> 10 % of 1.20 V) | FAIL: Z: a run of ones peaks at 1.059 V (< 90 % of 1.20 V) | pass | pass | pass |
| ss 1.20 V 125 C | FAIL: Z: a run of ones peaks at 0.966 V (< 90 % of 1.20 V) | pass | pass | FAIL: Z: a run of ones peaks at 0.997 V (< 90 % of 1.20 V) | pass | pass | pass |
| ss 1.32 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| ss 1.32 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| ss 1.32 V 125 C | FAIL: Z: a run of ones peaks at 1.188 V (< 90 % of 1.32 V) | pass | pass | FAIL: Z: duty 44.3 % | pass | pass | pass |
| ff 1.08 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.08 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.08 V 125 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.20 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.20 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.20 V 125 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.32 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.32 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| ff 1.32 V 125 C | pass | pass | pass | FAIL: Z: duty 44.9 % | pass | pass | pass |
| sf 1.08 V -40 C | FAIL: Z: a run of ones peaks at 0.91 V (< 90 % of 1.08 V) | FAIL: Z: a run of zeros bottoms at 0.342 V (> 10 % of 1.08 V) | FAIL: Z: 2 of 102 edges missed or wrong | FAIL: Z: a run of zeros bottoms at 0.299 V (> 10 % of 1.08 V) | pass | pass | pass |
| sf 1.08 V 25 C | FAIL: Z: a run of ones peaks at 0.924 V (< 90 % of 1.08 V) | FAIL: Z: a run of zeros bottoms at 0.127 V (> 10 % of 1.08 V) | FAIL: Z: a run of zeros bottoms at 0.146 V (> 10 % of 1.08 V) | FAIL: Z: a run of zeros bottoms at 0.233 V (> 10 % of 1.08 V) | pass | pass | pass |
| sf 1.08 V 125 C | FAIL: Z: a run of ones peaks at 0.933 V (< 90 % of 1.08 V) | pass | pass | FAIL: Z: a run of ones peaks at 0.968 V (< 90 % of 1.08 V) | pass | pass | pass |
| sf 1.20 V -40 C | FAIL: Z: a run of zeros bottoms at 0.12 V (> 10 % of 1.20 V) | pass | pass | pass | pass | pass | pass |
| sf 1.20 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| sf 1.20 V 125 C | pass | pass | pass | pass | pass | pass | pass |
| sf 1.32 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| sf 1.32 V 25 C | pass | pass | pass | pass | pass | pass | pass |
| sf 1.32 V 125 C | pass | pass | pass | pass | pass | pass | pass |
| fs 1.08 V -40 C | FAIL: Z: a run of ones peaks at 0.923 V (< 90 % of 1.08 V) | pass | pass | FAIL: Z: a run of ones peaks at 0.956 V (< 90 % of 1.08 V) | FAIL: Z: duty 44.2 % | pass | pass |
| fs 1.08 V 25 C | FAIL: Z: a run of ones peaks at 0.89 V (< 90 % of 1.08 V) | pass | pass | FAIL: Z: a run of ones peaks at 0.916 V (< 90 % of 1.08 V) | FAIL: Z: duty 43.2 % | pass | pass |
| fs 1.08 V 125 C | FAIL: Z: a run of ones peaks at 0.834 V (< 90 % of 1.08 V) | pass | pass | FAIL: Z: a run of ones peaks at 0.857 V (< 90 % of 1.08 V) | FAIL: Z: a run of ones peaks at 0.964 V (< 90 % of 1.08 V) | pass | pass |
| fs 1.20 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| fs 1.20 V 25 C | pass | pass | pass | FAIL: Z: duty 44.2 % | pass | pass | pass |
| fs 1.20 V 125 C | FAIL: Z: a run of ones peaks at 1.063 V (< 90 % of 1.20 V) | pass | pass | FAIL: Z: a run of ones peaks at 1.061 V (< 90 % of 1.20 V) | pass | pass | pass |
| fs 1.32 V -40 C | pass | pass | pass | pass | pass | pass | pass |
| fs 1.32 V 25 C | pass | pass | pass | FAIL: Z: duty 44.3 % | pass | pass | pass |
| fs 1.32 V 125 C | pass | pass | pass | FAIL: Z: duty 41.3 % | pass | pass | pass |
