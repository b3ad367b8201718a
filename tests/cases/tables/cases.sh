#!/bin/sh
# ============================================================================
# cases.sh    Writes the broken table cases from small.tbl
# ============================================================================
set -eu
cd "$(dirname "$0")"

# Each case changes one thing in the hand-written small.tbl.
head -n 9 small.tbl                        > truncated.tbl
head -c 300 small.tbl                      > cut.tbl
sed 's/^end,8$/end,7/' small.tbl           > count.tbl
sed '3s/1.2e-14/1.2e-1x/' small.tbl        > field.tbl
sed '1s/cgd_f/cgd/' small.tbl              > header.tbl
sed '4s/^sg13_lv_nmos/nodevice/' small.tbl > device.tbl
sed '5d; s/^end,8$/end,7/' small.tbl       > unequal.tbl
sed '4s/,0.4,0.5,5e-5/,0.3,0.5,5e-5/' small.tbl > duplicate.tbl
sed '6s/,2.2e-15$//' small.tbl             > fields.tbl
sed '7s/,6e9,/,nan,/' small.tbl            > nan.tbl
sed '/^end,/!s/,[^,]*,[^,]*$//' small.tbl  > old.tbl
: > empty.tbl

# Builds that differ from small.tbl in two drain currents, for the bench's
# agreement of two builds.
sed '3s/,1e-5,/,1.00002e-5,/; 8s/,6e-5,/,6.0003e-5,/' small.tbl    > apart_late.tbl
sed '3s/,1e-5,/,1.00005e-5,/; 8s/,6e-5,/,6.00012e-5,/' small.tbl   > apart_early.tbl
sed '3s/,1e-5,/,1.00009e-5,/' small.tbl                           > apart_inside.tbl
sed '3s/,1e-5,/,1.00011e-5,/' small.tbl                           > apart_past.tbl
sed '5d; 9d; s/^end,8$/end,6/' small.tbl                          > apart_short.tbl

# A gate point whose fT is zero, for the blend of fT on either side of it.
sed '3s/,5e9,/,0,/' small.tbl > ft_zero.tbl
