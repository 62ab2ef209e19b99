#!/usr/bin/env bash
# ============================================================================
#  run.sh      every test and the whole sign-off, with one tally
# ============================================================================

set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/tests

passed=0
failed=0

step() {
    local name=$1
    shift
    echo "=== $name"
    if "$@"; then
        passed=$((passed + 1))
        echo "=== $name: passed"
    else
        failed=$((failed + 1))
        echo "=== $name: FAILED"
    fi
}

# tool and bench tests, counted one by one
echo "=== tcl tests"
tclsh tests/all.tcl | tee build/tests/tcl.txt
tally=$(grep -E '^tcl tests: [0-9]+ passed, [0-9]+ failed' build/tests/tcl.txt || true)
if [ -z "$tally" ]; then
    failed=$((failed + 1))
    echo "=== tcl tests: no tally printed"
else
    passed=$((passed + $(sed -E 's/^tcl tests: ([0-9]+) passed.*/\1/' <<<"$tally")))
    failed=$((failed + $(sed -E 's/^tcl tests: [0-9]+ passed, ([0-9]+) failed.*/\1/' <<<"$tally")))
fi

# every bench at every corner on the budgeted schematic
step "budgeted schematic" make --no-print-directory budgeted

# kit's KLayout LVS on every cell
step "klayout lvs" make --no-print-directory lvs-klayout
step "wide-line rule" make --no-print-directory check-wide

# whole sign-off: only PASS, or OPEN with every failure on the pending list
signoff_ok() {
    signoff run signoff/lna.toml | tee build/tests/signoff.txt
    local status=${PIPESTATUS[0]}
    local verdict
    verdict=$(tail -n 1 build/tests/signoff.txt)
    [ "$status" -eq 0 ] && [[ "$verdict" == "SIGNOFF PASS"* || "$verdict" == "SIGNOFF OPEN"* ]]
}
step "signoff run" signoff_ok

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
