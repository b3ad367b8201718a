# ossa-sizer

## 1 Design

ossa-sizer sizes the front end of a duty-cycled wideband receiver on IHP SG13G2 and carries each block through layout to sign-off. The receiver tile sleeps most of the time, so every block has an enable that takes its supply current to leakage.

The first block is an inductorless current-reuse low-noise amplifier for 0.7 to 4.6 GHz at 1.2 V, after the paper "Ultra-wideband low-noise amplifier using resistive feedback and a current-reuse structure" with its inductors removed. Stages 1 and 2 are current-reuse inverters with resistive shunt feedback, stage 3 is a common-source stage with a resistive load that drives 50 ohm, and a resistor-set mirror biases all three. IN is DC-coupled, so the board holds the DC block. A 32.768 kHz Pierce oscillator core follows in a later release.

Every device value of the LNA lives in design/lna/sizes.tcl. The xschem schematic and the KLayout script both read it, so a change of one size reaches every view through `make`.

## 2 Set-up on a fresh machine

The first command builds every view of the LNA and runs sign-off on it. The second passes the tests.

```
.ci/install && make signoff
.ci/install && make test
```

`.ci/run` does both and prints the open items. It installs the Debian packages that the project uses and stops when a tool that comes with the machine is missing.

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
| IHP SG13G2 0.3.0 | the kit, under $PDK_ROOT/ihp-sg13g2 |

Every tool runs with PDK=ihp-sg13g2, because the machine default is another kit.

## 4 Files

The repository is laid out as the following table shows.

| path | contents |
|------|----------|
| design/lna/ | schematic, symbol, sizes file and rf testbench of the LNA |
| layout/ | KLayout Python layout scripts |
| lib/ossa/ | the Tcl package: kit paths and corners, the ngspice runner, the gm/ID tables, the sizes reader, the rf bench figures and the wiring of an extracted netlist |
| bin/ossa | command line of the package |
| benches/ | post scripts of the sign-off benches |
| signoff/ | sign-off configuration, the locked specification and the open items |
| tests/ | tcltest suites, their cases and fixtures |
| doc/ | the review table, the cases of the plan's reviews and the noise budget of the layout's wiring |

## 5 Targets

The Makefile has the targets in the following table.

| target | result |
|--------|--------|
| make netlist | build/netlist/lna.spice and build/bench/lna_rf.spice from xschem |
| make gds | build/gds/lna.gds from layout/lna.py |
| make tables | build/tables/typical.tbl, slow_hot.tbl and fast_cold.tbl, one ngspice session each, the corners as parallel jobs |
| make bench-tables | the table build timed as one session per corner and as one ngspice run per length |
| make test | the tables, then every tcltest suite, ending with a line 'N passed, N failed' |
| make signoff | `signoff run signoff/lna.toml` after the netlists and the layout |
| make noise-budget | doc/noise_budget/budget.md from the slow_hot folder of the last sign-off, which it does not run |

## 6 Results

The figures below come from `signoff run signoff/lna.toml`, run by `.ci/run` on a clean clone of commit 37a5217 with an empty HOME and two cores (taskset -c 0,1). The benches ran on the netlist that Magic extracted from the layout with wire resistance, and sign-off judged each binding row on 40 mismatch samples at each of the three corners. Every binding row held, as the following table shows with the worst of the 40 samples at each corner.

| row | limit | typical | slow_hot | fast_cold | status |
|-----|-------|---------|----------|-----------|--------|
| s11 | at most -10 dB | -12.42 dB | -11.59 dB | -12.63 dB | met |
| s21 | at least 10.8 dB | 15.65 dB | 13.01 dB | 18.05 dB | met |
| nf | at most 5.88 dB | 4.45 dB | 5.48 dB | 3.42 dB | met |
| power | 2 to 11.7 mW | 8.24 to 9.33 mW | 7.10 to 8.00 mW | 9.56 to 10.87 mW | met |
| k | at least 1 | 34.4 | 38.5 | 30.9 | met |
| delta | at most 1 | 0.158 | 0.181 | 0.144 | met |
| s12 | at most -30 dB | -58.04 dB | -57.29 dB | -58.85 dB | met |
| sleep | at most 2 uW | not measured | not measured | not measured | open, the wake bench is not written yet |

The same run printed the nominal figures of each corner, listed in the following table.

| figure | typical | slow_hot | fast_cold |
|--------|---------|----------|-----------|
| power_mw | 8.86 | 7.60 | 10.32 |
| s11_max_db | -12.67 | -11.85 | -12.88 |
| s21_min_db | 16.30 | 13.60 | 18.74 |
| s21_peak_db | 24.71 | 23.09 | 26.17 |
| s12_max_db | -58.46 | -57.66 | -59.32 |
| k_min | 35.3 | 39.6 | 31.6 |
| delta_max | 0.152 | 0.174 | 0.140 |
| nf_max_db | 4.34 | 5.36 | 3.32 |
| fom | 50.4 | 27.1 | 95.9 |

The layout is 395.30 by 116.30 um (45,973 um2), clean in the kit's full KLayout DRC deck and matched by LVS with pins and device sizes. The faults m5_quarter_width, mirror_off_power and mirror_off_s21 were each caught. The whole `.ci/run` took 9 min 15 s of wall time. Sign-off reported 89 s for the RC extraction, 151 s for the rf bench at three corners with 40 samples each, and 398 s for the faults.

The noise budget of the LNA wiring gives what the wiring resistance and capacitance of the layout cost at slow_hot. The design review findings give the rf bench at the crossings of transistor and passive corners in their section 4.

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

The width matters as well. The model's overlap capacitances hold a part per device that does not scale with W, about 1 fF in each overlap of sg13_lv_nmos and 0.5 fF in each of sg13_lv_pmos, so a narrow table device overstates the capacitance per um of a wide one. The signal devices M1 to M5 of the LNA are 24 to 104 um wide. A scratch run that is not kept gave the figures per um of sg13_lv_nmos at L = 0.13 um, VGS = VDS = 0.6 V and typical that the following table lists. ID/W was 25.733 uA/um at every width.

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

The ratio is near 2.6, short of the aim of 5, because the sweep itself, which both builds must run, takes most of each run. ngspice was timed alone, five times each, on decks that the bench left in build/runs/bench-tables and on copies with the sweep replaced by an operating point. A per-length run of an lv device took 0.18 s, of which 0.12 s was start-up and loading the lv library, and one of an hv device took 0.12 s. The session of one corner took 1.36 s, of which 0.20 s was start-up and loading both libraries, so its sweep cost 1.16 s for 22 curves, or 0.053 s a curve. For the 36 lv runs, the 30 hv runs and the three sessions, the ratio in ngspice alone is therefore about 2.5. The rest of each build reads the raw files and writes the table, which costs about the same per row either way. `make tables` built the three corners from an empty build/tables as parallel jobs in 1.9 s of wall time at the same commit.

## 9 Open items

signoff/pending lists every row, cell and fault of the plan that is not met or not built yet, each with its reason. CI prints it.
