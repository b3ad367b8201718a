Generated file, do not edit. Written by `make mc` with doc/mc/lna_mc.py from N = 200 mismatch samples of each sampled row at each corner, at commit f93e4e1-dirty.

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

Table 2 gives each sampled row at each corner from the 200 samples of `make mc` at commit f93e4e1-dirty, beside the specification's limit and the worst of the 40 samples that the last sign-off judged, read from build/signoff/lna/spec/values.csv. Sigma is the sample standard deviation, with n - 1 in the divisor. Cpk is (max - mean) / (3 sigma) for a row with a maximum, (mean - min) / (3 sigma) for a row with a minimum, and the lesser of the two for a row with both. The worst sample is the one nearest to its limit or furthest past it, and Past counts the samples outside the limit. A value on the limit holds, as sign-off judges it.

| Row   | Corner    | Limit         | Unit | Nominal | Mean    | Sigma   | Worst   | Worst at   | Sign-off worst | Cpk    | Past |
| ----- | --------- | ------------- | ---- | ------: | ------: | ------: | ------: | ---------- | -------------: | -----: | ---: |
| s11   | typical   | at most -10   | dB   | -12.138 | -12.058 |  0.0946 | -11.784 | sample 95  |        -11.913 |   7.25 |    0 |
| s21   | typical   | at least 10.8 | dB   |  16.637 |  16.619 |   0.246 |  15.901 | sample 37  |         15.901 |   7.90 |    0 |
| nf    | typical   | at most 5.88  | dB   |   4.261 |   4.252 |  0.0498 |   4.390 | sample 121 |          4.369 |  10.89 |    0 |
| power | typical   | 2 to 11.7     | mW   |   9.082 |   9.038 |   0.252 |   9.604 | sample 50  |          9.601 |   3.53 |    0 |
| k     | typical   | at least 1    | none |   31.42 |   31.22 |   0.283 |   30.59 | sample 45  |          30.70 |  35.62 |    0 |
| delta | typical   | at most 1     | none |  0.1530 |  0.1550 | 0.00204 |  0.1621 | sample 95  |         0.1598 | 137.92 |    0 |
| s12   | typical   | at most -30   | dB   | -57.320 | -57.305 |   0.148 | -56.880 | sample 107 |        -56.968 |  61.50 |    0 |
| s11   | slow_hot  | at most -10   | dB   | -11.376 | -11.294 |  0.0985 | -10.991 | sample 95  |        -11.083 |   4.38 |    0 |
| s21   | slow_hot  | at least 10.8 | dB   |  13.935 |  13.919 |   0.236 |  13.228 | sample 37  |         13.228 |   4.40 |    0 |
| nf    | slow_hot  | at most 5.88  | dB   |   5.271 |   5.262 |  0.0552 |   5.420 | sample 121 |          5.387 |   3.73 |    0 |
| power | slow_hot  | 2 to 11.7     | mW   |   7.768 |   7.731 |   0.206 |   8.202 | sample 50  |          8.197 |   6.41 |    0 |
| k     | slow_hot  | at least 1    | none |   35.12 |   34.85 |   0.347 |   33.99 | sample 45  |          34.32 |  32.53 |    0 |
| delta | slow_hot  | at most 1     | none |  0.1748 |  0.1771 | 0.00237 |  0.1851 | sample 95  |         0.1829 | 115.86 |    0 |
| s12   | slow_hot  | at most -30   | dB   | -56.464 | -56.451 |   0.131 | -56.062 | sample 107 |        -56.159 |  67.27 |    0 |
| s11   | fast_cold | at most -10   | dB   | -12.324 | -12.263 |  0.0894 | -12.041 | sample 139 |        -12.139 |   8.43 |    0 |
| s21   | fast_cold | at least 10.8 | dB   |  19.129 |  19.109 |   0.244 |  18.401 | sample 37  |         18.401 |  11.36 |    0 |
| nf    | fast_cold | at most 5.88  | dB   |   3.250 |   3.242 |  0.0412 |   3.352 | sample 121 |          3.342 |  21.36 |    0 |
| power | fast_cold | 2 to 11.7     | mW   |  10.633 |  10.578 |   0.307 |  11.261 | sample 38  |         11.261 |   1.22 |    0 |
| k     | fast_cold | at least 1    | none |   28.05 |   27.90 |   0.229 |   27.41 | sample 45  |          27.47 |  39.15 |    0 |
| delta | fast_cold | at most 1     | none |  0.1405 |  0.1422 | 0.00167 |  0.1479 | sample 95  |         0.1459 | 171.49 |    0 |
| s12   | fast_cold | at most -30   | dB   | -58.238 | -58.220 |   0.162 | -57.773 | sample 107 |        -57.848 |  58.12 |    0 |

