#!/bin/sh
# ============================================================================
# signoff_standin.sh    Stand-in for signoff sim in the make mc tests
# ============================================================================

# STANDIN_STATUS is the exit status. With STANDIN_VALUES set, a values file
# of its header alone is written into the folder that --out names.
out=""
while [ $# -gt 0 ]; do
    if [ "$1" = "--out" ]; then
        out=$2
    fi
    shift
done
if [ -z "$out" ]; then
    echo "signoff stand-in: no --out" >&2
    exit 2
fi

mkdir -p "$out/spec"
if [ -n "$STANDIN_VALUES" ]; then
    printf 'row,where,value,unit,netlist\n' > "$out/spec/values.csv"
fi
echo "signoff stand-in: status $STANDIN_STATUS"
exit "$STANDIN_STATUS"
