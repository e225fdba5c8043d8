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
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/build/vectors/model_settle.inc" "$root/build/model/tap_path.osdi"; do
    [ -f "$file" ] || die "missing $file"
done
cd "$SIGNOFF_DIR"

# parameters from the block runs
sh "$here/params.sh" params.txt || die "parameter runs failed"
parameters=$(python3 "$here/measure.py" instance params.txt) || die "params.txt is not complete"

# both paths' frames as selects, for the model and for the transistor path
python3 "$here/select.py" "$root/build/vectors/model_settle.inc" select.inc || die "cannot decode the settle frames"
python3 "$here/select.py" --gates "$root/build/vectors/model_settle.inc" gates.inc || die "cannot decode the settle frames"

# decks: DECK TITLE, then the parts after the header
deck() {
    name=$1
    title=$2
    shift 2
    {
        echo "model bench: $title"
        echo ".include \"$SIGNOFF_HEADER\""
        for part in "$@"; do
            case $part in
                netlist) echo ".include \"$SIGNOFF_NETLIST\""
                         echo ".include \"$root/spice/woodlark_tap.spice\"" ;;
                *) sed -e "s#\$ROOT#$root#g" -e "s#\$SELECT#$SIGNOFF_DIR/select.inc#" \
                       -e "s#\$GATES#$SIGNOFF_DIR/gates.inc#" -e "s#\$PARAMETERS#$parameters#" "$here/$part" ;;
            esac
        done
        echo ".end"
    } > "$name.sp"
}
deck settle_model "tap_path model on the settle steps" model.inc settle_measure.inc
deck settle_transistor "transistor path on the settle steps" netlist settle_transistor.inc settle_measure.inc
deck wide_model "tap_path model on the judged wide steps" wide_steps.inc wide_model.inc wide_measure.inc
deck wide_transistor "transistor path on the judged wide steps" netlist wide_steps.inc wide_transistor.inc wide_measure.inc

rm -f settle_wave.txt
for run in settle_model wide_model settle_transistor wide_transistor; do
    ngspice -b $run.sp > $run.log 2>&1 || die "ngspice exited with $? on $run; see $run.log"
    if [ -f settle_wave.txt ]; then
        mv settle_wave.txt $run.txt
    fi
done
for run in settle_model settle_transistor; do
    sh "$here/ngspice_ok.sh" $run.log "settle steps finished" || die "$run failed; see $run.log"
done
for run in wide_model wide_transistor; do
    sh "$here/ngspice_ok.sh" $run.log "wide steps finished" || die "$run failed; see $run.log"
done

# figures
python3 "$here/measure.py" compare settle_model.log settle_transistor.log --label settle_step --prefix settle > settling.txt \
    || die "settling measurement failed"
python3 "$here/measure.py" compare wide_model.log wide_transistor.log --label wide_step --prefix wide > wide.txt \
    || die "wide step measurement failed"
python3 "$here/measure.py" figures params.txt > figures.txt || die "parameter figures failed"
cat settling.txt wide.txt figures.txt
