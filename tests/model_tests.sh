#!/bin/sh

root=$(cd "$(dirname "$0")/.." && pwd)
measure="python3 $root/benches/model/measure.py"
select="python3 $root/benches/model/select.py"
checklog="sh $root/benches/model/ngspice_ok.sh"
cases="$root/tests/cases"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

pass() {
    echo "PASS $1"
}

fail() {
    echo "FAIL $1: $2"
}

value() {
    sed -n "s/^$1 = \([^ ]*\)\$/\1/p" "$scratch/out"
}

# each NAME=EXPECTED within the relative tolerance, from the last run's output
expect_values() {
    name=$1
    tolerance=$2
    shift 2
    for pair in "$@"; do
        key=${pair%%=*}
        expected=${pair#*=}
        got=$(value "$key")
        if [ -z "$got" ]; then
            fail "$name" "no $key printed"
            return
        fi
        if ! awk -v got="$got" -v expected="$expected" -v tolerance="$tolerance" 'BEGIN {
                scale = expected < 0 ? -expected : expected
                difference = got - expected
                if (difference < 0) difference = -difference
                exit !(difference <= tolerance * scale) }'; then
            fail "$name" "$key = $got, expected $expected"
            return
        fi
    done
    pass "$name"
}

expect_error() {
    name=$1
    shift
    if "$@" >"$scratch/out" 2>"$scratch/err"; then
        fail "$name" "exit 0 on bad input"
    elif [ ! -s "$scratch/err" ]; then
        fail "$name" "non-zero exit without a message"
    elif grep -q ' = ' "$scratch/out"; then
        fail "$name" "a figure was printed"
    else
        pass "$name"
    fi
}

run() {
    "$@" >"$scratch/out" 2>"$scratch/err" || echo "exit $?: $(head -n 1 "$scratch/err")" >"$scratch/out"
}

if ! python3 "$cases/model_waves.py" "$scratch"; then
    fail model_waves "the case generator failed"
    exit 1
fi
waves=$scratch

# a loop, a bus and block figures with known parameters
run $measure params "$waves/blocks.log" "$waves/taps.log" "$waves/floor.log" "$waves" "$waves/slew.log"
expect_values params_loop_known 1e-3 tau=3e-7 tau_slope=-1.4e-7 tau_curve=4e-7 tau_level=0.3 tau_zero=2e-7 tau_lead=4e-8 \
    gm_out=3e-4 c_bout=1e-12
expect_values params_bus_known 2e-3 bus_rate_n=2e9 bus_edge_n=0.45 bus_rate_p=1e8 bus_edge_p=0.55 bus_knee=0.03
expect_values params_blocks_known 1e-4 slew_rise=6e5 slew_fall=5e5 i_source=8e-5 i_sink=1.2e-4 offset=0.0015 \
    rout=1200 tau_tap=1.1e-6 rin_att=4.5e6
expect_values params_taps_known 1e-7 ratio6=0.33335 ratio7=0.33329333 ratio_level=2.7
expect_values params_taps_shape_known 1e-4 ratio_slope=6.6666667e-5 ratio_curve=1e-4

expect_values params_floor_known 1e-6 i_floor=1.2e-5

# the two taps' readings swapped swap their ratios and keep the shape
sed -e 's/^ratio6_/swap_/' -e 's/^ratio7_/ratio6_/' -e 's/^swap_/ratio7_/' "$waves/taps.log" > "$scratch/taps_swapped.log"
run $measure params "$waves/blocks.log" "$scratch/taps_swapped.log" "$waves/floor.log" "$waves" "$waves/slew.log"
expect_values params_taps_swapped 1e-7 ratio6=0.33329333 ratio7=0.33335
expect_values params_taps_swapped_shape 1e-4 ratio_slope=6.6666667e-5 ratio_curve=1e-4

