#!/bin/sh

root=$(cd "$(dirname "$0")/.." && pwd)
fit="tclsh $root/scripts/rhigh_fit.tcl"
cases="$root/tests/cases"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failed=0

pass() {
    echo "PASS $1"
}

fail() {
    echo "FAIL $1: $2"
    failed=1
}

value() {
    sed -n "s/^$1 = \([^ ]*\)\$/\1/p" "$scratch/out"
}

# known answers, typed in
expect_fit() {
    name=$1
    file=$2
    $fit --points "$file" >"$scratch/out" 2>"$scratch/err"
    status=$?
    if [ $status -ne 0 ]; then
        fail "$name" "exit $status: $(head -n 1 "$scratch/err")"
        return
    fi
    intercept=$(value R_end)
    slope=$(value r)
    if [ -z "$intercept" ] || [ -z "$slope" ]; then
        fail "$name" "no R_end or r printed"
        return
    fi
    if awk -v a="$intercept" -v b="$slope" 'BEGIN {
            d1 = a - 378.2448; d2 = b - 317.2198
            exit !(d1 < 5e-5 && d1 > -5e-5 && d2 < 5e-5 && d2 > -5e-5) }'; then
        pass "$name"
    else
        fail "$name" "R_end = $intercept, r = $slope, expected 378.2448 and 317.2198"
    fi
}

# bad inputs must stop with a message and no figure
expect_error() {
    name=$1
    file=$2
    if $fit --points "$file" >"$scratch/out" 2>"$scratch/err"; then
        fail "$name" "exit 0 on bad input"
    elif [ ! -s "$scratch/err" ]; then
        fail "$name" "non-zero exit without a message"
    elif grep -q '^R_end\|^r =' "$scratch/out"; then
        fail "$name" "a figure was printed"
    else
        pass "$name"
    fi
}

# the kit's 1360 ohm/sq over 0.42 um is 3238.1 ohm/um at tt
expect_simulated() {
    name=$1
    $fit >"$scratch/out" 2>"$scratch/err"
    status=$?
    if [ $status -ne 0 ]; then
        fail "$name" "exit $status: $(head -n 1 "$scratch/err")"
        return
    fi
    slope=$(value r)
    if [ -z "$slope" ]; then
        fail "$name" "no r printed"
    elif awk -v b="$slope" 'BEGIN { exit !(b > 3238.1 * 0.99 && b < 3238.1 * 1.01) }'; then
        pass "$name"
    else
        fail "$name" "r = $slope, expected 3238.1 within 1 %"
    fi
}

expect_fit rhigh_kat "$cases/rhigh_kat.txt"
expect_fit rhigh_kat_reversed "$cases/rhigh_kat_reversed.txt"
expect_error rhigh_garbled "$cases/rhigh_garbled.txt"
expect_error rhigh_single "$cases/rhigh_single.txt"
expect_error rhigh_same_length "$cases/rhigh_same_length.txt"
expect_error rhigh_missing "$cases/rhigh_missing.txt"
expect_simulated rhigh_simulated_tt

exit $failed
