# ossa-sizer

## 1 Design

ossa-sizer sizes the front end of a duty-cycled wideband receiver on IHP SG13G2 and carries each block through layout to sign-off. The receiver tile sleeps most of the time, so every block has an enable that takes its supply current to leakage.

The first block is an inductorless current-reuse low-noise amplifier for 0.7 to 4.6 GHz at 1.2 V, after the paper "Ultra-wideband low-noise amplifier using resistive feedback and a current-reuse structure" with its inductors removed. Stages 1 and 2 are current-reuse inverters with resistive shunt feedback, stage 3 is a common-source stage with a resistive load that drives 50 ohm, and a resistor-set mirror biases all three. IN is DC-coupled, so the board holds the DC block. A 32.768 kHz Pierce oscillator core follows in a later release.

Every device value of the LNA lives in design/lna/sizes.tcl, which the sizer writes from the targets in design/lna/targets.tcl and the gm/ID tables (section 9). The xschem schematic and the KLayout script both read it, so a change of one size reaches every view through `make`.

The schematic of the LNA is shown below. The signal runs from IN on the left through the three stages to OUT on the right, and the enable inverter and the bias mirror sit under it in areas of their own. The picture is written by `make pictures` (section 5).

![Schematic of the LNA](doc/pictures/lna.svg)

## 2 Set-up on a fresh machine

The first command builds every view of the LNA and runs sign-off on it. The second passes the tests.

```
.ci/install && make signoff
.ci/install && make test
```

`.ci/run` does both, runs `make mutants` (section 11.2), writes the pictures again and fails when they differ from the committed ones, runs the CACE datasheet on the schematic (section 10) and prints the open items. `.ci/install` installs the Debian packages that the project uses, makes the CACE venv and stops when a tool that comes with the machine is missing.

## 3 Tools

The project needs the tools in the following table.

| tool | use |
|------|-----|
| signoff | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 | benches, with the kit's OSDI models |
| xschem | schematic and testbench netlists, with the kit's xschemrc |
| KLayout | layout from the kit's SG13_dev PCells |
| Magic and netgen | extraction and LVS, run by signoff |
| tclsh 8.6 and tcllib | the ossa package, the bench figures and the tests |
| CACE 2.13.0 | the LNA's datasheet runs, in the venv build/venv/cace |
| Python 3 with tkinter | CACE and the datasheet generator, from Debian's python3, python3-venv and python3-tk |
| IHP SG13G2 0.3.0 | the kit, under $PDK_ROOT/ihp-sg13g2 |

Every tool runs with PDK=ihp-sg13g2, because the machine default is another kit. `.ci/install` makes the CACE venv from Debian's default Python 3 and installs cace 2.13.0 into it, and makes it again when it does not report that version. CACE imports tkinter when it starts, and Debian's Python 3.11 on this machine has no tk package, so the venv is not made from 3.11. No system Python package is installed or changed.

## 4 Files

The repository is laid out as the following table shows.

| path | contents |
|------|----------|
| design/lna/ | schematic with its generator, symbol, the targets, which alone hold the band, the supply, the port impedance and the DC-block range (section 9.1), generated sizes file, the rf and wake testbenches of the LNA drawn as CACE templates, and the xschemrc that xschem and CACE read there |
| design/picture.tcl | the SVG export of a schematic that `make pictures` runs inside xschem |
| cace/ | the CACE datasheet of the LNA (lna.yaml), which `make` writes with the supply of the targets into build/cace/lna.yaml for CACE, the resistor and capacitor corners beside each MOS corner, and the generator of the datasheet document |
| layout/ | KLayout Python layout scripts, the LEF writer, the project's own layout checks with the matched groups, and the layout picture |
| lef/ | the committed LEF abstract of the LNA |
| lib/ossa/ | the Tcl package: kit paths and corners, the ngspice runner, the gm/ID tables, the kit's passives, the LNA expressions and sizer, the targets by the names that the testbenches and the datasheets give them, the square-law cross-check, the figure of merit, the sizes reader, the rf and wake bench figures, the bench runner with the sign-off deck and the CACE data line, the enable check and the wiring of an extracted netlist |
| bin/ossa | command line of the package |
| lib/python/ | the Python module that the datasheet generator and the Monte Carlo report share |
| benches/ | post scripts of the sign-off benches, and the script that writes their figures as a CACE data line |
| signoff/ | sign-off configuration, the configuration of the corner crossings, the locked specification and the open items |
| tests/ | tcltest suites, their cases and fixtures, the fault patches of sign-off and the mutants of make mutants |
| doc/ | the generated LNA datasheet with its plots, the pictures of the schematics and the layout, the review table, the cases of the plan's reviews and the noise budget of the layout's wiring |
| doc/search/ | the frontier report of the operating-point search |
| doc/mc/ | the Monte Carlo report of the LNA and the report of the corner crossings, with their histograms and lna_mc.py, which writes both |

## 5 Targets

The Makefile has the targets in the following table.

| target | result |
|--------|--------|
| make netlist | build/netlist/lna.spice from xschem, and the sign-off decks build/bench/lna_rf.spice and build/bench/lna_wake.spice from the netlists of the CACE templates (section 10.1) |
| make targets-json | build/targets/lna.json, the band, its points, the supply, the port impedance and the DC-block range of design/lna/targets.tcl, for the CACE datasheet and the datasheet generator |
| make gds | build/gds/lna.gds from layout/lna.py |
| make lef | build/lef/lna.lef from the GDS, which sign-off compares with the committed lef/lna.lef |
| make check-layout | the project's own layout checks on the GDS: guard rings, dummies, matched groups, LU.b and the metal space beside wide lines (layout/README.md, section 5) |
| make tables | build/tables/typical.tbl, slow_hot.tbl and fast_cold.tbl, one ngspice session each, the corners as parallel jobs |
| make size | design/lna/sizes.tcl from the targets and the tables |
| make check-sizes | the sizes from the targets and the tables under build/size, failing when the committed design/lna/sizes.tcl differs and naming the first line that differs |
| make search | build/search/lna_search.txt, the operating-point search within the ranges of the targets on two worker processes (section 9.7). It runs outside CI. |
| make frontier | doc/search/lna_frontier.txt, the best point of the search at each power level of the targets (section 9.7). It runs outside CI. |
| make bench-tables | the table build timed as one session per corner and as one ngspice run per length |
| make test | the tables and the GDS, then every tcltest suite, ending with a line 'N passed, N failed' |
| make signoff | `signoff run signoff/lna.toml` after the netlists, the layout and the LEF |
| make cace | the CACE datasheet on the schematic, then on the extracted netlist (CACE_SOURCES picks either), or the Tcl runner when CACE is missing (section 10) |
| make cace-compare | the NF of the CACE run on the extracted netlist at typical against the last sign-off's (section 10.4) |
| make datasheet | doc/lna_datasheet.md and its plots from the last CACE run on the extracted netlist and the last sign-off |
| make noise-budget | doc/noise_budget/budget.md from the slow_hot folder of the last sign-off, which it does not run |
| make pictures | doc/pictures/lna.svg, tb_rf.svg and tb_wake.svg from the schematics by xschem, and doc/pictures/lna_layout.png from the GDS by KLayout |
| make mutants | make test in a scratch copy of the working tree under each patch of tests/mutants, failing unless each is caught (section 11.2) |
| make mc | doc/mc/lna_mc.md and its histograms from N = 200 mismatch samples of the rf bench at each corner of the specification, beside the worst samples of the last sign-off, which it does not run. It runs outside CI (section 6.6). |
| make crossings | doc/mc/lna_crossings.md from 40 mismatch samples of the rf bench at the four corner crossings of signoff/lna_crossings.toml. It runs outside CI (section 6.6). |

## 6 Datasheet

### 6.1 Pins

The LNA has the pins of the following table.

| pin | direction | function |
|-----|-----------|----------|
| IN | input | RF input, 50 ohm, at the stage-1 drain level, through the board's DC block (section 6.2), specified on the bare pin without pad or ESD load (section 6.3) |
| OUT | output | RF output, 50 ohm, AC-coupled on chip |
| EN | input | enable, asserted high, 1.2 V logic |
| VDD | supply | 1.2 V exactly, decoupled outside the block (section 6.3) |
| VSS | supply | ground and substrate, and the ground of both RF ports |

### 6.2 Operation and the board's DC block

With EN high the mirror sets the current of all three stages. With EN low the series switch M7 opens the reference branch, M8 pulls the mirror line VBN to VSS, and the NMOS gates of the three stages follow it through their bias resistors, so each stack carries only leakage. A small inverter inside the block makes the complement of EN. `tclsh bin/ossa enable --netlist build/netlist/lna.spice --run FOLDER` checks the schematic at the three corners and both levels of EN, and tests/enable.test repeats it on every `make test`. Its figures and limits are in section 6.4.

