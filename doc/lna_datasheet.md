Generated file, do not edit. Written by `make datasheet` with cace/datasheet.py from the CACE run RUN_2026-12-24_16-15-06, netlist source rcx, at commit c6e26ab.

# LNA datasheet

Inductorless current-reuse wideband LNA, 0.7 to 4.6 GHz at 1.2 V, with enable. The block is drawn in the ihp-sg13g2 PDK.

## 1 Pins

Table 1 lists the pins of the block.

| Pin | Type    | Direction | Range      | Description                                                      |
| --- | ------- | --------- | ---------: | ---------------------------------------------------------------- |
| IN  | signal  | input     |            | RF input, DC-coupled, 50 ohm source through the board's DC block |
| OUT | signal  | output    |            | RF output into 50 ohm                                            |
| EN  | digital | input     | 0 to 1.2 V | Enable, high biases the amplifier, low takes it to leakage       |
| VDD | power   | inout     |      1.2 V | Supply                                                           |
| VSS | ground  | inout     |            | Ground                                                           |

## 2 Conditions

The CACE run RUN_2026-12-24_16-15-06 simulated every parameter at the nine points of Table 2, the MOS corners against the temperatures. The resistor and capacitor corners beside each MOS corner are those of cace/passives, and the supply is the one that each point's conditions.yaml gives.

| Point | MOS corner | Resistor | Capacitor | Temperature (°C) | VDD (V) | rf folder | wake folder |
| ----- | ---------- | -------- | --------- | ---------------- | ------: | --------- | ----------- |
| 1     | mos_tt     | res_typ  | cap_typ   | -40              |     1.2 | run_0     | run_0       |
| 2     | mos_tt     | res_typ  | cap_typ   | 27               |     1.2 | run_3     | run_3       |
| 3     | mos_tt     | res_typ  | cap_typ   | 85               |     1.2 | run_6     | run_6       |
| 4     | mos_ss     | res_wcs  | cap_wcs   | -40              |     1.2 | run_1     | run_1       |
| 5     | mos_ss     | res_wcs  | cap_wcs   | 27               |     1.2 | run_4     | run_4       |
| 6     | mos_ss     | res_wcs  | cap_wcs   | 85               |     1.2 | run_7     | run_7       |
| 7     | mos_ff     | res_bcs  | cap_bcs   | -40              |     1.2 | run_2     | run_2       |
| 8     | mos_ff     | res_bcs  | cap_bcs   | 27               |     1.2 | run_5     | run_5       |
| 9     | mos_ff     | res_bcs  | cap_bcs   | 85               |     1.2 | run_8     | run_8       |

## 3 Results

### 3.1 RF

Table 3 gives the results of parameter rf (S-parameters, noise figure and supply power, 0.7 to 4.6 GHz) from the CACE run RUN_2026-12-24_16-15-06. The limits are the locked rows of lna.limits.toml in the unit column, and a stretch row is printed only. Each point's value is in the unit column. The status is CACE's, as summary.md gives it.