# bad tap inputs
grep -v '^ratio7_ppm_3 ' "$waves/taps.log" > "$scratch/taps_short.log"
expect_error params_taps_missing_level $measure params "$waves/blocks.log" "$scratch/taps_short.log" "$waves/floor.log" "$waves" "$waves/slew.log"
sed 's/^ratio6_ppm_2 = .*/ratio6_ppm_2 = -1.#IO/' "$waves/taps.log" > "$scratch/taps_garbled.log"
expect_error params_taps_garbled $measure params "$waves/blocks.log" "$scratch/taps_garbled.log" "$waves/floor.log" "$waves" "$waves/slew.log"
sed 's/^\(ratio[67]_pin_[0-9]\) = .*/\1 = 2.7/' "$waves/taps.log" > "$scratch/taps_one_level.log"
expect_error params_taps_one_level $measure params "$waves/blocks.log" "$scratch/taps_one_level.log" "$waves/floor.log" "$waves" "$waves/slew.log"
sed 's/^\(ratio[67]_pin_1\) = .*/\1 = 2.2/' "$waves/taps.log" > "$scratch/taps_no_ratio_level.log"
expect_error params_taps_no_ratio_level $measure params "$waves/blocks.log" "$scratch/taps_no_ratio_level.log" "$waves/floor.log" "$waves" "$waves/slew.log"
sed 's/^ratio7_ppm_4 = .*/ratio7_ppm_4 = -2000/' "$waves/taps.log" > "$scratch/taps_no_parabola.log"
expect_error params_taps_no_parabola $measure params "$waves/blocks.log" "$scratch/taps_no_parabola.log" "$waves/floor.log" "$waves" "$waves/slew.log"
expect_error params_taps_missing_file $measure params "$waves/blocks.log" "$scratch/none.log" "$waves/floor.log" "$waves" "$waves/slew.log"

# the outer levels swapped give another parabola
mkdir "$scratch/swapped"
for load in light heavy; do
    cp "$waves/loop_bottom_$load.txt" "$scratch/swapped/loop_high_$load.txt"
    cp "$waves/loop_high_$load.txt" "$scratch/swapped/loop_bottom_$load.txt"
    cp "$waves/loop_low_$load.txt" "$scratch/swapped/loop_low_$load.txt"
done
run $measure params "$waves/blocks.log" "$waves/taps.log" "$waves/floor.log" "$scratch/swapped" "$waves/slew.log"
expect_values params_levels_swapped 1e-3 tau=3e-7 tau_slope=-3.1e-7 tau_curve=6e-7

# bad block inputs
expect_error params_missing_loop $measure params "$waves/blocks.log" "$waves/taps.log" "$waves/floor.log" "$scratch/none" "$waves/slew.log"
expect_error params_missing_slew $measure params "$waves/blocks.log" "$waves/taps.log" "$waves/floor.log" "$waves" "$scratch/none.log"
grep -v '^tau_bus_600 ' "$waves/blocks.log" > "$scratch/blocks_short.log"
expect_error params_missing_bus_level $measure params "$scratch/blocks_short.log" "$waves/taps.log" "$waves/floor.log" "$waves" "$waves/slew.log"
sed 's/^rout = 1200$/rout = 12OO/' "$waves/blocks.log" > "$scratch/blocks_garbled.log"
expect_error params_garbled_figure $measure params "$scratch/blocks_garbled.log" "$waves/taps.log" "$waves/floor.log" "$waves" "$waves/slew.log"
sed 's/^source_ua = .*/source_ua = -1.0e+00/' "$waves/slew.log" > "$scratch/slew_failed.log"
sed 's/^floor_ua = .*/floor_ua = 9.0e+01/' "$waves/floor.log" > "$scratch/floor_high.log"
expect_error params_floor_above_source $measure params "$waves/blocks.log" "$waves/taps.log" "$scratch/floor_high.log" "$waves" "$waves/slew.log"
grep -v '^floor_ua ' "$waves/floor.log" > "$scratch/floor_none.log"
expect_error params_missing_floor $measure params "$waves/blocks.log" "$waves/taps.log" "$scratch/floor_none.log" "$waves" "$waves/slew.log"
sed 's/^floor_ua = .*/floor_ua = -2.2e+01/' "$waves/floor.log" > "$scratch/floor_failed.log"
expect_error params_floor_failed_meas $measure params "$waves/blocks.log" "$waves/taps.log" "$scratch/floor_failed.log" "$waves" "$waves/slew.log"
expect_error params_missing_floor_file $measure params "$waves/blocks.log" "$waves/taps.log" "$scratch/none.log" "$waves" "$waves/slew.log"
expect_error params_failed_meas $measure params "$waves/blocks.log" "$waves/taps.log" "$waves/floor.log" "$waves" "$scratch/slew_failed.log"
mkdir "$scratch/garbled"
cp "$waves"/loop_*.txt "$scratch/garbled/"
sed '50s/ [^ ]*$/ x/' "$waves/loop_low_heavy.txt" > "$scratch/garbled/loop_low_heavy.txt"
expect_error params_garbled_loop $measure params "$waves/blocks.log" "$waves/taps.log" "$waves/floor.log" "$scratch/garbled" "$waves/slew.log"
mkdir "$scratch/wrong"
cp "$waves"/loop_*.txt "$scratch/wrong/"
awk '{ print $1, -$2, -$3, $4, $5 }' "$waves/loop_low_heavy.txt" > "$scratch/wrong/loop_low_heavy.txt"
expect_error params_loop_no_fit $measure params "$waves/blocks.log" "$waves/taps.log" "$waves/floor.log" "$scratch/wrong" "$waves/slew.log"

