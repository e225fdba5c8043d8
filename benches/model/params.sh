#!/bin/sh
# Usage: params.sh OUTFILE, in a command bench of signoff/woodlark_tap.toml.
set -eu

[ $# -eq 1 ] || { echo "usage: params.sh OUTFILE" >&2; exit 2; }
out=$1
root=$(cd "$(dirname "$0")/../.." && pwd)
here=$root/benches/model

die() {
    echo "params.sh: $*" >&2
    exit 1
}

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR; do
    eval "value=\${$name:-}"
    [ -n "$value" ] || die "$name is not set; run this in a command bench"
done
[ -f "$SIGNOFF_HEADER" ] || die "missing $SIGNOFF_HEADER"
[ -f "$SIGNOFF_NETLIST" ] || die "missing $SIGNOFF_NETLIST"
command -v ngspice > /dev/null || die "no ngspice"

work=$SIGNOFF_DIR/params
rm -rf "$work"
mkdir -p "$work"

{
    echo "model parameters: block runs of the path at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$root/spice/woodlark_tap.spice\""
    cat "$here/blocks.inc"
    echo ".end"
} > "$work/blocks.sp"

(cd "$work" && ngspice -b blocks.sp > blocks.log 2>&1) || die "ngspice exited with $?; see $work/blocks.log"
sh "$here/ngspice_ok.sh" "$work/blocks.log" "block runs finished" || die "block runs failed; see $work/blocks.log"

# the time plan and resistances as the deck has them
plan=$(sed -n 's/^\.param //p' "$here/blocks.inc" | tr ' ' '\n' | sed -n 's/^\(t_[a-z0-9]*\|r_[a-z]*\)=\(.*\)$/--\1 \2/p' | tr '\n' ' ')
python3 "$here/measure.py" params "$work/blocks.txt" $plan > "$work/params.txt" || die "measurement failed"
mv "$work/params.txt" "$out"