IN is DC-coupled, so the board holds a series DC-block capacitor between the source and IN, in the range that the following table gives. The range stands in design/lna/targets.tcl as dc_block_range, from which the sizer and both testbenches take it (section 9.1).

| figure | value | reason |
|--------|-------|--------|
| least DC block | 25 pF | 9.1 ohm or less at 0.7 GHz, so that S11 and S21 hold (design review R15). The rf bench holds this value. |
| largest DC block | 100 pF | its decay after a wake stays inside the wake bench's window of 500 ns. The wake bench holds this value. |

In sleep IN follows the stage-1 drain to about 1.14 V, and the DC block charges to that level. After EN rises, IN decays to the active level of about 0.45 V. With the largest block, the decay of IN on the extracted layout has the time constants of the following table, against 100 pF (R1 + 50 ohm) = 44 ns at typical with the 386.0 ohm of R1. They are in_tau_ns of the wake bench in `signoff run signoff/lna.toml` on commit cd4542b (section 6.3). The window of 500 ns after the EN edge holds at least 6.6 of them at every corner, and the post script fails a run whose window holds fewer than five.

| corner | typical | slow_hot | fast_cold |
|--------|---------|----------|-----------|
| decay of IN, 100 pF | 66.7 ns | 75.0 ns | 59.0 ns |

### 6.3 Active figures

The rows are specified at VDD = 1.2 V only, with both RF ports referred to VSS, no inductance in VDD or VSS and no pad or ESD load on the pins, as the sign-off and CACE benches hold them. The block holds no decoupling between VDD and VSS of its own. On the extracted netlist with nominal devices, binding rows fail outside these conditions. The power row fails at fast_cold with VDD 5 % high, because the reference resistor RREF sets the mirror current from VDD, and S21 and NF fail at slow_hot with VDD 10 % low. A tenth of a nanohenry between VSS and the ground of the ports fails S11 at slow_hot, and a nanohenry in series with VDD without decoupling takes K below 1 at fast_cold, so the integration must provide decoupling and a low-inductance common ground. The kit's 2 kV ESD diodes with a pad on IN fail S11 at slow_hot.

The figures below come from the sign-off in `.ci/run` on a clean clone of commit cda7a56 with six cores, beside other jobs. The sizes are those that the sizer wrote at commit cd4542b (section 9.3), and the layout has the source sheets and widened stripes of the layout notes, section 6. The rf bench holds the least DC block of 25 pF. The benches ran on the netlist that Magic extracted from the layout with wire resistance, and sign-off judged each binding row on 40 mismatch samples at each of the three corners. Every binding row held, as the following table shows with the worst of the 40 samples at each corner.

| row | limit | typical | slow_hot | fast_cold | status |
|-----|-------|---------|----------|-----------|--------|
| s11 | at most -10 dB | -12.00 dB | -11.03 dB | -12.45 dB | met |
| s21 | at least 10.8 dB | 15.25 dB | 12.55 dB | 17.77 dB | met |
| nf | at most 5.88 dB | 4.48 dB | 5.53 dB | 3.43 dB | met |
| power | 2 to 11.7 mW | 8.01 to 9.25 mW | 6.88 to 7.89 mW | 9.34 to 10.85 mW | met |
| k | at least 1 | 31.5 | 35.1 | 28.1 | met |
| delta | at most 1 | 0.163 | 0.189 | 0.146 | met |
| s12 | at most -30 dB | -56.93 dB | -56.18 dB | -57.75 dB | met |

The same run printed the nominal figures of each corner, listed in the following table.

| figure | typical | slow_hot | fast_cold |
|--------|---------|----------|-----------|
| power_mw | 8.79 | 7.51 | 10.29 |
| s11_max_db | -12.34 | -11.36 | -12.77 |
| s21_min_db | 16.13 | 13.38 | 18.67 |
| s21_peak_db | 25.51 | 23.95 | 26.98 |
| s12_max_db | -57.42 | -56.60 | -58.30 |
| k_min | 32.3 | 36.1 | 28.8 |
| delta_max | 0.155 | 0.180 | 0.139 |
| nf_max_db | 4.34 | 5.37 | 3.31 |
| fom | 54.4 | 29.6 | 104.1 |

Against the layout of commit cd4542b, whose sign-off gave the worst samples -10.98 dB of S11, 12.99 dB of S21, 5.47 dB of NF and 10.73 mW at fast_cold, the source sheets, the widened stripes and the Metal3 over the drain bands cost 0.44 dB of S21 and 0.06 dB of NF on the worst sample at slow_hot, and the nominal S21 at slow_hot fell from 13.63 to 13.38 dB. The wider drain stripes under the Metal2 source sheets add capacitance to D1 and D2. The worst power at fast_cold rose by 0.12 mW on the same mismatch samples, while the nominal power fell by 0.01 mW.

Against the 1 nF block that the rf bench held before (commit e0c6e0b), the 25 pF block cost 0.38 to 0.45 dB of S11 on the worst sample and up to 0.03 dB of S21 and NF in the sign-off of commit 209f1fd, with the sizes before cd4542b. With the sizes of cd4542b and the layout of cda7a56 the match keeps 1.03 dB at slow_hot.

### 6.4 Sleep and wake

The wake bench (design/lna/tb_wake.sch) starts from the sleep operating point with the largest DC block of 100 pF, a 50 ohm source with a 0.7 GHz tone of 1 mV and a 50 ohm load. EN rises at 5 ns in 0.1 ns, and the transient runs to 505 ns in steps of at most 20 ps. benches/lna_wake_post.tcl takes the amplitude of the output tone in each tone period from its first Fourier component, and wake_ns is the time from the EN edge until that amplitude stays within 1 dB of its final value, the mean of the last 20 periods. A run whose tone does not keep within 0.1 dB of its final value over the last quarter of the window prints no wake_ns and fails. The same run of section 6.3 gave the figures of the following table. The sleep row is judged at every corner, and the wake row is printed without a limit.

| row | limit | typical | slow_hot | fast_cold | status |
|-----|-------|---------|----------|-----------|--------|
| sleep | at most 2 uW | 0.0103 uW | 0.0135 uW | 0.0023 uW | met |
| wake | printed only | 86.6 ns | 107.1 ns | 67.6 ns | measured |

The enable check of section 6.2, run by `ossa enable` on the schematic of commit cd4542b, gave the operating points of the following table, each the worst of the three corners. Its limits are stated in lib/ossa/enable.tcl.

| EN | quantity | worst | corner | limit |
|----|----------|-------|--------|-------|
| low | current of the switch M7 | 0.51 nA | slow_hot | at most 1 uA |
| low | current of the pull-down M8 | 0.65 nA | slow_hot | at most 1 uA |
| low | VBN, GN1, GN2, G5 | 0.90 uV | fast_cold | at most 10 mV |
| low | drain current of M2, M4, M5, M6 | 6.0 nA | slow_hot | at most 1 uA each |
| high | ENB | 0.48 uV | fast_cold | at most 10 mV |
| high | current of the pull-down M8 | 21 pA | slow_hot | at most 1 uA |
| high | current of the mirror M6 | 0.210 mA | slow_hot | at least 0.1 mA |

The wake misses the architecture's aim of 1 dB of the final gain within 100 ns at slow_hot by 7.1 ns. The wake time is not set by the DC block. Scratch runs with the sizes before cd4542b, first quoted at commit d6c722c and neither kept nor repeated, gave 83.5 ns with 25 pF and 86.4 ns with 100 pF on the schematic at typical, and 112.8 ns and 122.8 ns on the extraction at slow_hot with the mismatch of sample 1. It is not set by Rb Cc either, which is at most 7 ns. In the same scratch run on the schematic at typical with 25 pF, VBN rose to 0.50 V within 5 ns of the edge and then crept to its final 0.65 V over about 100 ns, and the interstage node X2, which settles through R2, was still 0.15 V above its final level 100 ns after the edge. In the run of the fault reference_switch_removed in the sign-off of commit cd4542b, whose mirror already conducts in sleep, the tone was within 1 dB after 29 to 34 ns. A switch that holds IN near its active level in sleep was therefore not added. Most of the wake goes into bringing the bias up from VSS, and a faster start of the mirror is not built.

