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

## 6 Open items

signoff/pending lists every row, cell and fault of the plan that is not met or not built yet, each with its reason. CI prints it.
