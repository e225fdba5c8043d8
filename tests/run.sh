#!/bin/sh
# Project tests, then the whole sign-off, with one closing count.
set -u
mkdir -p build/tests
passed=0
failed=0

for script in tests/*_tests.sh; do
    name=$(basename "$script" .sh)
    log=build/tests/$name.log
    sh "$script" > "$log" 2>&1
    status=$?
    cat "$log"
    cases_passed=$(grep -c '^PASS' "$log")
    cases_failed=$(grep -c '^FAIL' "$log")
    passed=$((passed + cases_passed))
    failed=$((failed + cases_failed))
    # a script that stops without naming its failure still fails
    if [ "$status" -ne 0 ] && [ "$cases_failed" -eq 0 ]; then
        echo "FAIL $name: exited with $status"
        failed=$((failed + 1))
    fi
done

# the own rule script on the drawn attenuator
echo
echo "make rule-check: LU.b and wide-line spacing on build/gds/tap_atten.gds"
make -s rule-check > build/tests/rule_check.log 2>&1
status=$?
cat build/tests/rule_check.log
if [ "$status" -eq 0 ] && grep -q '^violations = 0$' build/tests/rule_check.log; then
    echo "PASS rule_check tap_atten"
    passed=$((passed + 1))
else
    echo "FAIL rule_check tap_atten: exit $status"
    failed=$((failed + 1))
fi

# every configuration in signoff/, whole; only SIGNOFF PASS is signed off
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    name=$(basename "$config" .toml)
    log=build/tests/signoff.$name.log
    echo
    echo "signoff run $config"
    start=$(date +%s)
    signoff run "$config" > "$log" 2>&1
    status=$?
    cat "$log"
    verdict=$(grep '^SIGNOFF' "$log" | tail -n 1)
    [ -n "$verdict" ] || verdict="no SIGNOFF line"
    echo "$config took $(( $(date +%s) - start )) s"
    if [ "$status" -eq 0 ]; then
        echo "PASS signoff $name: $verdict"
        passed=$((passed + 1))
    else
        echo "FAIL signoff $name: exit $status, $verdict"
        failed=$((failed + 1))
    fi
done

echo
echo "signoff/pending, the rows and parts not met yet:"
cat signoff/pending

echo "$passed passed, $failed failed" > build/tests/summary
echo
cat build/tests/summary
[ "$failed" -eq 0 ]