sleep_uw and wake_ns are compared with hand calculations through the netlisted wake bench in tests/wake.test. A stand-in block (tests/cases/lna_wake_standin.spice) with 1.2 Mohm across the supply, an input decay of 50 ns and an output envelope of 1 - exp(-t / 40 ns) reads 1.2000 uW, 88.76 ns against 88.75 ns and 50.0 ns. Synthetic waveforms test the wake time just inside and just past 1 dB on either side, an overshoot, two excursions in both orders, a tone that does not settle, and missing, truncated and garbled files.

### 6.5 Layout and faults

The layout is shown below, with VDD at the top, VSS at the bottom, IN on the left and OUT and EN on the right. The picture is written by `make pictures` from the GDS with the kit's layer colours.

![Layout of the LNA](doc/pictures/lna_layout.png)

The layout of commit cda7a56 is 345.53 by 119.40 um, as `make gds` printed it for the GDS that the sign-off of section 6.3 read. Sign-off gave its area as 41,256 um2. The layout is clean in the kit's full KLayout DRC deck, matched by LVS with pins and device sizes, and its LEF equals the committed lef/lna.lef. The layout notes give its matched groups, the project's own layout checks with their figures and the current density of its Metal1 stripes (layout/README.md, sections 4 to 6). The same run caught all seven faults of signoff/lna.toml and ended with SIGNOFF PASS. r1_past_break put S11 between -9.49 and -8.31 dB on all 120 samples, m5_quarter_width put S21 between 2.85 and 9.59 dB, and reference_switch_removed shorts M7 and drew 1329 to 2029 uW in sleep. guard_ring_removed and dummies_removed were caught by `make check-layout`, which printed guard ring and dummy lines naming lna_m4. Sign-off reported 75 s for the RC extraction, 206 s for the rf and wake benches and 405 s for the faults. The whole `.ci/run` took 32 min of wall time on six cores, beside other jobs of this project.

The noise budget of the LNA wiring gives what the wiring resistance and capacitance of the layout before the sizer cost at slow_hot. The design review findings give an earlier run of the rf bench at two crossings of transistor and passive corners in their section 4, and section 6.6 gives all four crossings with the sizes of cd4542b.

### 6.6 Monte Carlo and crossings

`make mc` runs `signoff sim` on the rf bench of the extracted netlist with 200 mismatch samples at each corner of the specification. It uses sign-off's fixed seeds, so its first 40 samples repeat those that sign-off judged. The report counts the rows and corners in which they do, 21 of 21 at 6733374. doc/mc/lna_mc.py writes the capability of each sampled row at each corner, the sizer's mismatch allowances against three standard deviations at slow_hot and a histogram of each row and corner. The capability Cpk is the distance from the mean to the nearer limit over three standard deviations of the samples. `make crossings` runs the rf bench with 40 mismatch samples at the four crossings of transistor and passive corners that signoff/lna_crossings.toml adds, such as ff at 85 C with the resistors and capacitors at bcs, which the specification's ranges allow but its corners do not hold. Neither target judges a row for sign-off, and both run outside CI.

The power row at fast_cold had the least capability of all rows and corners, and the targets of commit cd4542b lower the currents of stages 1 and 3 for it (section 9.3). The following table gives the power row before and after that change. The figures before come from `make mc` and `make crossings` on the working tree of commit 6b85994 (f93e4e1-dirty in their reports), and those after from the same two commands on a clean clone of commit 6733374, which has the sizes of cd4542b (6733374 in the report of `make mc`, and 6733374-dirty in that of `make crossings`, which ran after `make mc` had rewritten doc/mc). There `make mc` took 146 s of wall time on six cores and `make crossings` 88 s, beside a CI run on two other cores. The committed reports are those of that clone.

| figure | before cd4542b | after cd4542b |
|--------|----------------|---------------|
| Cpk of power at fast_cold, 200 samples | 1.22 | 1.72 |
| worst power at fast_cold, 200 samples | 11.261 mW | 10.949 mW |
| samples past 11.7 mW at ff and 85 C with res and cap bcs, of 40 | 5 | 0 |
| worst power at ff and 85 C with res and cap bcs | 11.937 mW | 11.431 mW |
| Cpk of power at ff and 85 C with res and cap bcs | 0.35 | 1.00 |

After the change no sample of any row lies past its limit at a corner or a crossing. The lowest capability over the rows and corners is 1.72, of the power row at fast_cold, and over the rows and crossings 1.00, of the power row at ff and 85 C with res and cap bcs (fast_hot in the report). The report of `make mc` also finds the sizer's S11 allowance of 0.260 dB smaller than three standard deviations of mismatch at slow_hot, 0.294 dB. The full tables and the histograms are in [doc/mc/lna_mc.md](doc/mc/lna_mc.md) and [doc/mc/lna_crossings.md](doc/mc/lna_crossings.md).

## 7 gm/ID tables

The sizer takes its device figures from gm/ID tables, one file for each corner of the specification. One ngspice session per corner loads the kit's models once and sweeps every device and length in one deck. Each length is an instance of its own on shared gate, drain and bulk sources, and one nested DC sweep of VGS and VDS covers them all. The corners are given in the following table.

| corner | library section | temperature |
|--------|-----------------|-------------|
| typical | mos_tt | 27 C |
| slow_hot | mos_ss | 85 C |
| fast_cold | mos_ff | -40 C |

The grid of each device is given in the following table. Every device is 100 um wide in 20 fingers of 5 um, with VSB = 0. The finger width matters, because the kit's model gives ID/W that depends on it (30.4 uA/um with one 10 um finger and 22.1 uA/um with four 2.5 um fingers, at VGS = VDS = 0.6 V typical). The 5 um fingers are near those of the LNA.

| devices | library | lengths | VGS | VDS |
|---------|---------|---------|-----|-----|
| sg13_lv_nmos, sg13_lv_pmos | cornerMOSlv.lib | 0.13, 0.18, 0.26, 0.5, 1.0 and 2.0 um | 0 to 1.2 V in 10 mV | 0.05 to 1.2 V in 50 mV |
| sg13_hv_nmos, sg13_hv_pmos | cornerMOShv.lib | 0.45, 0.6, 1.0, 2.0 and 5.0 um | 0 to 3.3 V in 27.5 mV | 0.1375 to 3.3 V in 137.5 mV |

The width matters as well. The model's overlap capacitances hold a part per device that does not scale with W, about 1 fF in each overlap of sg13_lv_nmos and 0.5 fF in each of sg13_lv_pmos, so a narrow table device overstates the capacitance per um of a wide one. The signal devices M1 to M5 of the LNA are 24 to 107 um wide at commit cd4542b. A scratch run that is not kept gave the figures per um of sg13_lv_nmos at L = 0.13 um, VGS = VDS = 0.6 V and typical that the following table lists. ID/W was 25.733 uA/um at every width.

| W | fingers | Cgg/W | Cgd/W | Cdd/W | Cdg/W |
|---|---------|-------|-------|-------|-------|
| 10 um | 2 | 1.4163 fF/um | 0.5080 fF/um | 0.6902 fF/um | 0.6369 fF/um |
| 25 um | 5 | 1.2965 fF/um | 0.4481 fF/um | 0.6594 fF/um | 0.5770 fF/um |
| 50 um | 10 | 1.2566 fF/um | 0.4281 fF/um | 0.6104 fF/um | 0.5571 fF/um |
| 100 um | 20 | 1.2367 fF/um | 0.4182 fF/um | 0.6004 fF/um | 0.5471 fF/um |
| 200 um | 40 | 1.2267 fF/um | 0.4132 fF/um | 0.5954 fF/um | 0.5421 fF/um |

Against the 100 um device, Cgd/W is 7.2 % higher at 25 um and 1.2 % lower at 200 um. With an odd count of fingers the kit's subcircuit gives the drain an outer diffusion, which raises Cdd/W of the 25 um device above the trend. The hv NMOS has a bulk and a well resistance, rbulko and rwello of 0.002 ng/w, which come to 400 ohm per device at 5 um fingers whatever the width. The impact-ionization current of a wider device raises its inner bulk more through them, so at L = 0.45 um and VDS = 3.3 V the ID/W of the 100 um tables is up to 2.8 % above that of the former 10 um tables at typical and 3.8 % at fast_cold. The difference falls with length and drain voltage. A scratch run with both resistances set to zero gave the same ID/W at 10 and 100 um.

A table file is CSV. Voltages are magnitudes from the source, and the kit's model gives the capacitances of both polarities with the same sign, so a PMOS row reads as an NMOS row does. Its columns are listed in the following table.

