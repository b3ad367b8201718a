Generated file, do not edit. Written by `make crossings` with doc/mc/lna_mc.py from 40 mismatch samples of each sampled row at each crossing, at commit f93e4e1-dirty.

# LNA at the crossings of the corners

## 1 Crossings

The specification's corners move the transistors and the passives together. signoff/lna_crossings.toml adds the crossings of Table 1, which the specification's ranges also allow, and takes the limits of lna.limits.toml through its include.

| Crossing      | Process | Temperature (°C) | VDD (V) | Resistor | Capacitor |
| ------------- | ------- | ---------------: | ------: | -------- | --------- |
| slow_cold     | ss      |              -40 |     1.2 | wcs      | wcs       |
| fast_hot      | ff      |               85 |     1.2 | bcs      | bcs       |
| slow_hot_bcs  | ss      |               85 |     1.2 | bcs      | bcs       |
| fast_cold_wcs | ff      |              -40 |     1.2 | wcs      | wcs       |

## 2 Results

`make crossings` ran `signoff sim` on the rf bench with 40 mismatch samples at the crossings slow_cold, fast_hot, slow_hot_bcs and fast_cold_wcs on the layout netlist, with sign-off's fixed seeds, in build/crossings. Table 2 gives each sampled row at each crossing. Sigma is the sample standard deviation, with n - 1 in the divisor. Cpk is (max - mean) / (3 sigma) for a row with a maximum, (mean - min) / (3 sigma) for a row with a minimum, and the lesser of the two for a row with both. The worst sample is the one nearest to its limit or furthest past it, and Past counts the samples outside the limit. A value on the limit holds, as sign-off judges it.

| Row   | Crossing      | Limit         | Unit | Nominal | Mean    | Sigma   | Worst   | Worst at  | Cpk    | Past |
| ----- | ------------- | ------------- | ---- | ------: | ------: | ------: | ------: | --------- | -----: | ---: |
| s11   | slow_cold     | at most -10   | dB   | -11.901 | -11.826 |  0.0883 | -11.644 | sample 37 |   6.90 |    0 |
| s21   | slow_cold     | at least 10.8 | dB   |  16.355 |  16.387 |   0.333 |  15.418 | sample 37 |   5.59 |    0 |
| nf    | slow_cold     | at most 5.88  | dB   |   3.607 |   3.592 |  0.0536 |   3.733 | sample 25 |  14.22 |    0 |
| power | slow_cold     | 2 to 11.7     | mW   |   7.272 |   7.283 |   0.251 |   7.786 | sample 13 |   5.87 |    0 |
| k     | slow_cold     | at least 1    | none |   26.97 |   26.78 |   0.259 |   26.19 | sample 28 |  33.14 |    0 |
| delta | slow_cold     | at most 1     | none |  0.1653 |  0.1671 | 0.00232 |  0.1726 | sample 37 | 119.87 |    0 |
| s12   | slow_cold     | at most -30   | dB   | -56.660 | -56.676 |   0.157 | -56.309 | sample 37 |  56.70 |    0 |
| s11   | fast_hot      | at most -10   | dB   | -12.358 | -12.281 |  0.0695 | -12.157 | sample 23 |  10.94 |    0 |
| s21   | fast_hot      | at least 10.8 | dB   |  16.964 |  16.996 |   0.176 |  16.469 | sample 37 |  11.76 |    0 |
| nf    | fast_hot      | at most 5.88  | dB   |   4.733 |   4.713 |  0.0380 |   4.811 | sample 25 |  10.23 |    0 |
| power | fast_hot      | 2 to 11.7     | mW   |  11.398 |  11.406 |   0.281 |  11.937 | sample 13 |   0.35 |    5 |
| k     | fast_hot      | at least 1    | none |   36.13 |   35.92 |   0.272 |   35.39 | sample 9  |  42.80 |    0 |
| delta | fast_hot      | at most 1     | none |  0.1406 |  0.1423 | 0.00174 |  0.1468 | sample 37 | 164.63 |    0 |
| s12   | fast_hot      | at most -30   | dB   | -58.168 | -58.185 |   0.147 | -57.818 | sample 37 |  63.91 |    0 |
| s11   | slow_hot_bcs  | at most -10   | dB   | -12.518 | -12.433 |  0.0882 | -12.231 | sample 37 |   9.19 |    0 |
| s21   | slow_hot_bcs  | at least 10.8 | dB   |  13.859 |  13.898 |   0.191 |  13.327 | sample 37 |   5.42 |    0 |
| nf    | slow_hot_bcs  | at most 5.88  | dB   |   5.502 |   5.481 |  0.0426 |   5.592 | sample 25 |   3.12 |    0 |
| power | slow_hot_bcs  | 2 to 11.7     | mW   |   8.792 |   8.801 |   0.229 |   9.242 | sample 13 |   4.22 |    0 |
| k     | slow_hot_bcs  | at least 1    | none |   42.27 |   41.95 |   0.421 |   41.11 | sample 9  |  32.41 |    0 |
| delta | slow_hot_bcs  | at most 1     | none |  0.1457 |  0.1475 | 0.00199 |  0.1525 | sample 37 | 142.84 |    0 |
| s12   | slow_hot_bcs  | at most -30   | dB   | -57.005 | -57.023 |   0.143 | -56.682 | sample 37 |  62.97 |    0 |
| s11   | fast_cold_wcs | at most -10   | dB   | -11.610 | -11.542 |  0.0639 | -11.440 | sample 23 |   8.04 |    0 |
| s21   | fast_cold_wcs | at least 10.8 | dB   |  18.953 |  18.973 |   0.302 |  18.079 | sample 37 |   9.03 |    0 |
| nf    | fast_cold_wcs | at most 5.88  | dB   |   3.128 |   3.116 |  0.0438 |   3.235 | sample 25 |  21.03 |    0 |
| power | fast_cold_wcs | 2 to 11.7     | mW   |   9.297 |   9.302 |   0.300 |   9.889 | sample 38 |   2.66 |    0 |
| k     | fast_cold_wcs | at least 1    | none |   24.17 |   24.04 |   0.200 |   23.58 | sample 28 |  38.35 |    0 |
| delta | fast_cold_wcs | at most 1     | none |  0.1637 |  0.1655 | 0.00193 |  0.1702 | sample 37 | 144.35 |    0 |
| s12   | fast_cold_wcs | at most -30   | dB   | -57.551 | -57.562 |   0.162 | -57.167 | sample 37 |  56.54 |    0 |

Row power at fast_hot has 5 of 40 samples past its limit. The lowest capability over the rows and crossings is Cpk = 0.35, of row power at fast_hot.
