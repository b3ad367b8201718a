Generated file, do not edit. Written by `make mc` with doc/mc/lna_mc.py from N = 200 mismatch samples of each sampled row at each corner, at commit 6733374.

# Monte Carlo yield of the LNA

## 1 Runs

`make mc` ran `signoff sim` on the rf bench with 200 mismatch samples at each of the corners typical, slow_hot and fast_cold of lna.limits.toml, each in a folder of its own, with sign-off's fixed seeds. The nominal figure of each corner comes from the post log of the corner's run without mismatch. Table 1 lists the runs.

| Bench | Corner    | Folder                | Samples | Netlist |
| ----- | --------- | --------------------- | ------: | ------- |
| rf    | typical   | build/mc/rf/typical   |     200 | layout  |
| rf    | slow_hot  | build/mc/rf/slow_hot  |     200 | layout  |
| rf    | fast_cold | build/mc/rf/fast_cold |     200 | layout  |

Samples 1 to 40 of the runs equal the 40 samples of the last sign-off, read from build/signoff/lna/spec/values.csv, in 21 of the 21 rows and corners.

## 2 Capability

Table 2 gives each sampled row at each corner from the 200 samples of `make mc` at commit 6733374, beside the specification's limit and the worst of the 40 samples that the last sign-off judged, read from build/signoff/lna/spec/values.csv. Sigma is the sample standard deviation, with n - 1 in the divisor. Cpk is (max - mean) / (3 sigma) for a row with a maximum, (mean - min) / (3 sigma) for a row with a minimum, and the lesser of the two for a row with both. The worst sample is the one nearest to its limit or furthest past it, and Past counts the samples outside the limit. A value on the limit holds, as sign-off judges it.

| Row   | Corner    | Limit         | Unit | Nominal | Mean    | Sigma   | Worst   | Worst at   | Sign-off worst | Cpk    | Past |
| ----- | --------- | ------------- | ---- | ------: | ------: | ------: | ------: | ---------- | -------------: | -----: | ---: |
| s11   | typical   | at most -10   | dB   | -12.247 | -12.174 |  0.0978 | -11.906 | sample 16  |        -11.906 |   7.41 |    0 |
| s21   | typical   | at least 10.8 | dB   |  16.352 |  16.348 |   0.236 |  15.691 | sample 29  |         15.691 |   7.82 |    0 |
| nf    | typical   | at most 5.88  | dB   |   4.318 |   4.309 |  0.0500 |   4.441 | sample 96  |          4.434 |  10.47 |    0 |
| power | typical   | 2 to 11.7     | mW   |   8.796 |   8.770 |   0.226 |   9.315 | sample 87  |          9.161 |   4.32 |    0 |
| k     | typical   | at least 1    | none |   31.61 |   31.43 |   0.265 |   30.80 | sample 139 |          30.88 |  38.30 |    0 |
| delta | typical   | at most 1     | none |  0.1564 |  0.1582 | 0.00196 |  0.1639 | sample 139 |         0.1631 | 143.49 |    0 |
| s12   | typical   | at most -30   | dB   | -57.356 | -57.351 |   0.142 | -56.934 | sample 96  |        -56.989 |  64.38 |    0 |
| s11   | slow_hot  | at most -10   | dB   | -11.316 | -11.243 |  0.0980 | -10.983 | sample 16  |        -10.983 |   4.23 |    0 |
| s21   | slow_hot  | at least 10.8 | dB   |  13.627 |  13.624 |   0.227 |  12.992 | sample 29  |         12.992 |   4.15 |    0 |
| nf    | slow_hot  | at most 5.88  | dB   |   5.341 |   5.331 |  0.0553 |   5.478 | sample 96  |          5.469 |   3.31 |    0 |
| power | slow_hot  | 2 to 11.7     | mW   |   7.520 |   7.498 |   0.185 |   7.949 | sample 122 |          7.824 |   7.57 |    0 |
| k     | slow_hot  | at least 1    | none |   35.34 |   35.10 |   0.314 |   34.33 | sample 139 |          34.55 |  36.21 |    0 |
| delta | slow_hot  | at most 1     | none |  0.1814 |  0.1834 | 0.00223 |  0.1894 | sample 139 |         0.1889 | 121.95 |    0 |
| s12   | slow_hot  | at most -30   | dB   | -56.511 | -56.507 |   0.125 | -56.141 | sample 96  |        -56.189 |  70.78 |    0 |
| s11   | fast_cold | at most -10   | dB   | -12.645 | -12.585 |  0.0916 | -12.353 | sample 16  |        -12.353 |   9.40 |    0 |
| s21   | fast_cold | at least 10.8 | dB   |  18.866 |  18.861 |   0.235 |  18.213 | sample 29  |         18.213 |  11.43 |    0 |
| nf    | fast_cold | at most 5.88  | dB   |   3.294 |   3.286 |  0.0415 |   3.394 | sample 96  |          3.389 |  20.86 |    0 |
| power | fast_cold | 2 to 11.7     | mW   |  10.300 |  10.270 |   0.277 |  10.949 | sample 87  |         10.735 |   1.72 |    0 |
| k     | fast_cold | at least 1    | none |   28.24 |   28.10 |   0.218 |   27.57 | sample 139 |          27.61 |  41.45 |    0 |
| delta | fast_cold | at most 1     | none |  0.1409 |  0.1424 | 0.00159 |  0.1472 | sample 139 |         0.1463 | 179.88 |    0 |
| s12   | fast_cold | at most -30   | dB   | -58.266 | -58.259 |   0.156 | -57.798 | sample 96  |        -57.866 |  60.53 |    0 |

