# Noise budget of the LNA wiring

## 1 Cost of the wiring resistance

Each run repeats sign-off's nominal run of the rf bench at one corner, with the wiring resistance of a group of nets removed from the extracted netlist. Rw resistors on those nets are removed and their two nodes merged, except Magic's ties of 1 Mohm and more, which stay. The stage1 run also ties the VDD and VSS terminals of the stage's devices to the pins. The none run repeats sign-off's own run and agrees with the figures of its post.log to within 0.01 dB.

The following table gives the worst in-band noise figure and the least in-band S21 of each run. A change is the run's figure less that of none, so a fall in noise figure or a rise in S21 is what the group's wiring costs.

| group | wiring removed | resistors removed | NF (dB) | NF change (dB) | S21 (dB) | S21 change (dB) |
|-------|----------------|-------------------|---------|----------------|----------|-----------------|
| none | none, as extracted | 0 | 5.361 | reference | 13.596 | reference |
| input | IN, gn1, gp1 | 16 | 5.297 | -0.064 | 13.605 | +0.008 |
| stage1 | d1 and the 80 supply terminals of the devices gated by gn1 and gp1 | 71 | 5.309 | -0.052 | 13.680 | +0.084 |
| supplies | VDD, VSS | 1315 | 5.255 | -0.106 | 13.923 | +0.327 |
| later | x2, gn2, gp2, d2, g5, d3, OUT, vbn | 64 | 5.351 | -0.010 | 13.818 | +0.222 |
| all | every net | 1475 | 5.218 | -0.143 | 14.123 | +0.527 |

## 2 Cost of the wiring capacitance

Each run repeats the none run with the Cw capacitors of one net removed from the extracted netlist and the wiring resistance kept. A capacitor goes when either of its nodes lies on the net, so its capacitance to other nets goes too, and a capacitor between two of the nets below counts in the row of each.

The following table gives the wiring capacitance removed from each net with the worst in-band noise figure and the least in-band S21 of its run. A change is the run's figure less that of none in section 1.

| net | capacitance removed (fF) | NF (dB) | NF change (dB) | S21 (dB) | S21 change (dB) |
|-----|--------------------------|---------|----------------|----------|-----------------|
| d1 | 87.0 | 5.166 | -0.196 | 14.355 | +0.759 |
| x2 | 25.4 | 5.330 | -0.032 | 13.717 | +0.121 |
| d2 | 23.9 | 5.329 | -0.032 | 14.802 | +1.206 |
| g5 | 13.0 | 5.347 | -0.014 | 14.204 | +0.608 |
| d3 | 67.3 | 5.361 | -0.001 | 13.738 | +0.142 |
| gn1 | 46.4 | 5.263 | -0.098 | 13.792 | +0.195 |
| gp1 | 40.3 | 5.275 | -0.086 | 13.764 | +0.167 |
| gn2 | 23.6 | 5.316 | -0.046 | 13.888 | +0.292 |
| gp2 | 16.7 | 5.325 | -0.037 | 13.801 | +0.204 |
| IN | 22.6 | 5.342 | -0.019 | 13.618 | +0.022 |
| OUT | 19.2 | 5.361 | +0.000 | 13.611 | +0.015 |

The figures come from `tclsh doc/noise_budget/noise_budget.tcl build/signoff/lna/spec/rf/slow_hot`, which ran ngspice on the deck of that sign-off folder at ss, 1.2 V, 85 C, res wcs, cap wcs. The library and script were those of commit 477bf4d.