# judged steps: the worst step is found wherever it is, relative to the transistors
run $measure compare "$waves/steps_a.log" "$waves/steps_b.log" --label wide_step --prefix wide
expect_values compare_worst_heavy 1e-4 wide_error_pct=25 wide_model_us=6.0 wide_transistor_us=4.8 \
    wide_worst_load_pf=100 wide_worst_step=3
run $measure compare "$waves/steps_a.log" "$waves/steps_c.log" --label wide_step --prefix wide
expect_values compare_worst_light 1e-4 wide_error_pct=25 wide_worst_load_pf=10 wide_worst_step=4
run $measure compare "$waves/steps_b.log" "$waves/steps_a.log" --label wide_step --prefix wide
expect_values compare_model_faster 1e-4 wide_error_pct=20 wide_model_us=4.8 wide_transistor_us=6.0
run $measure compare "$waves/steps_a.log" "$waves/steps_a.log" --label wide_step --prefix wide
expect_values compare_same 1e-6 wide_error_pct=0

# bad step inputs
expect_error compare_missing_file $measure compare "$waves/steps_a.log" "$scratch/none.log" --label wide_step --prefix wide
grep -v '^wide_step 50 2 ' "$waves/steps_b.log" > "$scratch/steps_short.log"
expect_error compare_step_missing $measure compare "$waves/steps_a.log" "$scratch/steps_short.log" --label wide_step --prefix wide
sed 's/^wide_step 50 2 \(.*\) us .*/wide_step 50 2 \1 us 4.O/' "$waves/steps_b.log" > "$scratch/steps_garbled.log"
expect_error compare_garbled $measure compare "$waves/steps_a.log" "$scratch/steps_garbled.log" --label wide_step --prefix wide
sed 's/^\(wide_step 10 1 .* us\) .*/\1 -1/' "$waves/steps_b.log" > "$scratch/steps_failed.log"
expect_error compare_failed_meas $measure compare "$waves/steps_a.log" "$scratch/steps_failed.log" --label wide_step --prefix wide
sed 's/^\(wide_step 100 1 from_v 0.1 to_v\) 1.1/\1 0.5/' "$waves/steps_b.log" > "$scratch/steps_other_level.log"
expect_error compare_other_level $measure compare "$waves/steps_a.log" "$scratch/steps_other_level.log" --label wide_step --prefix wide
expect_error compare_wrong_label $measure compare "$waves/steps_a.log" "$waves/steps_b.log" --label settle_step --prefix settle

# parameter files as params.sh writes them
run $measure params "$waves/blocks.log" "$waves/taps.log" "$waves/floor.log" "$waves" "$waves/slew.log"
cp "$scratch/out" "$scratch/params.txt"
run $measure figures "$scratch/params.txt"
expect_values figures_known 1e-3 slew_rise_v_per_us=0.6 tau_us=0.3 gm_out_us=300 c_bout_pf=1 i_source_ua=80 \
    offset_mv=1.5 ratio6_error_pct=0.005 ratio7_error_pct=-0.012 ratio_slope_ppm_per_v=200 ratio_curve_ppm_per_v2=300 rin_att_mohm=4.5