The lowest capability over the rows and corners is Cpk = 1.72, of row power at fast_cold. No sample of any row lies past its limit at any corner.

## 3 Mismatch allowances

The sizer takes the allowance that design/lna/targets.tcl gives a row off the row's margin. It holds what the wiring resistance and the 40 mismatch samples cost at slow_hot in the landed design's sign-off. Table 3 compares each allowance with three standard deviations of the 200 samples at slow_hot, and gives the distance from the nominal run to the worst sample towards the limit. The allowance holds the cost of the wiring as well as that of mismatch, and it is set here against three standard deviations of mismatch alone. An allowance smaller than 3 sigma is therefore short before the wiring takes its part.

| Row | Unit | Allowance | 3 sigma | Nominal to worst | Allowance against 3 sigma |
| --- | ---- | --------: | ------: | ---------------: | ------------------------- |
| s11 | dB   |     0.260 |   0.294 |            0.333 | smaller than 3 sigma      |
| s21 | dB   |     1.120 |   0.681 |            0.635 | at least 3 sigma          |
| nf  | dB   |     0.260 |   0.166 |            0.137 | at least 3 sigma          |

The allowance of s11 is smaller than three standard deviations at slow_hot. The worst of the 200 samples lies further from the nominal run than the allowance for s11. The sizer has no allowance for power, k, delta and s12.

## 4 Histograms

Each histogram shows the 200 samples of one row at one corner from `make mc` at commit 6733374. The red line is the limit, the dashed line the worst of the last sign-off and the dotted line the nominal run. A limit far from the samples is named beside the plot instead. Table 4 places the histograms by row and corner.

| Row   | typical                                       | slow_hot                                        | fast_cold                                         |
| ----- | --------------------------------------------- | ----------------------------------------------- | ------------------------------------------------- |
| s11   | ![s11 at typical](lna_mc/s11_typical.png)     | ![s11 at slow_hot](lna_mc/s11_slow_hot.png)     | ![s11 at fast_cold](lna_mc/s11_fast_cold.png)     |
| s21   | ![s21 at typical](lna_mc/s21_typical.png)     | ![s21 at slow_hot](lna_mc/s21_slow_hot.png)     | ![s21 at fast_cold](lna_mc/s21_fast_cold.png)     |
| nf    | ![nf at typical](lna_mc/nf_typical.png)       | ![nf at slow_hot](lna_mc/nf_slow_hot.png)       | ![nf at fast_cold](lna_mc/nf_fast_cold.png)       |
| power | ![power at typical](lna_mc/power_typical.png) | ![power at slow_hot](lna_mc/power_slow_hot.png) | ![power at fast_cold](lna_mc/power_fast_cold.png) |
| k     | ![k at typical](lna_mc/k_typical.png)         | ![k at slow_hot](lna_mc/k_slow_hot.png)         | ![k at fast_cold](lna_mc/k_fast_cold.png)         |
| delta | ![delta at typical](lna_mc/delta_typical.png) | ![delta at slow_hot](lna_mc/delta_slow_hot.png) | ![delta at fast_cold](lna_mc/delta_fast_cold.png) |
| s12   | ![s12 at typical](lna_mc/s12_typical.png)     | ![s12 at slow_hot](lna_mc/s12_slow_hot.png)     | ![s12 at fast_cold](lna_mc/s12_fast_cold.png)     |
