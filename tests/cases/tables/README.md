# Table cases

The file small.tbl is hand-written. It holds one sg13_lv_nmos curve of 0.13 um at two drain voltages, with round values that make the look-up easy to follow by hand. At VDS = 0.5 V its gm/ID falls from 25 to 20, 10 and 5 as VGS rises from 0.2 to 0.5 V, and at VDS = 0.6 V every current and gm is 1.2 times larger.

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
| empty.tbl | the file is empty |
