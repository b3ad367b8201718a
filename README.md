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
| lib/ossa/ | the Tcl package: sizes reader, the rf bench figures and the wiring of an extracted netlist |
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
| make test | every tcltest suite, ending with a line 'N passed, N failed' |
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

## 7 Open items

signoff/pending lists every row, cell and fault of the plan that is not met or not built yet, each with its reason. CI prints it.