| column | value |
|--------|-------|
| device, length_um, width_um, fingers | the instance |
| vsb_v, vgs_v, vds_v | the bias |
| id_a, gm_s, gds_s, vth_v | the model's ids, gm, gds and vth |
| ft_hz | the model's fug |
| cgg_f | cgg + cgsol + cgdol, with both overlaps |
| cgd_f | cgd + cgdol |
| cdd_f | cdd + cjd + cgdol, the drain to AC ground with gate, source and bulk held, where cjd = cjdbot + cjdsti + cjdgat |
| cdg_f | cdg + cgdol, the transcapacitance -dQd/dVg |

The last record is `end` with the count of rows, so a file cut short fails to load. `ossa::tables::lookup device corner length vds gm_id` returns VGS, ID/W, fT, gm/gds, Cgg/W, Cgd/W, Cdd/W and Cdg/W. It interpolates in gm/ID along each gate sweep, on the branch from the peak of gm/ID towards strong inversion, and then in VDS between the two nearest drain voltages. ID/W and fT are interpolated on a log scale and the other figures linearly, because one hv gate step in weak inversion doubles ID. In a scratch run that is not kept, a linear blend put ID/W of the 5 um hv PMOS at VDS = 1.65 V and gm/ID = 24 5.2 % above a direct operating point at the VGS that the look-up returned. Test tables-build-3 now holds that look-up within 1 % of the direct run. The length must be one of the table's lengths. A gm/ID above the peak or below the strong-inversion end fails, and so do a VDS outside the sweep and a length the table does not hold. Near VGS = 0 the current and gm of some devices turn to leakage and change sign, so each gate sweep is used from the top down only while ID and gm are positive and gm/ID stays below q/kT. The hv PMOS then peaks near 25 at 27 C. `ossa lookup` and `ossa point` print the figures at a gm/ID and at a grid bias.

One table point was compared with the kit's direct operating point and an .ac run, with doc/cases/table_point.spice run as its header says and `ossa point` on tables built at commit 1b95703 with the change of the commit that sets the table device to 100 um in 20 fingers. The .ac run takes Cgg from the gate current with the gate driven, and Cgd from the gate current with the drain driven. It takes Cdg from the drain current with the gate driven, and Cdd from the drain current with the drain driven, which holds the drain junction and the gate-drain overlap as cdd_f does. The figures of sg13_lv_nmos at 0.13 um, VGS = VDS = 0.6 V and typical are given in the following table.

| figure | table | direct run |
|--------|-------|------------|
| ID/W | 25.733 uA/um | 25.733 uA/um |
| gm/ID | 9.6599 /V | 9.6599 /V |
| fT | 31.991 GHz | 31.991 GHz |
| Cgg/W | 1.2367 fF/um | 1.2367 fF/um (.ac) |
| Cgd/W | 0.41816 fF/um | 0.41816 fF/um (.ac) |
| Cdd/W | 0.60041 fF/um | 0.61082 fF/um (.ac) |
| Cdg/W | 0.54709 fF/um | 0.57789 fF/um (.ac) |

The .ac Cdd/W is 1.7 % and Cdg/W 5.6 % above the table. The kit's model puts a gate contact resistance of rint / (W L), 1 ohm here, in series with the gate. With the gate driven, the drain current of the .ac run then also carries gm Rg Cgg in quadrature, 3.1 fF on the 100 um device, and with the drain driven gm Rg Cgd, 1.0 fF. The last two runs of the deck set rint to zero and give Cdg/W = 0.54709 fF/um and Cdd/W = 0.60041 fF/um, the table's values. The tests tables-build-1, tables-build-2, tables-build-5 and tables-build-6 repeat this comparison on every `make test`, within 1e-4 and 2 %. Test tables-build-6 compares Cdg with the kit's model as it is, fails by the 5.6 %, and is listed in tests/misses.txt.

## 8 Performance

`make bench-tables` builds the grid of section 7 for the three corners twice, one job at a time. The first build is the product, one ngspice session per corner. The second makes one ngspice run per device and length, 66 runs in all, as a per-length sweep tool does. Both write table files, which agreed to within 1e-5 in relative terms at commit 5fbc893. With the device of 100 um in 20 fingers they agree to within 3.5e-5, in ID and Vth of the 0.45 um hv NMOS at VDS = 3.3 V, inside the bench's limit of 1e-4. Three runs of `make bench-tables` at commit 5fbc893 on an otherwise idle machine with 8 cores gave the times in the following table.

| run | one session per corner | one run per length | ratio |
|-----|------------------------|--------------------|-------|
| 1 | 4.86 s | 13.32 s | 2.74 |
| 2 | 4.89 s | 12.15 s | 2.49 |
| 3 | 5.25 s | 13.41 s | 2.55 |

The ratio is near 2.6, short of the aim of 5, because the sweep itself, which both builds must run, takes most of each run. ngspice was timed alone, five times each, on decks that the bench left in build/runs/bench-tables and on copies with the sweep replaced by an operating point. A per-length run of an lv device took 0.18 s, of which 0.12 s was start-up and loading the lv library, and one of an hv device took 0.12 s. The session of one corner took 1.36 s, of which 0.20 s was start-up and loading both libraries, so its sweep cost 1.16 s for 22 curves, or 0.053 s a curve. For the 36 lv runs, the 30 hv runs and the three sessions, the ratio in ngspice alone is therefore about 2.5. The rest of each build reads the raw files and writes the table, which costs about the same per row either way. `make tables` built the three corners from an empty build/tables as parallel jobs in 1.9 s of wall time at the same commit. With the device of 100 um in 20 fingers, three runs of `make bench-tables` at commit aa85e9f gave 8.38, 10.47 and 7.53 s for one session per corner against 20.96, 20.92 and 16.57 s for one run per length, ratios of 2.50, 2.00 and 2.20, on the same machine with no other job of this project running.

## 9 LNA sizing

### 9.1 Flow

`tclsh bin/ossa size lna` sizes the LNA from the hand-written targets in design/lna/targets.tcl, the gm/ID tables and the locked limits, and writes design/lna/sizes.tcl with a header that says so. `--limits` may name a file with tighter limits than signoff/lna.limits.toml. A file that loosens or leaves out any bound of the locked file is refused before any sizing. `make size` writes the file anew under build/size, prints the report and copies it over the committed file. `make check-sizes` writes it the same way and fails when the committed file differs, naming the first line that differs with both texts. CI runs make check-sizes after the tables, and the cases sizes-compare of tests/sizes.test hold one changed size, an extra and a missing last line and a missing file.

The sizer works in the following steps.

1. Bias. The mirror's gm/ID sets VBN from the diode-connected M6, so every NMOS gate sits at VBN. Each stack PMOS is diode-connected at DC, and its gm/ID sets the drain level of its stage. Each width is the stage current over ID/W from the tables, in fingers near the tables' 5 um. The kit's ID/W moves with the finger width, so each width is then trimmed until the device alone, run by ngspice at the bias that the tables gave it, draws its target current within 0.5 %. Rd and the reference resistor follow from the drain level of stage 3 and from VBN, less the on-resistance of the switch M7.
2. Gate capacitors and Rb. Each gate capacitor is eight times its gate at cap bcs, with the Miller part at 0.7 GHz and the bottom plate and wiring of the gate node (architecture, section 2.3). Each Rb makes Rb Cc 7 ns at the corner of the largest product, which is the wake rule of section 2.2 of the architecture.
3. Interstage and output capacitors. C3 and C7 set a high-pass corner of 0.15 GHz at cap bcs with the resistance that each drives, which the model gives at that frequency.
4. Feedback resistors. R1 and R2 are searched on a log grid and then a finer one, at slow_hot in the layout view, for the greatest of the smaller of the S11 and NF margins while S21 keeps its own. Each margin is taken after the allowances of the targets, which hold what the wiring resistance and the 40 mismatch samples cost the landed design in sign-off. Steps 2 to 4 run three times in turn.
5. Split. A capacitor above 5625 um2 or 8 pF is split into repeated instances (design review R5). No capacitor needs it at the committed targets.
6. Prediction. The sizer predicts the band figures, the supply currents and the power at each corner in both views. It fails when a predicted power is not positive or exceeds the power limit of the specification.

Resistor lengths and capacitor sides come from the kit's rppd and cap_cmim models, fitted by ngspice at each corner (lib/ossa/passives.tcl). The Metal5 bottom plate of each capacitor is counted on its MINUS node with the area and perimeter capacitance of the kit's Magic extraction rules. The layout view of the model adds those plates and the wiring capacitance of each node, taken from the noise budget of the layout before the sizer less its plates. At every corner the model scales each device's table current by the ratio of the kit's current to the table's at the sizing bias, which carries the finger-width effect of step 1. The schematic view has neither, as the netlist that xschem writes. Both views hold the board's smallest DC block of 25 pF from the targets.

