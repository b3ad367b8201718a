Generated file, do not edit. Written by `make datasheet` with cace/datasheet.py from the CACE run RUN_2026-12-25_00-08-05, netlist source rcx, at commit 4746f6b.

# LNA datasheet

Inductorless current-reuse wideband LNA, 0.7 to 4.6 GHz at 1.2 V, with enable. The block is drawn in the ihp-sg13g2 PDK.

## 1 Design

Figures 1 and 2 show the schematic and the layout of the block, as `make pictures` writes them.

![Figure 1. Schematic](pictures/lna.svg)

Figure 1. Schematic of the LNA.

![Figure 2. Layout](pictures/lna_layout.png)

Figure 2. Layout of the LNA.

## 2 Pins

Table 1 lists the pins of the block.

| Pin | Type    | Direction | Range      | Description                                                      |
| --- | ------- | --------- | ---------: | ---------------------------------------------------------------- |
| IN  | signal  | input     |            | RF input, DC-coupled, 50 ohm source through the board's DC block |
| OUT | signal  | output    |            | RF output into 50 ohm                                            |
| EN  | digital | input     | 0 to 1.2 V | Enable, high biases the amplifier, low takes it to leakage       |
| VDD | power   | inout     |      1.2 V | Supply                                                           |
| VSS | ground  | inout     |            | Ground                                                           |

## 3 Conditions

The CACE run RUN_2026-12-25_00-08-05 simulated every parameter at the nine points of Table 2, the MOS corners against the temperatures. The resistor and capacitor corners beside each MOS corner are those of cace/passives, and the supply is the one that each point's conditions.yaml gives.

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

## 4 Results

### 4.1 RF

Table 3 gives the results of parameter rf (S-parameters, noise figure and supply power, 0.7 to 4.6 GHz) from the CACE run RUN_2026-12-25_00-08-05. The limits are the locked rows of lna.limits.toml in the unit column, and a stretch row is printed only. Each point's value is in the unit column. The status is CACE's, as summary.md gives it, except that a row without a limit is shown as measured.

| Result   | Unit | Min  | Max  | Row     | mos_tt -40 °C | mos_tt 27 °C | mos_tt 85 °C | mos_ss -40 °C | mos_ss 27 °C | mos_ss 85 °C | mos_ff -40 °C | mos_ff 27 °C | mos_ff 85 °C | Status |
| -------- | ---- | ---: | ---: | ------- | ------------: | -----------: | -----------: | ------------: | -----------: | -----------: | ------------: | -----------: | -----------: | ------ |
| Power    | mW   |  2.0 | 11.7 | binding |         8.451 |        8.796 |        9.086 |         7.045 |        7.290 |        7.520 |        10.301 |       10.712 |       11.037 | Pass ✅ |
| S11      | dB   |      |  -10 | binding |        -12.38 |       -12.25 |       -12.02 |        -11.92 |       -11.66 |       -11.32 |        -12.64 |       -12.67 |       -12.59 | Pass ✅ |
| S21      | dB   | 10.8 |      | binding |         17.30 |        16.35 |        15.11 |         16.08 |        14.96 |        13.63 |         18.87 |        17.93 |        16.67 | Pass ✅ |
| NF       | dB   |      | 5.88 | binding |          3.50 |         4.32 |         5.07 |          3.66 |         4.54 |         5.34 |          3.29 |         4.07 |         4.79 | Pass ✅ |
| K        |      |    1 |      | binding |        28.009 |       31.610 |       36.064 |        27.154 |       30.837 |       35.337 |        28.237 |       31.819 |       36.329 | Pass ✅ |
| Delta    |      |      |    1 | binding |         0.155 |        0.156 |        0.161 |         0.170 |        0.175 |        0.181 |         0.141 |        0.140 |        0.142 | Pass ✅ |
| S12      | dB   |      |  -30 | binding |        -57.35 |       -57.36 |       -57.27 |        -56.70 |       -56.63 |       -56.51 |        -58.27 |       -58.29 |       -58.19 | Pass ✅ |
| S21 peak | dB   | 15.3 |      | stretch |         26.70 |        25.51 |        24.11 |         26.72 |        25.41 |        23.95 |         26.98 |        25.81 |        24.41 | Pass ✅ |
| FOM      |      | 9.67 |      | stretch |       101.134 |       55.485 |       30.855 |       104.895 |       55.529 |       30.151 |       105.945 |       58.612 |       32.654 | Pass ✅ |

### 4.2 Wake

Table 4 gives the results of parameter wake (Sleep power with EN low and wake time after EN rises) from the CACE run RUN_2026-12-25_00-08-05. The limits are the locked rows of lna.limits.toml in the unit column, and a stretch row is printed only. Each point's value is in the unit column. The status is CACE's, as summary.md gives it, except that a row without a limit is shown as measured.

| Result      | Unit | Min | Max | Row     | mos_tt -40 °C | mos_tt 27 °C | mos_tt 85 °C | mos_ss -40 °C | mos_ss 27 °C | mos_ss 85 °C | mos_ff -40 °C | mos_ff 27 °C | mos_ff 85 °C | Status   |
| ----------- | ---- | --: | --: | ------- | ------------: | -----------: | -----------: | ------------: | -----------: | -----------: | ------------: | -----------: | -----------: | -------- |
| Sleep power | µW   |     |   2 | binding |      0.000294 |       0.0103 |        0.134 |     0.0000320 |     0.000625 |       0.0135 |       0.00234 |       0.0635 |        0.617 | Pass ✅   |
| Wake time   | ns   |     |     | stretch |          98.3 |         86.0 |         73.9 |         131.9 |        121.3 |        106.4 |          67.1 |         57.0 |         48.7 | Measured |

## 5 Plots

Figures 3 to 5 show S21, S11 and the noise figure of the nine points of the CACE run RUN_2026-12-25_00-08-05 against frequency. The grey span is the band from 0.7 to 4.6 GHz, and the black line in it is the locked limit.

![Figure 3. S21, run RUN_2026-12-25_00-08-05](lna_datasheet/s21.png)

Figure 3. S21 against frequency, run RUN_2026-12-25_00-08-05.

![Figure 4. S11, run RUN_2026-12-25_00-08-05](lna_datasheet/s11.png)

Figure 4. S11 against frequency, run RUN_2026-12-25_00-08-05.

![Figure 5. Noise figure, run RUN_2026-12-25_00-08-05](lna_datasheet/nf.png)

Figure 5. Noise figure against frequency, run RUN_2026-12-25_00-08-05.

## 6 Comparison with sign-off

Table 5 compares the noise figure of point mos_tt at 27 °C of the CACE run RUN_2026-12-25_00-08-05 (run_3) with the nominal figure nf_max_db that sign-off printed in build/signoff/lna/spec/rf/typical/post.log. When both simulate the same netlist, the two agree within 0.005 dB.

| Figure             | CACE (dB) | Sign-off (dB) | Difference (dB) | Tolerance (dB) | Result |
| ------------------ | --------: | ------------: | --------------: | -------------: | ------ |
| NF (mos_tt, 27 °C) |   4.31838 |       4.31838 |        +0.00000 |          0.005 | within |
