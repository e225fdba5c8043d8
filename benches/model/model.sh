#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
here=$root/benches/model

die() {
    echo "model.sh: $*" >&2
    exit 1
}

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER; do
    eval "value=\${$name:-}"
    [ -n "$value" ] || die "$name is not set; run this in a command bench"
done
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$stdcells" "$root/build/logic/tap_ctrl.spice" \
    "$root/build/vectors/settle.inc" "$root/build/model/tap_path.osdi" "$root/benches/settle.sp"; do
    [ -f "$file" ] || die "missing $file"
done
cd "$SIGNOFF_DIR"

# parameters
sh "$here/params.sh" params.txt || die "parameter runs failed"
parameters=$(python3 "$here/measure.py" instance params.txt) || die "params.txt is not complete"

# model on the settle frames
python3 "$here/select.py" "$root/build/vectors/settle.inc" select.inc || die "cannot decode the settle frames"
{
    echo "model bench: tap_path model on the settle steps"
    echo ".include \"$SIGNOFF_HEADER\""
    sed -e "s#\$ROOT#$root#g" -e "s#\$SELECT#$SIGNOFF_DIR/select.inc#" -e "s#\$PARAMETERS#$parameters#" "$here/model.inc"
    echo ".end"
} > model.sp
ngspice -b model.sp > model.log 2>&1 || die "ngspice exited with $? on the model; see model.log"
sh "$here/ngspice_ok.sh" model.log "model run finished" || die "model run failed; see model.log"

# transistors on the settle deck's circuit
{
    echo "model bench: transistor path on the settle steps"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".include \"$stdcells\""
    sed -n '2,/^\.control/p' "$root/benches/settle.sp" | sed -e '$d' -e "s#\$ROOT#$root#g"
    cat "$here/transistor.inc"
    echo ".end"
} > transistor.sp
ngspice -b transistor.sp > transistor.log 2>&1 || die "ngspice exited with $? on the transistors; see transistor.log"
sh "$here/ngspice_ok.sh" transistor.log "transistor run finished" || die "transistor run failed; see transistor.log"

# figures
python3 "$here/measure.py" settling settle_model.txt settle_model_csn.txt \
    settle_transistor.txt settle_transistor_csn.txt > settling.txt || die "settling measurement failed"
python3 "$here/measure.py" figures params.txt > figures.txt || die "parameter figures failed"
cat settling.txt figures.txt
