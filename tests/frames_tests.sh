#!/bin/sh
# scripts/frames.tcl: one known answer, and inputs that must be refused
set -u
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT

if tclsh scripts/frames.tcl tests/cases/frames_three_bits.frames "$out/three.vec" \
    && grep -v '^\*' "$out/three.vec" | diff -q - tests/cases/frames_three_bits.vec > /dev/null; then
    echo "PASS frames_three_bits"
else
    echo "FAIL frames_three_bits: vectors differ from tests/cases/frames_three_bits.vec"
fi

for case in garbled no_reset overlap missing; do
    source=tests/cases/frames_$case.frames
    if tclsh scripts/frames.tcl "$source" "$out/$case.vec" 2> "$out/$case.err"; then
        echo "FAIL frames_$case: accepted"
    elif [ -s "$out/$case.err" ]; then
        echo "PASS frames_$case: $(cat "$out/$case.err")"
    else
        echo "FAIL frames_$case: refused without a message"
    fi
done
