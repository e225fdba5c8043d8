#!/bin/sh
# Runs each block's shortest bench at the crossings of the ranges, outside CI.
# Every run is kept, failed or not, and the summary lists both.
# Arguments, if any, name the benches to run again; the others keep their records.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
config=crossings/crossings.toml
out=build/crossings
jobs=${JOBS:-4}

process_crossings="ss_hot ff_cold ff_hot_rwcs ss_cold_rbcs"
skew_crossings="sf_cold sf_hot fs_cold fs_hot"

# bench and the crossings it runs at
runs="
ratio:$process_crossings $skew_crossings
ctrl:$process_crossings $skew_crossings
shifter:$process_crossings $skew_crossings
tap_high:$process_crossings $skew_crossings
idle:$process_crossings $skew_crossings
startup:$process_crossings
loop:$process_crossings
settle:$process_crossings
overshoot:$process_crossings
guard_loop:$process_crossings $skew_crossings
"

selected=" $* "
mkdir -p "$out"

echo "$runs" | while IFS=: read -r bench corners; do
    [ -n "$bench" ] || continue
    if [ "$selected" != "  " ]; then
        case "$selected" in *" $bench "*) ;; *) continue ;; esac
    fi
    record=$out/$bench.summary
    : > "$record"
    if ! grep -q "^name = \"$bench\"" signoff/woodlark_tap.toml "$config"; then
        echo "$bench: FAILED, no such bench" | tee -a "$record"
        continue
    fi
    list=$(echo $corners | tr ' ' ',')
    log=$out/$bench.log
    signoff sim "$config" "$bench" --corner "$list" -j "$jobs" \
        --out "$out/$bench" > "$log" 2>&1
    status=$?
    grep -E "^($bench [a-z_]+( mismatch)?:|row )" "$log" >> "$record"
    for corner in $corners; do
        if ! grep -q "^$bench $corner" "$log"; then
            echo "$bench $corner: FAILED, no figures, see $log" | tee -a "$record"
        fi
    done
    if [ "$status" -ne 0 ] || grep "^row " "$log" | grep -qv ", met "; then
        echo "$bench: FAILED (exit $status), see $log" | tee -a "$record"
    else
        echo "$bench: ran at $list"
    fi
done

summary=$out/summary.txt
cat "$out"/*.summary > "$summary" 2>/dev/null
failures=$(grep -c "FAILED" "$summary")
echo "crossings: $failures failed runs, summary in $summary"
[ "$failures" -eq 0 ]