| Result   | Unit | Min  | Max  | Row     | mos_tt -40 °C | mos_tt 27 °C | mos_tt 85 °C | mos_ss -40 °C | mos_ss 27 °C | mos_ss 85 °C | mos_ff -40 °C | mos_ff 27 °C | mos_ff 85 °C | Status |
| -------- | ---- | ---: | ---: | ------- | ------------: | -----------: | -----------: | ------------: | -----------: | -----------: | ------------: | -----------: | -----------: | ------ |
| Power    | mW   |  2.0 | 11.7 | binding |         8.724 |        9.082 |        9.385 |         7.272 |        7.528 |        7.768 |        10.633 |       11.060 |       11.398 | Pass ✅ |
| S11      | dB   |      |  -10 | binding |        -12.23 |       -12.14 |       -11.96 |        -11.90 |       -11.68 |       -11.38 |        -12.32 |       -12.38 |       -12.36 | Pass ✅ |
| S21      | dB   | 10.8 |      | binding |         17.57 |        16.64 |        15.41 |         16.36 |        15.26 |        13.94 |         19.13 |        18.21 |        16.96 | Pass ✅ |
| NF       | dB   |      | 5.88 | binding |          3.45 |         4.26 |         5.00 |          3.61 |         4.48 |         5.27 |          3.25 |         4.02 |         4.73 | Pass ✅ |
| K        |      |    1 |      | binding |        27.823 |       31.418 |       35.858 |        26.968 |       30.639 |       35.120 |        28.052 |       31.630 |       36.126 | Pass ✅ |
| Delta    |      |      |    1 | binding |         0.152 |        0.153 |        0.156 |         0.165 |        0.169 |        0.175 |         0.140 |        0.139 |        0.141 | Pass ✅ |
| S12      | dB   |      |  -30 | binding |        -57.31 |       -57.32 |       -57.23 |        -56.66 |       -56.59 |       -56.46 |        -58.24 |       -58.26 |       -58.17 | Pass ✅ |
| S21 peak | dB   | 15.3 |      | stretch |         27.21 |        26.02 |        24.64 |         27.25 |        25.95 |        24.49 |         27.48 |        26.31 |        24.92 | Pass ✅ |
| FOM      |      | 9.67 |      | stretch |       111.347 |       61.203 |       34.125 |       116.201 |       61.645 |       33.566 |       115.838 |       64.206 |       35.863 | Pass ✅ |

### 3.2 Wake

Table 4 gives the results of parameter wake (Sleep power with EN low and wake time after EN rises) from the CACE run RUN_2026-12-24_16-15-06. The limits are the locked rows of lna.limits.toml in the unit column, and a stretch row is printed only. Each point's value is in the unit column. The status is CACE's, as summary.md gives it.

| Result      | Unit | Min | Max | Row     | mos_tt -40 °C | mos_tt 27 °C | mos_tt 85 °C | mos_ss -40 °C | mos_ss 27 °C | mos_ss 85 °C | mos_ff -40 °C | mos_ff 27 °C | mos_ff 85 °C | Status |
| ----------- | ---- | --: | --: | ------- | ------------: | -----------: | -----------: | ------------: | -----------: | -----------: | ------------: | -----------: | -----------: | ------ |
| Sleep power | µW   |     |   2 | binding |      0.000303 |       0.0106 |        0.138 |     0.0000326 |     0.000643 |       0.0139 |       0.00240 |       0.0653 |        0.635 | Pass ✅ |
| Wake time   | ns   |     |     | stretch |          98.9 |         86.6 |         74.4 |         132.8 |        122.1 |        107.1 |          67.4 |         57.3 |         49.0 | Pass ✅ |

## 4 Plots

Figures 1 to 3 show S21, S11 and the noise figure of the nine points of the CACE run RUN_2026-12-24_16-15-06 against frequency. The grey span is the band from 0.7 to 4.6 GHz, and the black line in it is the locked limit.

![Figure 1. S21, run RUN_2026-12-24_16-15-06](lna_datasheet/s21.png)

Figure 1. S21 against frequency, run RUN_2026-12-24_16-15-06.

![Figure 2. S11, run RUN_2026-12-24_16-15-06](lna_datasheet/s11.png)

Figure 2. S11 against frequency, run RUN_2026-12-24_16-15-06.

![Figure 3. Noise figure, run RUN_2026-12-24_16-15-06](lna_datasheet/nf.png)

Figure 3. Noise figure against frequency, run RUN_2026-12-24_16-15-06.

## 5 Comparison with sign-off

Table 5 compares the noise figure of point mos_tt at 27 °C of the CACE run RUN_2026-12-24_16-15-06 (run_3) with the nominal figure nf_max_db that sign-off printed in build/signoff/lna/spec/rf/typical/post.log. When both simulate the same netlist, the two agree within 0.005 dB.

| Figure             | CACE (dB) | Sign-off (dB) | Difference (dB) | Tolerance (dB) | Result |
| ------------------ | --------: | ------------: | --------------: | -------------: | ------ |
| NF (mos_tt, 27 °C) |   4.26091 |       4.26091 |        +0.00000 |          0.005 | within |