The band of 0.7 to 4.6 GHz, its nine points, the supply of 1.2 V, the port impedance of 50 ohm and the DC-block range of 25 to 100 pF stand in the section Corners and band of design/lna/targets.tcl, and in no other source file. The parts of the project read them as the following table shows.

| reader | values | read through |
|--------|--------|--------------|
| the sizer, lib/ossa/lna.tcl | all of them | `ossa::lna::targets` |
| the post scripts of the rf bench, through lib/ossa/rf.tcl | band and port impedance | `ossa::targets::design`, which reads design/lna/targets.tcl on first use |
| the enable check | supply and port impedance | the targets file that `ossa enable` names |
| the testbenches tb_rf.sch and tb_wake.sch | port impedance, least and largest DC block, and the tone of the wake bench at the lower band edge | the placeholders CACE{port_ohm}, CACE{dc_block_least}, CACE{dc_block_largest} and CACE{band_low_hz} (section 10.1) |
| the sign-off decks | the targets that the testbench names | a .param line after the title for each placeholder, which `ossa deck` writes from the targets |
| the CACE datasheet | supply and the conditions of the placeholders | TARGETS{name} in cace/lna.yaml, which `make` replaces in build/cace/lna.yaml from build/targets/lna.json |
| the datasheet generator, cace/datasheet.py | band, supply and port impedance | build/targets/lna.json, which `ossa targets` writes |

tests/band.test fails when any other file under bin, lib, benches, cace, design or layout, or the Makefile, writes a band edge as a number in hertz or with a SPICE or frequency unit. Prose such as the titles of the testbenches keeps its words. The supply of the sign-off corners stands in the locked specification, and the test band-targets-supply-locked holds the supply of the targets equal to it.

### 9.2 Expressions

lib/ossa/lna.tcl evaluates the expressions of section 2 of the reference paper with every inductor set to zero, in complex arithmetic at each frequency. The text layer of the paper garbles the equations, so each form below was rebuilt from the circuit and is written beside its procedure with its equation number.

| equation | form used | procedure |
|----------|-----------|-----------|
| 1 and 2 | Zin = Rf \|\| 1 / Ygates, where Ygates is both gate branches through their coupling capacitors | input_impedance |
| 3 | Rf = (Zf + ZD) / (1 + gm ZD), with the drain load ZD holding the input of stage 2 | feedback_resistance |
| 4 | ZL = 1 / (s Cc) + (Rb \|\| 1 / (s (Cgs5 + Cplate)) \|\| 1 / (s Cgd5 (1 - A3))) | load_impedance |
| 5 | A = (Yf - gm) / (Yf + YD) for each stage, and S21 = 2 Zin / (Rs + Zin) A1 A2 A3 times the output divider | stage_gain |
| 6 | F = 1 + sum of \|Hi\|^2 Si / (\|Hs\|^2 4 k T0 Rs), with T0 = 290 K | noise_factor |

The model goes beyond the paper in four ways. Rb stays in the input resistance and the noise (design review R6). The drain conductance of every device stays in its drain load, because gm/gds at 0.13 um is near 15. Each gate node is solved out exactly with its coupling capacitor, Cgs, plate, Cgd and Rb, so that the Miller part follows the stage gain at each frequency. The drain takes Cdd and the transcapacitance Cdg from the tables beside Cgd. The channel noise is 4 k T gamma gm with gamma = 0.84 for the NMOS and 1.58 for the PMOS, from doc/cases/channel_noise.spice at the stage-1 bias.

### 9.3 Committed sizes

The targets of commit cd4542b set stage 1 to 3.95 mA and stage 3 to 1.65 mA, down from 4.1 and 1.75 mA, so that the power row reaches a capability of at least 1.33 at fast_cold (section 6.6). `make size` on the committed sizes of that commit printed the figures below. The committed sizes meet S11 and NF together at slow_hot in the layout view, with 0.37 dB of S11 margin and 0.34 dB of NF margin after the allowances, at 7.46 mW. The value of R1 at which the worst in-band S11 reaches -10 dB at typical is 515.8 ohm, against the 386.0 ohm that the sizer chose. The fault r1_past_break sets R1 to 1.5 times that value, 774 ohm. Both fault patches of the sizes file are written by tests/faults/sizes_patches.tcl after `make size`.

The predicted band figures at each corner, from section 6 of the same report, are given in the following table. Section 7 of the report gives the currents under the power.

| corner | view | power | S11 max | S21 min | NF max |
|--------|------|-------|---------|---------|--------|
| typical | schematic | 8.69 mW | -12.31 dB | 20.18 dB | 3.95 dB |
| typical | layout | 8.69 mW | -11.78 dB | 17.17 dB | 4.30 dB |
| slow_hot | schematic | 7.46 mW | -11.85 dB | 17.87 dB | 4.81 dB |
| slow_hot | layout | 7.46 mW | -10.63 dB | 14.49 dB | 5.28 dB |
| fast_cold | schematic | 10.14 mW | -12.26 dB | 22.32 dB | 3.06 dB |
| fast_cold | layout | 10.14 mW | -12.35 dB | 19.61 dB | 3.32 dB |

The supply current at 1.2 V is the sum of the reference branch and the three stages. It is given in mA in the following table.

| corner | reference | stage 1 | stage 2 | stage 3 | total | power |
|--------|-----------|---------|---------|---------|-------|-------|
| typical | 0.240 | 3.958 | 1.395 | 1.653 | 7.245 | 8.69 mW |
| slow_hot | 0.210 | 3.369 | 1.182 | 1.454 | 6.215 | 7.46 mW |
| fast_cold | 0.275 | 4.648 | 1.650 | 1.878 | 8.450 | 10.14 mW |

The gate nodes carry the capacitances of the following table at typical, in fF. The overlap is the kit's cgsol + cgdol of the device at its bias, and the gate is the table's Cgg less the overlap. Seen from IN through both gate branches and R1, the input holds 290.9 fF at 4.6 GHz, within the 460 fF of the match budget (architecture, section 2.3).

| node | device | gate | overlap | Miller at 0.7 GHz | plate | wiring | total |
|------|--------|------|---------|-------------------|-------|--------|-------|
| GN1 | M2 | 44.9 | 92.7 | 217.6 | 22.3 | 22.6 | 400.0 |
| GP1 | M1 | 42.5 | 81.2 | 177.8 | 19.6 | 24.3 | 345.4 |
| GN2 | M4 | 15.7 | 35.6 | 153.5 | 13.8 | 11.6 | 230.2 |
| GP2 | M3 | 9.7 | 20.2 | 80.2 | 8.6 | 11.4 | 130.1 |
| G5 | M5 | 15.4 | 36.2 | 13.2 | 5.7 | 8.3 | 78.9 |

The high-pass corners at cap bcs are given in the following table, each with the resistance it uses. Rb Cc is given at typical, slow_hot and fast_cold. A PMOS gate returns its Rb to its own drain, so its corner is (1 + A) / (2 pi Rb Cc). With Rb Cc held to 7 ns by the wake rule, C2 and C5 stand above 0.15 GHz. That conflict is the one that section 2.2 of the architecture resolves with an Rb bypass switch, which is not built yet.

| capacitor | drives | Rb Cc | corner |
|-----------|--------|-------|--------|
| C1 | RB1 to VBN | 5.79, 6.99, 4.72 ns | 0.034 GHz |
| C2 | RB2 to D1, 1 + A = 5.71 | 5.77, 6.98, 4.70 ns | 0.193 GHz |
| C4 | RB3 to VBN | 5.76, 6.99, 4.67 ns | 0.034 GHz |
| C5 | RB4 to D2, 1 + A = 9.83 | 5.75, 7.00, 4.64 ns | 0.337 GHz |
| C6 | RB5 to VBN | 5.74, 7.00, 4.62 ns | 0.034 GHz |
| C3 | 318.3 ohm, stage-1 output and stage-2 input | | 0.150 GHz |
| C7 | 303.0 ohm, stage-3 output and the 50 ohm load | | 0.150 GHz |

The report also prints the square-law W/L of equations 7 to 12 beside each table width, with mu Cox from the kit's PSP cards (lib/ossa/squarelaw.tcl). The square law asks for 0.29 to 0.34 of the table width, so it serves as a cross-check only.

### 9.4 Agreement with ngspice

The predicted gain, input resistance and NF were compared with ngspice on the sized schematic at typical, with the same 25 pF DC block, at the nine band points. The tolerances are those of `ossa::lna::agreement`, and the tests lna-ngspice-gain, lna-ngspice-rin and lna-ngspice-nf repeat the comparison on every `make test`. The figures of the committed sizes at commit cd4542b, from `ossa::lna::compare`, are given in the following table. The gain of the model is 0.08 to 0.40 dB above ngspice, the input resistance within 1.9 % and the NF within 0.071 dB. No figure lies outside the tolerances.

