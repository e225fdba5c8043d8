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

# serial test port for Icarus, with the cell models' ifnone paths dropped as in the logic bench
if [ "$bench" = production ]; then
  models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
  [ -f build/vectors/production.inc ] || die "missing build/vectors/production.inc (make vectors)"
  sed '/^[[:space:]]*ifnone[[:space:]]*$/{N;d;}' "$models/sg13g2_stdcell.v" > "$dir/sg13g2_stdcell.v"
  ! grep -q ifnone "$dir/sg13g2_stdcell.v" || die "ifnone paths left in the cell models"
  iverilog -g2012 -s tap_ctrl_cosim -o "$dir/tap_ctrl.vvp" production/tap_ctrl_cosim.sv rtl/tap_ctrl.sv \
    "$dir/sg13g2_stdcell.v" "$models/sg13g2_udp.v" > "$dir/iverilog.log" 2>&1 \
    || { cat "$dir/iverilog.log" >&2; die "the serial test port does not compile"; }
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
