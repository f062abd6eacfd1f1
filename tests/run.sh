#!/usr/bin/env bash
# the project's test command: build, own tests, then signoff on every configuration
set -uo pipefail
cd "$(dirname "$0")/.."

jobs=$(nproc)
failed=0
passed=0

step() {
    local name=$1
    shift
    echo "== $name"
    if "$@"; then
        passed=$((passed + 1))
    else
        echo "== $name failed"
        failed=$((failed + 1))
    fi
}

step build make build
step layout make layout
step measurements python3 tests/test_measurements.py
step "core probe replicas" python3 tests/test_core_probe.py
step "model fit and equations" python3 tests/test_model.py
step "model records and attribution" python3 tests/test_model_records.py
step "datasheet generator" python3 tests/test_datasheet.py
step "trim table" python3 tests/test_trim_table.py
step "crossing and drift sweep readers" python3 tests/test_sweeps.py
step "merged netlists" python3 tests/test_merge_extracted.py
step "checkout path" python3 tests/test_checkout_path.py
step "kit rules tests" python3 tests/test_kit_rules.py
for cell in sqrt_core i1_gen i2_gen comparator out_dac; do
    step "kit rules on $cell" python3 scripts/kit_rules.py "build/gds/$cell.gds" --cell "$cell" --strict
done
step logic bash tests/logic/run.sh
step "merged netlists of the drawn arrays" make merged

for config in signoff/*.toml; do
    case $config in *.limits.toml) continue ;; esac
    step "signoff $config" signoff run "$config" -j "$jobs"
done

echo "== signoff/pending"
cat signoff/pending
echo "tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