| frequency | gain, model | gain, ngspice | Rin, model | Rin, ngspice | NF, model | NF, ngspice |
|-----------|-------------|---------------|------------|--------------|-----------|-------------|
| 0.70 GHz | 26.36 dB | 26.28 dB | 53.9 ohm | 54.9 ohm | 3.81 dB | 3.88 dB |
| 1.19 GHz | 26.19 dB | 26.05 dB | 55.0 ohm | 55.1 ohm | 3.71 dB | 3.73 dB |
| 1.68 GHz | 25.57 dB | 25.38 dB | 55.1 ohm | 55.0 ohm | 3.70 dB | 3.70 dB |
| 2.16 GHz | 24.78 dB | 24.54 dB | 54.6 ohm | 54.4 ohm | 3.72 dB | 3.71 dB |
| 2.65 GHz | 23.89 dB | 23.61 dB | 53.4 ohm | 53.3 ohm | 3.75 dB | 3.73 dB |
| 3.14 GHz | 22.97 dB | 22.65 dB | 51.7 ohm | 51.7 ohm | 3.78 dB | 3.76 dB |
| 3.62 GHz | 22.03 dB | 21.68 dB | 49.7 ohm | 49.8 ohm | 3.83 dB | 3.80 dB |
| 4.11 GHz | 21.10 dB | 20.72 dB | 47.6 ohm | 47.7 ohm | 3.89 dB | 3.85 dB |
| 4.60 GHz | 20.18 dB | 19.78 dB | 45.4 ohm | 45.6 ohm | 3.95 dB | 3.91 dB |

The search ranks points at slow_hot and their power at fast_cold, so the same comparison runs at slow_hot in the tests lna-ngspice-gain-slow-hot, lna-ngspice-rin-slow-hot and lna-ngspice-nf-slow-hot, with the same tolerances. On the committed sizes of commit cd4542b, run on the working tree that became commit 89db5bf, the gain of the model at slow_hot lay 0.09 to 0.43 dB above ngspice, the input resistance within 1.1 % and the NF within 0.10 dB, the largest at 0.7 GHz (4.56 against 4.66 dB). `ossa::lna::compare_power` holds the model's supply power against an ngspice operating point of the schematic, and at fast_cold it gave 10.140 mW against 10.144 mW, which the test lna-ngspice-power-fast-cold holds within 1 %. The same run at fast_cold, which no test repeats, put the gain 0.06 to 0.38 dB above ngspice and the NF within 0.06 dB.

The capacitance seen into IN is compared at the top of the band only, where the report gives it. At commit cd4542b `ossa::lna::compare` gave 299.3 fF from the schematic view and 294.4 fF from ngspice at 4.6 GHz, 1.6 % apart, and the test lna-ngspice-cin holds them within 5 %. Towards the bottom of the band the two lie further apart, 10.4 % at 0.7 GHz (280.7 and 313.1 fF). The cause of that difference has not been studied.

The layout view is not compared here. Sign-off on the extraction of the layout gave the figures of section 6. At slow_hot, section 6 of the report of `make size` at commit cd4542b gives the layout view of the committed sizes with the 25 pF block as S11 -10.63 dB, S21 14.49 dB and NF 5.28 dB, against the nominal -11.32 dB, 13.63 dB and 5.34 dB of the sign-off of the same commit. The layout view is therefore 0.69 dB pessimistic in S11, 0.86 dB optimistic in S21 and 0.06 dB optimistic in NF before its allowances.

### 9.5 Figure of merit

lib/ossa/fom.tcl evaluates equation 13 of the reference paper, FOM = S21 BW / (Pdc (NFmin - 1)), with S21 and the noise factor as linear power ratios and BW in GHz. It gives 9.67 from the paper's own figures (15.3 dB, 9.18 GHz, 11.7 mW, 5.74 dB). `ossa fom` recomputes each row of the paper's comparison table (Table 1) from its band, gain, power and least NF. A row within 3.5 % of its published figure reproduces, which allows for the table's rounding of its inputs. The other rows are printed as compared only. The comparison is given in the following table.

| reference | band | gain | power | NF min | published | recomputed | status |
|-----------|------|------|-------|--------|-----------|------------|--------|
| This work | 1.16 to 10.34 GHz | 15.3 dB | 11.7 mW | 5.7 dB | 9.67 | 9.79 | reproduces |
| [4] | 0.4 to 2.9 GHz | 20 dB | 29 mW | 2 dB | 8.16 | 14.74 | compared only |
| [5] | 1 to 20 GHz | 12.8 dB | 20.3 mW | 3.3 dB | 22.7 | 15.67 | compared only |
| [1] | 0.7 to 4.6 GHz | 10.8 dB | 6.16 mW | 3.5 dB | 0.74 | 6.14 | compared only |
| [10] | 0.1 to 7 GHz | 12.6 dB | 0.75 mW | 5.5 dB | 20.89 | 65.70 | compared only |
| [2] | 3.1 to 10.6 GHz | 15.02 dB | 18.9 mW | 3.1 dB | 6.65 | 12.10 | compared only |

The table rounds the paper's own NF to 5.7 dB, so its row recomputes to 9.79. Five of the six rows do not reproduce with the least NF, nor with the greatest.

### 9.6 Checks of the report

tests/sizer.test runs the sizer once on every `make test` and compares what it printed with hand calculations and with ngspice. The hand calculations take the kit's cap_cmim at cap bcs (1.35 fF/um2 and 40 aF/um) and the Metal5 plate of its Magic extraction rules (7.136 aF/um2 and 27.527 aF/um). The checks of each printed figure are given in the following table.

| figure | section | compared with | test |
|--------|---------|---------------|------|
| supply currents and power at each corner | 6 and 7 | 1.2 V times the sum of the printed currents, and at typical the target currents (8.688 mW) within 1 % | sizer-power-sum, sizer-power-typical, sizer-power-section-6 |
| side of each gate capacitor | 3 | the least 0.1 um side that holds the divider times the printed load at cap bcs | sizer-divider-side |
| Rb Cc at each corner | 3 | an ngspice run of each Rb and Cc alone at the corner, within 10 ps and 0.3 % | sizer-rb-cc |
| corner of each gate capacitor | 3 | (1 + A) / (2 pi Rb Cc) at the least printed Rb Cc | sizer-corner-divider |
| corners of C3 and C7 | 3 | 1 / (2 pi R C) of the printed R and the side at cap bcs | sizer-corner-drive |
| gate-node capacitance | 2 | the sum of the five parts, the plate of the printed capacitor, the wiring of the targets, and Cgd times the printed A of stages 1 and 2 | sizer-gate-sum, sizer-gate-plate, sizer-gate-miller |
| plates and wiring of D1 to D3 | 2 | the plate of C3 or C7 and the wiring of the targets | sizer-drain-plate |
| capacitance into IN at 4.6 GHz | 2 | ngspice on the sized schematic at typical (section 9.4) | lna-ngspice-cin |
| R1 at the break of the match | 4 | the worst in-band S11 of the model with R1 at the printed value, on the limit within 0.02 dB | sizer-r1-break, and lna-r1-break-resistive against a hand calculation on a resistive amplifier |

The Miller part of G5 has no printed gain to compare with, and the sizer's VBN, drain levels, switch resistance and R2 are not compared with a second calculation. The predicted S-parameters and NF are compared with ngspice at typical in the schematic view only (section 9.4). The lna-power tests of tests/lna.test hold the sizer's own power check just inside and just past the limit, at zero and below zero, with the worst corner in either order, and on a garbled value.

### 9.7 Operating-point search

`tclsh bin/ossa search lna` searches the operating point within the ranges of the section Operating-point search of design/lna/targets.tcl: the mirror current and gm/ID, the three stage currents, the PMOS gm/ID of stages 1 and 2 and the drain level of stage 3. lib/ossa/search.tcl holds the search and its report. The sizer itself still sizes the point that the targets give, so the search only reports for now.

