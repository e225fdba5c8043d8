#!/bin/sh
# Usage: ngspice_ok.sh LOG LAST_LINE. Fails on any error that voids the run,
# and unless the deck's own last line was reached.
set -u
log=$1
done_line=$2
[ -f "$log" ] || { echo "no log $log" >&2; exit 1; }
if grep -E -i -m 3 "^(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|failed!|no such vector|cannot open|unable to open|undefined parameter|too (few|many) parameters" "$log" >&2; then
    exit 1
fi
grep -q "^$done_line\$" "$log" || { echo "$log: the run stopped before '$done_line'" >&2; exit 1; }
