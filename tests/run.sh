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

echo
echo "make signoff: signoff run signoff/woodlark_tap.toml"
make -s signoff > build/tests/signoff.log 2>&1
status=$?
cat build/tests/signoff.log
verdict=$(grep '^SIGNOFF' build/tests/signoff.log | tail -n 1)
[ -n "$verdict" ] || verdict="no SIGNOFF line"
if [ "$status" -eq 0 ]; then
    echo "PASS signoff: $verdict"
    passed=$((passed + 1))
else
    echo "FAIL signoff: exit $status, $verdict"
    failed=$((failed + 1))
fi

echo
echo "signoff/pending, the rows and parts not met yet:"
cat signoff/pending

echo "$passed passed, $failed failed" > build/tests/summary
echo
cat build/tests/summary
[ "$failed" -eq 0 ]