The lowest capability over the rows and corners is Cpk = 1.22, of row power at fast_cold. No sample of any row lies past its limit at any corner.

## 3 Mismatch allowances

The sizer takes the allowance that design/lna/targets.tcl gives a row off the row's margin. It holds what the wiring resistance and the 40 mismatch samples cost at slow_hot in the landed design's sign-off. Table 3 compares each allowance with three standard deviations of the 200 samples at slow_hot, and gives the distance from the nominal run to the worst sample towards the limit. The allowance holds the cost of the wiring as well as that of mismatch, and it is set here against three standard deviations of mismatch alone. An allowance smaller than 3 sigma is therefore short before the wiring takes its part.

| Row | Unit | Allowance | 3 sigma | Nominal to worst | Allowance against 3 sigma |
| --- | ---- | --------: | ------: | ---------------: | ------------------------- |
| s11 | dB   |     0.260 |   0.296 |            0.386 | smaller than 3 sigma      |
| s21 | dB   |     1.120 |   0.709 |            0.707 | at least 3 sigma          |
| nf  | dB   |     0.260 |   0.166 |            0.149 | at least 3 sigma          |

The allowance of s11 is smaller than three standard deviations at slow_hot. The worst of the 200 samples lies further from the nominal run than the allowance for s11. The sizer has no allowance for power, k, delta and s12.

## 4 Histograms

Each histogram shows the 200 samples of one row at one corner from `make mc` at commit f93e4e1-dirty. The red line is the limit, the dashed line the worst of the last sign-off and the dotted line the nominal run. A limit far from the samples is named beside the plot instead. Table 4 places the histograms by row and corner.

| Row   | typical                                       | slow_hot                                        | fast_cold                                         |
| ----- | --------------------------------------------- | ----------------------------------------------- | ------------------------------------------------- |
| s11   | ![s11 at typical](lna_mc/s11_typical.png)     | ![s11 at slow_hot](lna_mc/s11_slow_hot.png)     | ![s11 at fast_cold](lna_mc/s11_fast_cold.png)     |
| s21   | ![s21 at typical](lna_mc/s21_typical.png)     | ![s21 at slow_hot](lna_mc/s21_slow_hot.png)     | ![s21 at fast_cold](lna_mc/s21_fast_cold.png)     |
| nf    | ![nf at typical](lna_mc/nf_typical.png)       | ![nf at slow_hot](lna_mc/nf_slow_hot.png)       | ![nf at fast_cold](lna_mc/nf_fast_cold.png)       |
| power | ![power at typical](lna_mc/power_typical.png) | ![power at slow_hot](lna_mc/power_slow_hot.png) | ![power at fast_cold](lna_mc/power_fast_cold.png) |
| k     | ![k at typical](lna_mc/k_typical.png)         | ![k at slow_hot](lna_mc/k_slow_hot.png)         | ![k at fast_cold](lna_mc/k_fast_cold.png)         |
| delta | ![delta at typical](lna_mc/delta_typical.png) | ![delta at slow_hot](lna_mc/delta_slow_hot.png) | ![delta at fast_cold](lna_mc/delta_fast_cold.png) |
| s12   | ![s12 at typical](lna_mc/s12_typical.png)     | ![s12 at slow_hot](lna_mc/s12_slow_hot.png)     | ![s12 at fast_cold](lna_mc/s12_fast_cold.png)     |
