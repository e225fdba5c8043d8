#!/bin/sh
set -eu

die() {
  echo "model_bench: $*" >&2
  exit 1
}

[ $# -eq 1 ] || die "usage: model_bench.sh production|linearity"
bench=$1
case $bench in
  production|linearity) ;;
  *) die "no model bench $bench" ;;
esac
root=$(pwd)
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
[ -f "$header" ] || die "missing $header"
[ -f build/model/tap_path.osdi ] || die "missing build/model/tap_path.osdi (make model)"

# path parameters from the block runs at this corner
[ -f benches/model/params.sh ] || die "missing benches/model/params.sh"
sh benches/model/params.sh "$dir/params.txt" || die "parameter runs failed"
parameters=$(python3 benches/model/measure.py instance "$dir/params.txt") || die "unusable parameters in $dir/params.txt"
echo ".model path tap_path $parameters" > "$dir/path_model.inc"
cat "$dir/params.txt"

# serial test port for Icarus, as make logic compiles it for the whole-path benches
if [ "$bench" = production ]; then
  [ -f build/vectors/production.inc ] || die "missing build/vectors/production.inc (make vectors)"
  [ -f build/logic/tap_ctrl.vvp ] || die "missing build/logic/tap_ctrl.vvp (make logic)"
  [ build/logic/tap_ctrl.vvp -nt rtl/tap_ctrl.sv ] && [ build/logic/tap_ctrl.vvp -nt production/tap_ctrl_cosim.sv ] \
    || die "build/logic/tap_ctrl.vvp is older than the RTL (make logic)"
  cp build/logic/tap_ctrl.vvp "$dir/tap_ctrl.vvp"
fi

# deck at this corner
{
  echo "$bench: tap_path model with parameters from the block runs at $SIGNOFF_CORNER"
  echo ".include $header"
  echo ".include $dir/path_model.inc"
  sed "s|\$ROOT|$root|g" "production/$bench.inc"
} > "$dir/$bench.sp"

cd "$dir"
rm -f production_wave.txt linearity_ch*.txt linearity_error.txt
ngspice -b "$bench.sp" > "$bench.log" 2>&1 || { tail -n 20 "$bench.log" >&2; die "ngspice failed"; }
! grep -qi '^error' "$bench.log" || { grep -i '^error' "$bench.log" >&2; die "ngspice reported an error"; }

# ngspice drops a model parameter that the compiled model lacks with no more than a warning
! grep -q 'unrecognized parameter' "$bench.log" \
  || { grep 'unrecognized parameter' "$bench.log" >&2; die "build/model/tap_path.osdi lacks a parameter of $dir/params.txt"; }

if [ "$bench" = production ]; then
  python3 "$root/production/readings.py" "$root/benches/frames/production.frames" production_wave.txt
else
  python3 "$root/production/linearity.py" "${SIGNOFF_VDDH:?}" .
fi
