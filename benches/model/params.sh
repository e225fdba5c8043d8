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

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER; do
    eval "value=\${$name:-}"
    [ -n "$value" ] || die "$name is not set; run this in a command bench"
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/benches/slew.sp"; do
    [ -f "$file" ] || die "missing $file"
done
command -v ngspice > /dev/null || die "no ngspice"

work=$SIGNOFF_DIR/params
rm -rf "$work"
mkdir -p "$work"

# bus and pad; attenuators over the hv range; the output floor; the open loop; the slew bench's own deck
for run in blocks taps floor; do
    {
        echo "model parameters: $run at $SIGNOFF_CORNER"
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        echo ".include \"$root/spice/woodlark_tap.spice\""
        cat "$here/$run.inc"
        echo ".end"
    } > "$work/$run.sp"
done
{
    echo "model parameters: open loop at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    cat "$here/loop.inc"
    echo ".end"
} > "$work/loop.sp"
{
    sed -n '1p' "$root/benches/slew.sp"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    sed -e '1d' -e "s#\$ROOT#$root#g" "$root/benches/slew.sp"
} > "$work/slew.sp"

for run in blocks taps floor loop slew; do
    (cd "$work" && ngspice -b $run.sp > $run.log 2>&1) || die "ngspice exited with $? on $run; see $work/$run.log"
done
sh "$here/ngspice_ok.sh" "$work/blocks.log" "block runs finished" || die "block runs failed; see $work/blocks.log"
sh "$here/ngspice_ok.sh" "$work/taps.log" "tap runs finished" || die "tap runs failed; see $work/taps.log"
sh "$here/ngspice_ok.sh" "$work/floor.log" "floor runs finished" || die "floor runs failed; see $work/floor.log"
sh "$here/ngspice_ok.sh" "$work/loop.log" "loop runs finished" || die "loop runs failed; see $work/loop.log"
grep -q '^slew_v_per_us = ' "$work/slew.log" || die "the slew run printed no slew; see $work/slew.log"
sh "$here/ngspice_ok.sh" "$work/slew.log" "slew_v_per_us = .*" || die "slew run failed; see $work/slew.log"

python3 "$here/measure.py" params "$work/blocks.log" "$work/taps.log" "$work/floor.log" "$work" "$work/slew.log" > "$work/params.txt" || die "measurement failed"
mv "$work/params.txt" "$out"
