#!/bin/sh
# Runs each block's shortest bench at the crossings of the ranges, outside CI.
# Every run is kept, failed or not, and the summary lists both.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
config=crossings/crossings.toml
out=build/crossings
jobs=${JOBS:-2}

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
"

mkdir -p "$out"
summary=$out/summary.txt
: > "$summary"
rm -f "$out/failed"
failures=0

echo "$runs" | while IFS=: read -r bench corners; do
    [ -n "$bench" ] || continue
    if ! grep -q "^name = \"$bench\"" signoff/woodlark_tap.toml "$config"; then
        echo "$bench: no such bench" | tee -a "$summary"
        echo fail >> "$out/failed"
        continue
    fi
    for corner in $corners; do
        log=$out/$bench.$corner.log
        signoff sim "$config" "$bench" --corner "$corner" -j "$jobs" \
            --out "$out/$bench.$corner" > "$log" 2>&1
        status=$?
        grep -E "^($bench $corner|row )" "$log" >> "$summary"
        if [ "$status" -ne 0 ] || grep "^row " "$log" | grep -qv ", met "; then
            echo "$bench $corner: FAILED (exit $status), see $log" | tee -a "$summary"
            echo fail >> "$out/failed"
        else
            echo "$bench $corner: ran"
        fi
    done
done

if [ -f "$out/failed" ]; then
    failures=$(wc -l < "$out/failed")
    rm -f "$out/failed"
fi
echo "crossings: $failures failed runs, summary in $summary"
[ "$failures" -eq 0 ]
