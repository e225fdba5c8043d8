#!/bin/sh
# production/readings.py and linearity.py: known answers, and inputs that must be refused
set -u
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT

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

# production readings on the frames of tests/cases/production_kat.frames
frames=tests/cases/production_kat.frames
wave_figures() {
  python3 production/readings.py "$frames" "tests/cases/production_wave_$1.txt" > "$out/$1.out" 2> "$out/$1.err" \
    && grep -qx "channels_ok_aout = $2" "$out/$1.out" && grep -qx "channels_ok_aoutb = $3" "$out/$1.out" \
    && grep -qx "worst_error_mv = $4" "$out/$1.out" && grep -qx "zero_ok = $5" "$out/$1.out" \
    && grep -qx "pairs_ok = $6" "$out/$1.out" && grep -qx "worst_differential_error_mv = $7" "$out/$1.out"
}
if wave_figures kat 1 2 16.000 1 2 -4.000 \
    && grep -qx 'production_table aout 2 0.300 0.5000 0.5000 0.5160 16.00' "$out/kat.out" \
    && grep -qx 'production_table aout 6 0.700 1.2000 0.4000 0.4030 3.00' "$out/kat.out" \
    && grep -qx 'production_table aoutb 7 0.800 2.4000 0.8000 0.7880 -12.00' "$out/kat.out" \
    && grep -qx 'production_table aoutb 1 0.200 0.3000 0.3000 0.3050 5.00' "$out/kat.out" \
    && grep -qx 'zero_table 3 0.7020 0.6990 3.00' "$out/kat.out" \
    && grep -qx 'zero_mv = 3.000' "$out/kat.out" \
    && grep -qx 'differential_table 0 6 -300.00 -294.00 3.00 3.00' "$out/kat.out" \
    && grep -qx 'differential_table 7 5 -250.00 -251.00 3.00 -4.00' "$out/kat.out"; then
  echo "PASS readings_kat"
else
  echo "FAIL readings_kat: $(cat "$out/kat.out" "$out/kat.err" | tr '\n' ' ')"
fi
# the worst single-ended reading later on path B, the worst difference earlier
if wave_figures late_worst 1 1 -17.000 1 2 9.000; then
  echo "PASS readings_late_worst"
else
  echo "FAIL readings_late_worst: $(cat "$out/late_worst.out" "$out/late_worst.err" | tr '\n' ' ')"
fi
if wave_figures wrong_channel 1 1 16.000 1 2 -4.000; then
  echo "PASS readings_wrong_channel"
else
  echo "FAIL readings_wrong_channel: a reading on the wrong channel was counted"
fi
if wave_figures pair_wrong_channel 1 2 16.000 1 1 -4.000; then
  echo "PASS readings_pair_wrong_channel"
else
  echo "FAIL readings_pair_wrong_channel: a pair with path A on the wrong channel was counted"
fi
# a zero of 22 mV fails, and every pair read against it
if wave_figures zero_off 1 2 16.000 0 0 -23.000 && grep -qx 'zero_mv = 22.000' "$out/zero_off.out"; then
  echo "PASS readings_zero_off"
else
  echo "FAIL readings_zero_off: $(cat "$out/zero_off.out" "$out/zero_off.err" | tr '\n' ' ')"
fi
for case in short garbled no_aoutb absent; do
  refused "readings_$case" python3 production/readings.py "$frames" "tests/cases/production_wave_$case.txt"
done
for case in pair_first seven_bits absent; do
  refused "readings_frames_$case" python3 production/readings.py "tests/cases/production_$case.frames" tests/cases/production_wave_kat.txt
done

# linearity: each case is split into the per-channel files that the sweep writes
split_case() {
  mkdir -p "$out/$1"
  awk -v dir="$out/$1" '
    { file = dir "/linearity_ch" $1 ".txt"
      if (!(file in seen)) { print " v-sweep v(s_direct) v(aout)" > file; seen[file] = 1 }
      print " " $2 " " $2 " " $3 > file }
  ' "tests/cases/linearity_$1.txt"
}
split_case kat
if python3 production/linearity.py 3.3 "$out/kat" > "$out/linearity.out" 2> "$out/linearity.err" \
    && awk '{ got = got $0 ";" } END { exit got != want }' want="max_error_mv_ch0 = 1.000;max_error_at_v_ch0 = 0.1000;max_error_mv_ch1 = -3.000;max_error_at_v_ch1 = 0.7000;max_error_mv_ch2 = 4.000;max_error_at_v_ch2 = 0.1000;max_error_mv_ch3 = -20.000;max_error_at_v_ch3 = 1.3200;max_error_mv_ch4 = 0.000;max_error_at_v_ch4 = 0.1000;max_error_mv_ch5 = 5.000;max_error_at_v_ch5 = 1.3200;max_error_mv_ch6 = -2.000;max_error_at_v_ch6 = 3.3000;max_error_mv_ch7 = 3.000;max_error_at_v_ch7 = 1.6500;linearity_ok = 7;" "$out/linearity.out" \
    && [ "$(grep -c '^[0-9]' "$out/kat/linearity_error.txt")" -eq 40 ]; then
  echo "PASS linearity_kat"
else
  echo "FAIL linearity_kat: $(cat "$out/linearity.out" "$out/linearity.err" | tr '\n' ' ')"
fi
for case in short garbled no_ch5; do
  split_case "$case"
  refused "linearity_$case" python3 production/linearity.py 3.3 "$out/$case"
done
refused linearity_bad_vddh python3 production/linearity.py 3.3V "$out/kat"
refused linearity_no_directory python3 production/linearity.py 3.3 "$out/absent"