Each candidate is sized from the tables alone with the kit's finger factors of the targets' point, which every candidate shares, so no candidate runs ngspice. Its coupling capacitors and Rb follow the rules of section 9.1 once, and R1 and R2 come from a log grid of 5 by 3 points at slow_hot. S11, S21 and NF are taken at typical and slow_hot and the power at fast_cold, each in the layout view after the allowances of the targets. The power allowance is three standard deviations of the 200 samples of `make mc` at fast_cold, 0.83 mW. Each margin is divided by the margin that the design aims at, 1 dB for S11 and S21, 0.3 dB for NF and 20 % of the power limit, and the point with the greatest least quotient wins. Two checks are made on every candidate, and a candidate that fails either does not meet. The reference current must charge the NMOS gate networks (C1, C4, C6, C8 and the gates of M2, M4, M5 and M6) to VBN within half of the wake aim of 20 ns. The PMOS gate return of each stage must keep (1 + A) / (2 pi Rb Cc) under 0.15 GHz at fast_cold, the corner of the highest gain and the least Rb Cc. A missed check costs its candidate a penalty and how far it is missed, so that the search still moves toward the points that pass.

The search is a bounded coordinate search. It starts at the middle of every range, tries every grid value of each axis in turn about the best point in each of 2 passes, and then halves the span of every axis about the best point, 2 times. That is 193 candidates with five points per axis, shared between two worker processes that each load the tables once. A candidate that cannot be drawn, such as one that needs a resistor under the kit's least length, ranks below every other. The report names every axis of the chosen point that sits on an end of its range. `ossa search lna --frontier` runs the same search with each power level of the targets in place of the power limit and prints one line for each level.

`make frontier` wrote doc/search/lna_frontier.txt on the working tree that became commit 8cfbf9f, before that commit's changes to the choice of the nearest frontier line, to the order in which the workers are read and to the checks of the targets, none of which changes a candidate. It took 444 s of wall time on two cores shared with another job of this project. Its last line is the search at the power limit of 11.7 mW, which took 193 candidates in about 98 s of that, some 1.0 s a candidate on one core. `make search` on the working tree of commit 64b0f11, with no other job on the machine, chose the same point with the same figures in 49.2 s, 509 ms a candidate on one core. It chose a mirror of 0.425 mA at gm/ID 7.5, stage currents of 4.20, 1.10 and 1.45 mA, PMOS gm/ID of 4.56 and 3.50 and a stage-3 drain of 0.50 V. Its least quotient is 0.40, of the power row at 9.93 mW with 0.94 mW of margin, and the quotients of NF and S21 at slow_hot are 0.43 and 0.44. The gate charge takes 9.97 ns of its 10 ns. The Rb Cc window is missed by both PMOS gate returns. At fast_cold stage 1 has a gain A of 5.39 and stage 2 of 7.63 with Rb Cc of 4.67 and 4.61 ns, which puts the corners at 0.218 and 0.298 GHz. No point of the frontier passes the window at any level.

The window is out of reach with the wake rule of section 9.1. That rule holds the largest Rb Cc over the corners to 7 ns, which leaves about 4.7 ns at fast_cold, so (1 + A) would have to stay under 2 pi x 0.15 GHz x 4.7 ns = 4.4 in both stages, a gain of 3.4 each, against the 5.4 and 7.6 of the best point, whose S21 at slow_hot has 0.44 dB of margin. The landed design passes sign-off with its corners above 0.15 GHz, as section 3 of the sizing report prints. A start-up circuit that bypasses the Rb resistors while the block wakes, as the fast-wake work plans, would free Rb Cc from the wake rule and bring the window within reach. Until then `make size` and `make check-sizes` keep sizing the targets' point, and the row own:lna:sizer_spec stays open.

`tclsh bin/ossa size lna --search` sizes the point that the search chooses instead. When that point misses a row or a check, it still writes the sizes of the point, marks each unmet row and check in the header of the sizes file and at the end of the report, prints the best figure of each unmet row over all candidates with the point that reached it, runs the frontier and prints its line nearest to the specification, and then exits with 1. The sizing report gains a section 8 with the chosen point and its margins. The cases search-unmet of tests/search.test run it with NF at most 3 dB, tighter than the locked 5.88 dB, on small ranges about the targets' point, and with a garbled and a missing limits file.

tests/search.test holds the ranges, the quotients, the least and the better of two candidates in both orders, the search on a stand-in score with its peak inside and at either end of a range, the frontier, the worker protocol with stand-in workers that answer, fail, stop or answer garbage, and the targets of the search. It compares the gate charge and the gate corners with hand calculations, and one candidate at the targets' point with the sizer's prediction at slow_hot, within 0.5 dB. That candidate gave S11 -10.28, S21 14.61 and NF 5.20 dB against the prediction's -10.63, 14.49 and 5.28 dB, the difference coming from the coarse R1 and R2 grid.

## 10 CACE datasheet and the Tcl runner

### 10.1 Benches drawn once

Each testbench of the LNA, design/lna/tb_rf.sch and design/lna/tb_wake.sch, is drawn once in xschem as a CACE template. Its supply is CACE{vdd}, its ports, DC block and wake tone are the placeholders of the targets (section 9.1), and its code block loads the MOS corner CACE{corner}, the resistor and capacitor corners that cace/passives holds beside it, the temperature CACE{temperature} and the cell netlist CACE{DUT_path}. Its last control line writes the bench's figures as one CACE data line through benches/cace_data.tcl, which runs the post script that sign-off runs. CACE maps the values of that line to the parameter's variables by their order alone, so the test runner-cace-columns holds the figures that each template writes to the locked rows that the datasheet's variables name, in the same order. `make netlist` netlists each template with design/lna/xschemrc, and `ossa deck` writes the sign-off deck from that netlist. xschem's title line names the schematic by its absolute path, which in a copy of the project (as sign-off makes for each fault) is still that of the original checkout. The deck therefore names the schematic by its file name alone, and a deck that would keep the root's path anywhere fails. A clone at another path therefore writes the same deck. CACE{vdd} becomes {vdd}, and each placeholder of a target, such as CACE{port_ohm}, becomes the ngspice parameter {port_ohm}, which a .param line after the title sets to the value in design/lna/targets.tcl. Every line that still holds a placeholder is dropped, because sign-off supplies the corner, the temperature and the cell. A deck that would keep a .lib, .include or .temp line or a .param of vdd fails.

Each bench sets one ngspice thread. ngspice otherwise takes two, and CACE runs that shared fewer cores than threads stalled in OpenMP. A wake run on the extraction had used 13 minutes of processor time without finishing, where the same deck alone took 75 s.

`signoff run signoff/lna.toml --only spec` on commit 2e3b24e, whose decks were drawn as plain sign-off decks, and on commit c6e26ab, whose decks are generated, wrote the same spec/values.csv (852 values, the 40 samples of each sampled row and the nominal runs of the others) and the same nominal figures at the three corners.

### 10.2 CACE runs

cace/lna.yaml is the CACE datasheet of the LNA in format 5.2. It writes the supply as TARGETS{supply} and gives the placeholders of the testbenches as conditions of one value each, written the same way, and `make` writes build/cace/lna.yaml from it with the values of the targets and its root moved to that folder, which CACE runs. Its parameter rf runs the rf bench and parameter wake runs the wake bench, and each has one spec entry for every row of the locked specification that its bench serves, with the specification's limits. The stretch rows s21_peak and fom carry `fail: false`, and wake has no limit. Both parameters run at nine points, the MOS corners mos_tt, mos_ss and mos_ff against -40, 27 and 85 C at 1.2 V, with the passives that the following table gives beside each MOS corner, as the specification's corners pair them.

| MOS corner | resistor | capacitor |
|------------|----------|-----------|
| mos_tt | res_typ | cap_typ |
| mos_ss | res_wcs | cap_wcs |
| mos_ff | res_bcs | cap_bcs |

`make cace` runs CACE on the schematic (`-s schematic`) and then on the extracted netlist (`-s rcx`). The extracted netlist is Magic's RC extraction that `signoff extract signoff/lna.toml lna` writes, the netlist that sign-off simulates. It is copied into both of CACE's layout netlist places, newer than the GDS, so that CACE runs no extraction of its own. A bench writes each figure in SI units (power in W, wake time in s), because CACE scales a result by the unit of its spec entry. CACE exits non-zero on a run that fails or a row that misses its limit, and `make cace` then fails.

The CACE run on the extracted netlist of the working tree of commit cd4542b, run RUN_2026-12-25_00-08-05, passed every row, and CACE reported 1 min 7 s for its simulations. No CACE run on the schematic of cd4542b is quoted here. Before that commit, the run of `make cace CACE_JOBS=6` on commit c6e26ab took 9 s on the schematic (run RUN_2026-12-24_16-13-44) and 2 min 17 s on the extraction (run RUN_2026-12-24_16-15-06), after about 70 s for the extraction itself, and every row passed in both. doc/lna_datasheet.md holds the results of the extracted netlist at the nine points, written by `make datasheet` with its plots of S21, S11 and NF against frequency. The generator computes those curves from the sweep files of each run and fails when their extremes in the band differ from the figures of the same run's data line by more than 0.001 dB, and tests/datasheet.test holds that check against hand values of NF and S21 at either end of the band. The highest and lowest values of the nine points in run RUN_2026-12-25_00-08-05, read from the data line of each point, are listed in the following table.

