# Table cases

The file small.tbl is hand-written. It holds one sg13_lv_nmos curve of 0.13 um at two drain voltages, with round values, so that each look-up can be worked out as a hand calculation. At VDS = 0.5 V its gm/ID falls from 25 to 20, 10 and 5 as VGS rises from 0.2 to 0.5 V, and at VDS = 0.6 V every current and gm is 1.2 times larger. Along each gate sweep cdd_f rises by 0.2 fF and cdg_f by 1 fF at each step of 0.1 V, and at VDS = 0.6 V cdd_f is 0.4 fF lower and cdg_f 0.2 fF higher.

The broken cases are written from small.tbl by cases.sh, each with one change, as the following table shows.

| case | change |
|------|--------|
| truncated.tbl | the closing record is cut off |
| cut.tbl | the file ends in the middle of a record |
| count.tbl | the closing record gives one row too few |
| field.tbl | one value is not a number |
| header.tbl | one column name differs |
| device.tbl | one row names an unknown device |
| unequal.tbl | one gate point is missing, so the two gate sweeps differ in length |
| duplicate.tbl | one gate voltage appears twice in a sweep |
| fields.tbl | one record lacks its last field |
| nan.tbl | one value is nan |
| old.tbl | the columns cdd_f and cdg_f are missing, as in a table built before them |
| empty.tbl | the file is empty |

The cases of the bench's agreement between two builds change drain currents of small.tbl, as the following table shows.

| case | change | greatest relative difference |
|------|--------|------------------------------|
| apart_late.tbl | 1e-5 A to 1.00002e-5 A on line 3, 6e-5 A to 6.0003e-5 A on line 8 | 5.0e-5, on line 8 |
| apart_early.tbl | 1e-5 A to 1.00005e-5 A on line 3, 6e-5 A to 6.00012e-5 A on line 8 | 5.0e-5, on line 3 |
| apart_inside.tbl | 1e-5 A to 1.00009e-5 A on line 3 | 9.0e-5, inside the agreement of 1e-4 |
| apart_past.tbl | 1e-5 A to 1.00011e-5 A on line 3 | 1.1e-4, past the agreement of 1e-4 |
| apart_short.tbl | the gate point of 0.5 V is missing at both drain voltages | not comparable |

The case ft_zero.tbl sets fT of the gate point at VGS = 0.3 V and VDS = 0.5 V to zero. fT is blended on a log scale only between two positive values, so a look-up between that point and either neighbour blends fT linearly.