run $measure instance "$scratch/params.txt"
tr ' ' '\n' < "$scratch/out" | sed 's/=/ = /' > "$scratch/instance"
mv "$scratch/instance" "$scratch/out"
expect_values instance_known 1e-3 offset=0.0015 tau=3e-7 tau_zero=2e-7 bus_edge_n=0.45 rout=1200
grep -v '^tau = ' "$scratch/params.txt" > "$scratch/params_no_tau.txt"
expect_error instance_missing_tau $measure instance "$scratch/params_no_tau.txt"
expect_error figures_missing_tau $measure figures "$scratch/params_no_tau.txt"
sed 's/^slew_fall = \(.*\)/slew_fall = \1V/' "$scratch/params.txt" > "$scratch/params_garbled.txt"
expect_error figures_garbled $measure figures "$scratch/params_garbled.txt"
expect_error figures_missing_file $measure figures "$scratch/none.txt"
cat "$scratch/params.txt" "$scratch/params.txt" > "$scratch/params_twice.txt"
expect_error figures_given_twice $measure figures "$scratch/params_twice.txt"

# frames to the model's select level, code bits in order, a short frame ignored, path B's nibble ignored
run $select "$cases/model_select.inc" "$scratch/select.inc"
if [ "$(cat "$scratch/out")" = "" ] && grep -q '^+ 5852.0n 0 5854.0n {3 \* sel_step}$' "$scratch/select.inc" &&
    grep -q '^+ 20852.0n 0 20854.0n {5 \* sel_step}$' "$scratch/select.inc" &&
    grep -q '^+ 35752.0n 0 35754.0n {5 \* sel_step}$' "$scratch/select.inc" &&
    grep -q '^+ 50852.0n 0 50854.0n {2 \* sel_step}$' "$scratch/select.inc" &&
    grep -q '^+ 65852.0n {vdd} 65854.0n 0$' "$scratch/select.inc" &&
    [ "$(grep -c sel_step "$scratch/select.inc")" -eq 8 ]; then
    pass select_known_frames
else
    fail select_known_frames "$(tr '\n' ' ' < "$scratch/select.inc")"
fi
# the same frames as one select per channel for the transistor path
run $select --gates "$cases/model_select.inc" "$scratch/gates.inc"
if [ "$(cat "$scratch/out")" = "" ] && grep -q '^vgate_sel2 gate_sel2 0 pwl(0 0$' "$scratch/gates.inc" &&
    [ "$(grep -c '{vdd}' "$scratch/gates.inc")" -gt 0 ] &&
    [ "$(grep -c '^rgate_' "$scratch/gates.inc")" -eq 9 ]; then
    pass select_gates_known_frames
else
    fail select_gates_known_frames "$(tr '\n' ' ' < "$scratch/gates.inc")"
fi
expect_error select_garbled $select "$cases/model_select_garbled.inc" "$scratch/select.inc"
expect_error select_missing_file $select "$scratch/none.inc" "$scratch/select.inc"

# ngspice logs
printf 'Note: a run\nblock runs finished\n' > "$scratch/good.log"
printf 'doAnalyses: TRAN:  Timestep too small; time = 1e-05\nblock runs finished\n' > "$scratch/stalled.log"
printf 'Note: a run\n' > "$scratch/cut.log"
if $checklog "$scratch/good.log" "block runs finished" 2>/dev/null; then
    pass log_clean
else
    fail log_clean "a clean log was refused"
fi
if $checklog "$scratch/stalled.log" "block runs finished" 2>/dev/null; then
    fail log_stalled "a stalled run was accepted"
else
    pass log_stalled
fi
if $checklog "$scratch/cut.log" "block runs finished" 2>/dev/null; then
    fail log_cut_short "a run that stopped early was accepted"
else
    pass log_cut_short
fi
if $checklog "$scratch/none.log" "block runs finished" 2>/dev/null; then
    fail log_missing "a missing log was accepted"
else
    pass log_missing
fi