| row | limit | worst of the nine points | point |
|-----|-------|--------------------------|-------|
| s11 | at most -10 dB | -11.32 dB | mos_ss, 85 C |
| s21 | at least 10.8 dB | 13.63 dB | mos_ss, 85 C |
| nf | at most 5.88 dB | 5.34 dB | mos_ss, 85 C |
| power | 2 to 11.7 mW | 7.045 mW and 11.037 mW | mos_ss, -40 C and mos_ff, 85 C |
| k | at least 1 | 27.15 | mos_ss, -40 C |
| delta | at most 1 | 0.181 | mos_ss, 85 C |
| s12 | at most -30 dB | -56.51 dB | mos_ss, 85 C |
| sleep | at most 2 uW | 0.617 uW | mos_ff, 85 C |
| wake | printed only | 131.9 ns | mos_ss, -40 C |

The runs have no mismatch, and the points at mos_ss and -40 C and at mos_ff and 85 C lie at crossings that the specification's corners do not hold. The nominal power at mos_ff and 85 C is 11.04 mW, 0.66 mW under its limit. `make crossings` runs that point with 40 mismatch samples as the crossing fast_hot (section 6.6). With the sizes of cd4542b its worst sample drew 11.431 mW and no sample passed the limit, and the capability of 1.00 there is the lowest of the crossings. Before cd4542b the same crossing put 5 of 40 samples past 11.7 mW, the worst at 11.937 mW. The power row therefore remains the one to watch at that crossing, although the specification does not judge it there. The sleep power reaches 0.617 uW at mos_ff and 85 C, 46 times its figure at slow_hot, and keeps a factor of 3 to its limit.

### 10.3 Tcl runner

`tclsh bin/ossa bench lna rf --corner typical` runs the sign-off deck of the rf bench on the schematic at one corner of the specification and prints its figures, and `wake` does the same for the wake bench. `--netlist FILE` names another cell netlist, such as build/extracted/lna.spice, and `--run FOLDER` the run folder (build/runs/bench/lna_BENCH_CORNER by default). The runner puts the corner's libraries, temperature, supply and the cell netlist before the deck as sign-off does, runs it through the package's ngspice runner, which fails on an ngspice error, and then runs the bench's post script. It fails on a figure that a row of the locked specification names for the bench and that the post script did not print.

`make cace` falls back to the runner when build/venv/cace/bin/cace is missing. Its first line of output says so, and it prints the figures of both benches at the three corners of the specification without judging them.

The tests runner-signoff-rf and runner-signoff-wake of tests/runner.test run the runner and `signoff sim signoff/lna.toml BENCH --corner typical --schematic` on every `make test` and hold every figure equal within the five digits that signoff prints. A run on the working tree of commit cb6c64f, with the sizes before cd4542b, gave the figures of the following table. It was not repeated at cd4542b.

| figure | runner | signoff sim |
|--------|--------|-------------|
| power_mw | 8.98028 | 8.9803 |
| s11_max_db | -12.194 | -12.194 |
| s21_min_db | 20.0887 | 20.089 |
| nf_max_db | 3.84774 | 3.8477 |
| sleep_uw | 0.0106758 | 0.010676 |
| wake_ns | 86.1229 | 86.123 |

### 10.4 Comparison with sign-off

`make cace-compare` compares the NF of the CACE run on the extracted netlist at mos_tt and 27 C with the nominal nf_max_db of the last sign-off at typical. Both simulate the same netlist with the same deck, so the tolerance is 0.005 dB, stated in cace/datasheet.py. A larger one would pass a run some kelvin off, because NF rises by about 0.012 dB per kelvin there. The data line of the CACE run RUN_2026-12-25_00-08-05 at that point and the post log of the sign-off of commit cd4542b at typical both hold 4.31838 dB. Before cd4542b, the CACE run RUN_2026-12-24_16-15-06 and the sign-off run of commit c6e26ab both gave 4.26091 dB.

CI runs `make cace` on the schematic, the rf parameter on the extracted netlist and this comparison after sign-off. The whole CACE run on the extracted netlist stays outside CI, because its nine wake runs take about a minute each.

## 11 Tests

### 11.1 Schematics

design/lna/lna.sch is written by design/lna/lna_schematic.py, which holds the placement, the wires and the property block of every device, and checks the drawing before it writes anything. A wire that runs diagonally, crosses another, passes through a device or ends in the air fails, and so does a pin on a net other than the one that the script's device table names. The schematic is changed in the script and written again with `python3 design/lna/lna_schematic.py design/lna/lna.sch`. The testbenches tb_rf.sch and tb_wake.sch have no generator and are edited as xschem files. Every schematic has its devices joined by wires, and lna.sch holds three lab_pin labels besides its ports, VBN at the three bias resistors, so that the signal can be followed in the pictures.

tests/cases/schematic holds the netlists that xschem wrote from the three schematics before they were redrawn, at commit 5e3e575. In the references of the testbenches and in their cases, the ports, the DC blocks and the wake tone have since become the placeholders of the targets, such as CACE{port_ohm} (section 9.1). `ossa::netlist::differences` (lib/ossa/netlist.tcl) compares two netlists instance by instance, with the model, every parameter and the node order of each instance. A named net must keep its name, and xschem's unnamed nets (net1, net2) are matched by connectivity, one to one. tests/schematic.test holds each built netlist to its reference on every `make test`. The LNA's reference keeps the sizes of 5e3e575, so its built netlist is held to it with the values of w, l, ng and b left out, which the test netlist-lna-1 holds to design/lna/sizes.tcl. Each of those parameters must still be on every instance that has it in the reference. Its cases fail on one extra or one missing instance, two nodes swapped, a changed parameter, a renamed net, two unnamed nets merged or split, and a changed line of a code block, and a missing, empty or garbled netlist raises an error. The test schematic-generated-1 holds the committed lna.sch to the output of its generator byte for byte.

### 11.2 Mutants

A mutation score over 30 mutants of 13 files left five survivors that no test told apart from the product. Each now has a case that fails under it, and each is kept as a patch in tests/mutants. `make mutants` makes a scratch copy of the working tree for each patch and one without a patch under build/mutants, applies the patch and runs `make test` there. It fails when a patch does not apply, when `make test` passes under a mutant, when the named case is not among the failures, or when the copy without a patch fails. tests/mutants.test tests the runner itself on small cases. The mutants and the cases that catch them are listed in the following table.

| patch | mutation | case |
|-------|----------|------|
| band_high_doubled | the datasheet generator doubles the upper band edge that it reads from the targets, 9.2 GHz instead of 4.6 GHz | datasheet-curve-band-high |
| report_direct_current | the direct-current column of the sizer's report divided by 1e3 instead of multiplied | sizer-direct-current |
| blend_zero | the log-scale blend of the tables also takes a value of zero | tables-small-16 |
| invert_peak_start | the peak search of the gm/ID inversion starts at the second point | tables-invert-11 |
| bandwidth_lower_edge | the lower 3 dB edge skips a point exactly on the level | rf-bandwidth-level-first |

The case runner-deck-moved of tests/runner.test copies the project to another path, netlists both testbenches there and holds their decks to those of the checkout byte for byte.

## 12 Open items

signoff/pending lists every row, cell and fault of the plan that is not met or not built yet, each with its reason. CI prints it. The row own:lna:mc has left it, because `make mc` and its report are built (section 6.6). The rows lna:lef, lna:rebuilt, own:lna:rule_scripts, own:lna:em and the faults guard_ring_removed and dummies_removed have left it with the LEF, the own layout checks and the source sheets of the layout notes, sections 3 to 6. M6 sets M2 and M4 from other columns of the floorplan, so those two ratios are not common-centroid (layout notes, section 4). The locked list has no row for it, so it is not in signoff/pending.

The locked list also holds lna:spec:wake_small_block and lna:spec:wake_large_block, the project's own wake rows of the start-up circuit. They are not in signoff/pending, because the LNA configuration has no such rows yet and sign-off fails a pending row under which nothing fails. They come back with the rows, in the change that builds the start-up circuit. The locked fault row lna:faults:startup_removed left signoff/pending for the same reason once every other fault was caught, because signoff/lna.toml has no such fault until the start-up circuit exists. own:lna:fast_wake stands for the start-up circuit, its wake rows and its fault until then.
