#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
target=doc/plots
work=build/plots
mkdir -p "$target" "$work"
missing=0
made=0

if ! command -v gnuplot > /dev/null 2>&1; then
  if [ "$(id -u)" -eq 0 ]; then
    apt-get install -y gnuplot-nox > "$work/apt.log" 2>&1 || { tail -n 5 "$work/apt.log" >&2; }
  fi
  command -v gnuplot > /dev/null 2>&1 \
    || { echo "plots: gnuplot is not installed (apt-get install gnuplot-nox, as root)" >&2; exit 1; }
fi

lacks() {
  echo "plots: missing $1; it is made by: $2" >&2
  missing=$((missing + 1))
}

draw() {
  name=$1
  shift
  if gnuplot "$@" > "$work/$name.log" 2>&1 && [ -s "$target/$name.png" ]; then
    echo "$target/$name.png $(wc -c < "$target/$name.png") bytes"
    made=$((made + 1))
  else
    cat "$work/$name.log" >&2
    echo "plots: gnuplot failed on $name" >&2
    missing=$((missing + 1))
  fi
}

# settling on both pads, transistors against the model
run=build/runs/model_slow_vddh_low/spec/model/slow_vddh_low
both_pads() {
  [ -s "$1" ] && head -n 1 "$1" | grep -q 'v(aoutb)'
}
if both_pads "$run/settle_transistor.txt" && both_pads "$run/settle_model.txt"; then
  draw settling -e "transistor='$run/settle_transistor.txt'; model='$run/settle_model.txt'; output='$target/settling.png'" plots/settling.gp
else
  lacks "$run/settle_transistor.txt and settle_model.txt with v(aoutb)" \
    "signoff sim signoff/woodlark_tap.toml model --corner slow_vddh_low --out build/runs/model_slow_vddh_low"
fi

# loop gain at both ends of the tester load
run=build/runs/loop_tt/spec/loop
if [ -s "$run/tt_cload_10p/loop_gain.txt" ] && [ -s "$run/tt_cload_100p/loop_gain.txt" ]; then
  draw loop_gain -e "light='$run/tt_cload_10p/loop_gain.txt'; heavy='$run/tt_cload_100p/loop_gain.txt'; output='$target/loop_gain.png'" plots/loop_gain.gp
else
  lacks "$run/tt_cload_10p/loop_gain.txt and tt_cload_100p/loop_gain.txt" \
    "signoff sim signoff/woodlark_tap.toml loop --corner tt --out build/runs/loop_tt"
fi

# mismatch spread of 300 samples
spread() {
  bench=$1
  figure=$2
  quantity=$3
  unit=$4
  heading=$5
  run=build/runs/${bench}_300
  if [ ! -d "$run/spec/$bench" ]; then
    lacks "$run" "signoff sim signoff/woodlark_tap.toml $bench --corner tt --samples 300 --out $run -j 2"
    return
  fi
  if ! python3 plots/samples.py "$run" "$bench" "$figure" 300 "$work/$bench.txt" > "$work/$bench.stats"; then
    lacks "300 readable samples in $run" "signoff sim signoff/woodlark_tap.toml $bench --corner tt --samples 300 --out $run -j 2"
    return
  fi
  echo "$figure, tt, 300 samples:" $(cat "$work/$bench.stats")
  mean=$(printf '%.3g' "$(sed -n 's/^mean = //p' "$work/$bench.stats")")
  sigma=$(printf '%.3g' "$(sed -n 's/^sigma = //p' "$work/$bench.stats")")
  draw "${bench}_spread" -e "data='$work/$bench.txt'; output='$target/${bench}_spread.png'; quantity='$quantity ($unit)'; heading='$heading, tt, 300 samples: mean $mean $unit, sigma $sigma $unit'" plots/spread.gp
}
spread ratio ratio_error_pct "ratio error" "%" "attenuator ratio error against 1/3"
spread offset offset_mv "offset" "mV" "path offset referred to the buffer input"

# linearity on the model
run=build/signoff/production.sim.linearity/spec/linearity/tt
if [ -s "$run/linearity_error.txt" ]; then
  draw linearity -e "data='$run/linearity_error.txt'; output='$target/linearity.png'" plots/linearity.gp
else
  lacks "$run/linearity_error.txt" "make linearity"
fi

echo "$made plots made, $missing missing"
[ "$missing" -eq 0 ]
