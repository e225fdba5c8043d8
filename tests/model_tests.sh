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
    fail model_waves "the wave generator failed"
    exit 1
fi
waves=$scratch

# exponential steps of 1 us up and 0.5 us down settle to 0.1 % in tau ln 1000
run $measure settling "$waves/settle_a.txt" "$waves/settle_a_csn.txt" "$waves/settle_a.txt" "$waves/settle_a_csn.txt"
if grep -q '^settle_step 1 .* model_us 6.907[78] ' "$scratch/out" && grep -q '^settle_step 2 .* model_us 3.45[34][0-9] ' "$scratch/out"; then
    pass settle_rise_and_fall_known
else
    fail settle_rise_and_fall_known "$(grep '^settle_step' "$scratch/out" | tr '\n' ' ')"
fi
expect_values settle_same_waves 1e-6 settle_error_pct=0

# the worse step is taken whichever of the two it is
run $measure settling "$waves/settle_a.txt" "$waves/settle_a_csn.txt" "$waves/settle_b.txt" "$waves/settle_b_csn.txt"
expect_values settle_worst_first_step 1e-3 settle_error_pct=20 settle_model_us=6.9078 settle_transistor_us=8.6347 settle_worst_step=1
run $measure settling "$waves/settle_a.txt" "$waves/settle_a_csn.txt" "$waves/settle_c.txt" "$waves/settle_c_csn.txt"
expect_values settle_worst_second_step 1e-3 settle_error_pct=25 settle_model_us=3.4539 settle_transistor_us=2.7631 settle_worst_step=2

# an error is relative to the transistors, so the roles are not symmetric
run $measure settling "$waves/settle_b.txt" "$waves/settle_b_csn.txt" "$waves/settle_a.txt" "$waves/settle_a_csn.txt"
expect_values settle_model_slower 1e-3 settle_error_pct=25 settle_model_us=8.6347 settle_transistor_us=6.9078

# bad settling inputs
expect_error settle_missing_file $measure settling "$waves/settle_a.txt" "$scratch/none.txt" "$waves/settle_a.txt" "$waves/settle_a_csn.txt"
expect_error settle_garbled_wave $measure settling "$cases/model_garbled.txt" "$waves/settle_a_csn.txt" "$waves/settle_a.txt" "$waves/settle_a_csn.txt"
expect_error settle_wrong_column $measure settling "$waves/settle_a_csn.txt" "$waves/settle_a_csn.txt" "$waves/settle_a.txt" "$waves/settle_a_csn.txt"
head -n 3000 "$waves/settle_a.txt" > "$scratch/settle_cut.txt"
expect_error settle_cut_short $measure settling "$scratch/settle_cut.txt" "$waves/settle_a_csn.txt" "$waves/settle_a.txt" "$waves/settle_a_csn.txt"

# block waveforms as the model's own steps, 0.5 V/us up and 0.8 V/us down with poles of
# 0.4 us, a 2 mV offset, a 1.1 kOhm pad and taps of 1.0 and 1.2 us
plan="--t_rise 10u --t_fall 20u --t_tap6 30u --t_tap7 44u --t_end 58u --r_source 10k --r_load 60k"
run $measure params "$waves/blocks.txt" $plan
expect_values params_known 2e-3 slew_rise=5e5 slew_fall=8e5 tau=4e-7 tau_level=0.602 \
    offset=2e-3 rout=1100 ratio6=0.334093 ratio7=0.340771 tau_tap=1.1e-6 rin_att=4.39e6

# poles of 0.4 us at 1.1 V and 0.25 us at 0.1 V
run $measure params "$waves/blocks_poles.txt" $plan
expect_values params_pole_slope 0.1 tau=3.25e-7 tau_slope=1.5e-7 tau_level=0.602

# a rise into the 10 % band sooner than a pole allows takes its peak slope over 100 ns
run $measure params "$waves/blocks_fast.txt" $plan
expect_values params_fast_rise 1e-3 slew_rise=3.93469e6

expect_error params_garbled $measure params "$cases/model_garbled.txt" $plan
expect_error params_missing_file $measure params "$scratch/none.txt" $plan
sed '1s/v(xs.att1)/v(att1)/' "$waves/blocks.txt" > "$scratch/blocks_renamed.txt"
expect_error params_missing_column $measure params "$scratch/blocks_renamed.txt" $plan
expect_error params_bad_plan $measure params "$waves/blocks.txt" --t_rise 10x --t_fall 20u --t_tap6 30u --t_tap7 44u --t_end 58u --r_source 10k --r_load 60k

# parameter files as params.sh writes them
run $measure figures "$cases/model_params.txt"
expect_values figures_known 1e-4 slew_rise_v_per_us=1.30705 slew_fall_v_per_us=1.17509 tau_us=0.411424 \
    offset_mv=-0.0458306 ratio6_error_pct=-0.0082 rin_att_mohm=4.37782
run $measure instance "$cases/model_params.txt"
tr ' ' '\n' < "$scratch/out" | sed 's/=/ = /' > "$scratch/instance"
mv "$scratch/instance" "$scratch/out"
expect_values instance_known 1e-5 offset=-4.58306e-05 ratio6=0.333306 ratio7=0.333306 slew_rise=1.30705e+06 \
    slew_fall=1.17509e+06 tau=4.11424e-07 tau_slope=1.22046e-07 tau_level=0.599955 tau_tap=8.80282e-07 \
    rout=1135.65 rin_att=4.37782e+06
expect_error instance_missing_tau $measure instance "$cases/model_params_no_tau.txt"
expect_error figures_missing_tau $measure figures "$cases/model_params_no_tau.txt"
expect_error figures_garbled $measure figures "$cases/model_params_garbled.txt"
expect_error figures_missing_file $measure figures "$scratch/none.txt"
cat "$cases/model_params.txt" "$cases/model_params.txt" > "$scratch/params_twice.txt"
expect_error figures_given_twice $measure figures "$scratch/params_twice.txt"

# frames to the model's select level, code bits in order, an unframed code ignored
run $select "$cases/model_select.inc" "$scratch/select.inc"
if [ "$(cat "$scratch/out")" = "" ] && grep -q '^+ 5852.0n 0 5854.0n {3 \* sel_step}$' "$scratch/select.inc" &&
    grep -q '^+ 20852.0n 0 20854.0n {5 \* sel_step}$' "$scratch/select.inc" &&
    grep -q '^+ 35852.0n 0 35854.0n {5 \* sel_step}$' "$scratch/select.inc" &&
    grep -q '^+ 50852.0n {vdd} 50854.0n 0$' "$scratch/select.inc" &&
    [ "$(grep -c sel_step "$scratch/select.inc")" -eq 6 ]; then
    pass select_known_frames
else
    fail select_known_frames "$(tr '\n' ' ' < "$scratch/select.inc")"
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
