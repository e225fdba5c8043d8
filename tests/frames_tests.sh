#!/bin/sh
# scripts/frames.tcl: one known answer, and inputs that must be refused
set -u
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT

if tclsh scripts/frames.tcl tests/cases/frames_three_bits.frames "$out/three.inc" \
    && grep -v '^\*' "$out/three.inc" | diff -q - tests/cases/frames_three_bits.inc > /dev/null; then
    echo "PASS frames_three_bits"
else
    echo "FAIL frames_three_bits: sources differ from tests/cases/frames_three_bits.inc"
fi

# late frames keep every PWL time strictly increasing
if tclsh scripts/frames.tcl tests/cases/frames_late.frames "$out/late.inc" \
    && awk '/^v/ { last = -1 } /^\+ [0-9]/ { for (i = 2; i < NF; i += 2) { t = $i + 0; if (t <= last) bad = 1; last = t } } END { exit bad }' "$out/late.inc"; then
    echo "PASS frames_late"
else
    echo "FAIL frames_late: PWL times not strictly increasing"
fi

for case in garbled no_reset overlap missing; do
    source=tests/cases/frames_$case.frames
    if tclsh scripts/frames.tcl "$source" "$out/$case.inc" 2> "$out/$case.err"; then
        echo "FAIL frames_$case: accepted"
    elif [ -s "$out/$case.err" ]; then
        echo "PASS frames_$case: $(cat "$out/$case.err")"
    else
        echo "FAIL frames_$case: refused without a message"
    fi
done
