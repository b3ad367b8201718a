# Noise budget of the LNA wiring

## 1 Cost of the wiring resistance

Each run repeats sign-off's nominal run of the rf bench at one corner, with the wiring resistance of a group of nets removed from the extracted netlist. Rw resistors on those nets are removed and their two nodes merged, except Magic's ties of 1 Mohm and more, which stay. The stage1 run also ties the VDD and VSS terminals of the stage's devices to the pins. The none run repeats sign-off's own run and agrees with the figures of its post.log to within 0.01 dB.

The following table gives the worst in-band noise figure and the least in-band S21 of each run. A change is the run's figure less that of none, so a fall in noise figure or a rise in S21 is what the group's wiring costs.

| group | wiring removed | resistors removed | NF (dB) | NF change (dB) | S21 (dB) | S21 change (dB) |
|-------|----------------|-------------------|---------|----------------|----------|-----------------|
| none | none, as extracted | 0 | 5.357 | reference | 13.450 | reference |
| input | IN, gn1, gp1 | 16 | 5.292 | -0.064 | 13.458 | +0.008 |
| stage1 | d1 and the 80 supply terminals of the devices gated by gn1 and gp1 | 71 | 5.307 | -0.050 | 13.530 | +0.080 |
| supplies | VDD, VSS | 1657 | 5.252 | -0.104 | 13.771 | +0.321 |
| later | x2, gn2, gp2, d2, g5, d3, OUT, vbn | 60 | 5.347 | -0.010 | 13.672 | +0.222 |
| all | every net | 1813 | 5.217 | -0.140 | 13.970 | +0.521 |

## 2 Cost of the wiring capacitance

Each run repeats the none run with the Cw capacitors of one net removed from the extracted netlist and the wiring resistance kept. A capacitor goes when either of its nodes lies on the net, so its capacitance to other nets goes too, and a capacitor between two of the nets below counts in the row of each.

The following table gives the wiring capacitance removed from each net with the worst in-band noise figure and the least in-band S21 of its run. A change is the run's figure less that of none in section 1.

| net | capacitance removed (fF) | NF (dB) | NF change (dB) | S21 (dB) | S21 change (dB) |
|-----|--------------------------|---------|----------------|----------|-----------------|
| d1 | 87.0 | 5.160 | -0.197 | 14.219 | +0.769 |
| x2 | 23.9 | 5.327 | -0.030 | 13.565 | +0.115 |
| d2 | 23.3 | 5.323 | -0.034 | 14.656 | +1.206 |
| g5 | 11.9 | 5.342 | -0.014 | 14.031 | +0.582 |
| d3 | 67.3 | 5.356 | -0.001 | 13.592 | +0.142 |
| gn1 | 46.4 | 5.259 | -0.098 | 13.645 | +0.196 |
| gp1 | 40.3 | 5.270 | -0.086 | 13.617 | +0.167 |
| gn2 | 20.3 | 5.315 | -0.042 | 13.729 | +0.279 |
| gp2 | 15.5 | 5.317 | -0.039 | 13.665 | +0.215 |
| IN | 22.6 | 5.337 | -0.019 | 13.471 | +0.021 |
| OUT | 19.2 | 5.357 | +0.000 | 13.465 | +0.015 |

The figures come from `tclsh doc/noise_budget/noise_budget.tcl build/signoff/lna/spec/rf/slow_hot`, which ran ngspice on the deck of that sign-off folder at ss, 1.2 V, 85 C, res wcs, cap wcs. The library and script were those of commit 11f6257.
