#!/bin/sh
# plots/samples.py: known statistics, and sample folders that must be refused
set -u
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT

# each case line becomes one sample's run log, with figures of similar names around it
make_run() {
  run=$out/$1
  sample=0
  while read -r value; do
    sample=$((sample + 1))
    mkdir -p "$run/spec/ratio/tt_sample_$sample"
    printf 'tap_settled = 9.96e-01 from= 1.5e-04 to= 1.6e-04\nratio_error_pct = %s\nratio_error_pct_low = 7\n' "$value" \
      > "$run/spec/ratio/tt_sample_$sample/run.log"
  done < "tests/cases/samples_$1.txt"
}

refused() {
  name=$1
  shift
  if "$@" > "$out/$name.out" 2> "$out/$name.err"; then
    echo "FAIL $name: accepted"
  elif [ -s "$out/$name.err" ]; then
    echo "PASS $name: $(cat "$out/$name.err")"
  else
    echo "FAIL $name: refused without a message"
  fi
}

make_run kat
if python3 plots/samples.py "$out/kat" ratio ratio_error_pct 3 "$out/kat.txt" > "$out/kat.out" 2> "$out/kat.err" \
    && [ "$(tr '\n' ';' < "$out/kat.out")" = "samples = 3;mean = 2.33333;sigma = 1.52753;min = 1;max = 4;" ] \
    && [ "$(sort -n "$out/kat.txt" | tr '\n' ' ')" = "1 2 4 " ]; then
  echo "PASS samples_kat"
else
  echo "FAIL samples_kat: $(cat "$out/kat.out" "$out/kat.err" | tr '\n' ' ')"
fi

make_run reversed
if python3 plots/samples.py "$out/reversed" ratio ratio_error_pct 3 "$out/reversed.txt" > "$out/reversed.out" 2>&1 \
    && [ "$(tr '\n' ';' < "$out/reversed.out")" = "samples = 3;mean = 2.33333;sigma = 1.52753;min = 1;max = 4;" ]; then
  echo "PASS samples_reversed"
else
  echo "FAIL samples_reversed: $(tr '\n' ' ' < "$out/reversed.out")"
fi

refused samples_count python3 plots/samples.py "$out/kat" ratio ratio_error_pct 300 "$out/count.txt"
refused samples_other_bench python3 plots/samples.py "$out/kat" offset offset_mv 3 "$out/other.txt"
make_run garbled
refused samples_garbled python3 plots/samples.py "$out/garbled" ratio ratio_error_pct 3 "$out/garbled.txt"
make_run nan
refused samples_nan python3 plots/samples.py "$out/nan" ratio ratio_error_pct 3 "$out/nan.txt"
make_run kat
printf 'tap_settled = 9.96e-01\n' > "$out/kat/spec/ratio/tt_sample_2/run.log"
refused samples_figure_missing python3 plots/samples.py "$out/kat" ratio ratio_error_pct 3 "$out/lost.txt"
make_run kat
printf 'ratio_error_pct = 1\nratio_error_pct = 3\n' > "$out/kat/spec/ratio/tt_sample_2/run.log"
refused samples_printed_twice python3 plots/samples.py "$out/kat" ratio ratio_error_pct 3 "$out/twice.txt"
