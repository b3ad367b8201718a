Generated file, do not edit. Written by `make crossings` with doc/mc/lna_mc.py from 40 mismatch samples of each sampled row at each crossing, at commit 6733374-dirty.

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
| s11   | slow_cold     | at most -10   | dB   | -11.917 | -11.817 |   0.103 | -11.586 | sample 16 |   5.91 |    0 |
| s21   | slow_cold     | at least 10.8 | dB   |  16.075 |  15.973 |   0.330 |  15.192 | sample 29 |   5.23 |    0 |
| nf    | slow_cold     | at most 5.88  | dB   |   3.660 |   3.669 |  0.0607 |   3.802 | sample 29 |  12.14 |    0 |
| power | slow_cold     | 2 to 11.7     | mW   |   7.045 |   6.950 |   0.231 |   7.394 | sample 32 |   6.87 |    0 |
| k     | slow_cold     | at least 1    | none |   27.15 |   27.00 |   0.243 |   26.35 | sample 10 |  35.67 |    0 |
| delta | slow_cold     | at most 1     | none |  0.1701 |  0.1727 | 0.00219 |  0.1779 | sample 29 | 125.80 |    0 |
| s12   | slow_cold     | at most -30   | dB   | -56.705 | -56.652 |   0.161 | -56.312 | sample 29 |  55.02 |    0 |
| s11   | fast_hot      | at most -10   | dB   | -12.592 | -12.516 |   0.102 | -12.259 | sample 16 |   8.23 |    0 |
| s21   | fast_hot      | at least 10.8 | dB   |  16.675 |  16.627 |   0.185 |  16.251 | sample 29 |  10.49 |    0 |
| nf    | fast_hot      | at most 5.88  | dB   |   4.793 |   4.791 |  0.0470 |   4.878 | sample 28 |   7.73 |    0 |
| power | fast_hot      | 2 to 11.7     | mW   |  11.037 |  10.921 |   0.260 |  11.431 | sample 32 |   1.00 |    0 |
| k     | fast_hot      | at least 1    | none |   36.33 |   36.08 |   0.208 |   35.70 | sample 5  |  56.27 |    0 |
| delta | fast_hot      | at most 1     | none |  0.1423 |  0.1443 | 0.00169 |  0.1486 | sample 16 | 168.81 |    0 |
| s12   | fast_hot      | at most -30   | dB   | -58.195 | -58.145 |   0.152 | -57.857 | sample 29 |  61.84 |    0 |
| s11   | slow_hot_bcs  | at most -10   | dB   | -12.547 | -12.448 |   0.107 | -12.174 | sample 16 |   7.65 |    0 |
| s21   | slow_hot_bcs  | at least 10.8 | dB   |  13.542 |  13.497 |   0.198 |  13.061 | sample 29 |   4.54 |    0 |
| nf    | slow_hot_bcs  | at most 5.88  | dB   |   5.576 |   5.575 |  0.0530 |   5.672 | sample 29 |   1.92 |    0 |
| power | slow_hot_bcs  | 2 to 11.7     | mW   |   8.512 |   8.421 |   0.211 |   8.833 | sample 32 |   5.18 |    0 |
| k     | slow_hot_bcs  | at least 1    | none |   42.63 |   42.24 |   0.317 |   41.63 | sample 5  |  43.42 |    0 |
| delta | slow_hot_bcs  | at most 1     | none |  0.1501 |  0.1524 | 0.00192 |  0.1572 | sample 16 | 146.81 |    0 |
| s12   | slow_hot_bcs  | at most -30   | dB   | -57.037 | -56.992 |   0.148 | -56.700 | sample 29 |  60.66 |    0 |
| s11   | fast_cold_wcs | at most -10   | dB   | -11.787 | -11.714 |  0.0935 | -11.487 | sample 16 |   6.11 |    0 |
| s21   | fast_cold_wcs | at least 10.8 | dB   |  18.694 |  18.593 |   0.303 |  17.908 | sample 29 |   8.56 |    0 |
| nf    | fast_cold_wcs | at most 5.88  | dB   |   3.171 |   3.179 |  0.0506 |   3.283 | sample 29 |  17.80 |    0 |
| power | fast_cold_wcs | 2 to 11.7     | mW   |   9.006 |   8.886 |   0.279 |   9.412 | sample 32 |   3.36 |    0 |
| k     | fast_cold_wcs | at least 1    | none |   24.28 |   24.17 |   0.195 |   23.63 | sample 10 |  39.65 |    0 |
| delta | fast_cold_wcs | at most 1     | none |  0.1663 |  0.1686 | 0.00185 |  0.1725 | sample 16 | 149.67 |    0 |
| s12   | fast_cold_wcs | at most -30   | dB   | -57.592 | -57.531 |   0.168 | -57.192 | sample 29 |  54.57 |    0 |

No sample of any row lies past its limit at any crossing. The lowest capability over the rows and crossings is Cpk = 1.00, of row power at fast_hot.
