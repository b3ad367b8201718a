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
| lib/ossa/ | the Tcl package: sizes reader and the rf bench figures |
| bin/ossa | command line of the package |
| benches/ | post scripts of the sign-off benches |
| signoff/ | sign-off configuration, the locked specification and the open items |
| tests/ | tcltest suites, their cases and fixtures |
| doc/ | the review table and the cases of the plan's reviews |

## 5 Targets

The Makefile has the targets in the following table.

| target | result |
|--------|--------|
| make netlist | build/netlist/lna.spice and build/bench/lna_rf.spice from xschem |
| make gds | build/gds/lna.gds from layout/lna.py |
| make test | every tcltest suite, ending with a line 'N passed, N failed' |
| make signoff | `signoff run signoff/lna.toml` after the netlists and the layout |

## 6 Results

The figures below come from `signoff run signoff/lna.toml` at commit 25c7de7, run by `.ci/run` on a clean clone with two cores (taskset -c 0,1). The benches ran on the netlist that Magic extracted from the layout. Sign-off judges each binding row on 40 mismatch samples at the typical corner, and every row held there, as the following table shows.

| row | limit | worst of 40 samples | status |
|-----|-------|---------------------|--------|
| s11 | at most -10 dB | -13.12 dB | met |
| s21 | at least 10.8 dB | 14.46 dB | met |
| nf | at most 5.88 dB | 4.45 dB | met |
| power | 2 to 11.7 mW | 8.58 mW | met |
| k | at least 1 | 46.6 | met |
| delta | at most 1 | 0.145 | met |
| s12 | at most -30 dB | -59.70 dB | met |
| sleep | at most 2 uW | not measured | open, the wake bench is not written yet |

The same run printed the nominal figures of each corner, listed in the following table. Every binding row holds at the two extreme corners too.

| figure | typical | slow_hot | fast_cold |
|--------|---------|----------|-----------|
| power_mw | 8.08 | 6.93 | 9.40 |
| s11_max_db | -13.62 | -13.19 | -13.09 |
| s21_min_db | 15.01 | 12.24 | 17.52 |
| s21_peak_db | 23.27 | 21.65 | 24.75 |
| s12_max_db | -60.03 | -59.22 | -60.92 |
| k_min | 48.2 | 54.2 | 43.0 |
| delta_max | 0.136 | 0.149 | 0.136 |
| nf_max_db | 4.35 | 5.41 | 3.30 |
| fom | 40.0 | 21.1 | 77.7 |

The layout is 390.40 by 116.30 um (45,404 um2), clean in the kit's full KLayout DRC deck and matched by LVS with pins and device sizes. A second `signoff run signoff/lna.toml` in the same clone, alone and on the same two cores, took 77.5 s of wall time.

## 7 Open items

signoff/pending lists every row, cell and fault of the plan that is not met or not built yet, each with its reason. CI prints it.
