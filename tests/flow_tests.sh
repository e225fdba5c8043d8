#!/bin/sh

root=$(cd "$(dirname "$0")/.." && pwd)
figures="python3 $root/flow/figures.py"
cases="$root/tests/cases"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

pass() {
    echo "PASS $1"
}

fail() {
    echo "FAIL $1: $2"
}

# known answers, typed in
expect_figures() {
    name=$1
    slack=$2
    metrics=$3
    drc=$4
    expected=$5
    $figures "$slack" "$metrics" "$drc" >"$scratch/out" 2>"$scratch/err"
    status=$?
    if [ $status -ne 0 ]; then
        fail "$name" "exit $status: $(head -n 1 "$scratch/err")"
    elif [ "$(cat "$scratch/out")" != "$(printf '%b' "$expected")" ]; then
        fail "$name" "printed '$(tr '\n' ',' < "$scratch/out")'"
    else
        pass "$name"
    fi
}

# bad inputs must stop with a message and no figure
expect_error() {
    name=$1
    shift
    if $figures "$@" >"$scratch/out" 2>"$scratch/err"; then
        fail "$name" "exit 0 on bad input"
    elif [ ! -s "$scratch/err" ]; then
        fail "$name" "non-zero exit without a message"
    elif [ -s "$scratch/out" ]; then
        fail "$name" "a figure was printed"
    else
        pass "$name"
    fi
}

clean_json=$cases/flow_route_clean.json
clean_drc=$cases/flow_route_clean_drc.rpt

expect_figures "flow slack, worst setup at slow and worst hold at fast" \
    "$cases/flow_slack_kat.rpt" "$clean_json" "$clean_drc" \
    "setup_slack_ns = 6.488\nhold_slack_ns = 0.115\nroute_violations = 0"
expect_figures "flow slack, worst setup at fast and worst hold at slow, corners reversed" \
    "$cases/flow_slack_reversed.rpt" "$clean_json" "$clean_drc" \
    "setup_slack_ns = 5.125\nhold_slack_ns = 0.094\nroute_violations = 0"
expect_figures "flow slack, negative setup and hold" \
    "$cases/flow_slack_negative.rpt" "$clean_json" "$clean_drc" \
    "setup_slack_ns = -1.250\nhold_slack_ns = -0.042\nroute_violations = 0"
expect_figures "flow routing, three violations" \
    "$cases/flow_slack_kat.rpt" "$cases/flow_route_three.json" "$cases/flow_route_three_drc.rpt" \
    "setup_slack_ns = 6.488\nhold_slack_ns = 0.115\nroute_violations = 3"

expect_error "flow slack, garbled line" "$cases/flow_slack_garbled.rpt" "$clean_json" "$clean_drc"
expect_error "flow slack, missing report" "$scratch/none.rpt" "$clean_json" "$clean_drc"
expect_error "flow slack, fast corner missing" "$cases/flow_slack_one_corner.rpt" "$clean_json" "$clean_drc"
expect_error "flow slack, empty hold section" "$cases/flow_slack_empty_section.rpt" "$clean_json" "$clean_drc"
expect_error "flow routing, list disagrees with count" \
    "$cases/flow_slack_kat.rpt" "$clean_json" "$cases/flow_route_three_drc.rpt"
expect_error "flow routing, no violation count" \
    "$cases/flow_slack_kat.rpt" "$cases/flow_route_no_count.json" "$clean_drc"
expect_error "flow routing, garbled metrics" \
    "$cases/flow_slack_kat.rpt" "$cases/flow_route_garbled.json" "$clean_drc"
expect_error "flow routing, missing metrics" \
    "$cases/flow_slack_kat.rpt" "$scratch/none.json" "$clean_drc"
expect_error "flow routing, missing violation list" \
    "$cases/flow_slack_kat.rpt" "$clean_json" "$scratch/none.rpt"
