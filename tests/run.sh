#!/usr/bin/env bash
# the project's test command: build, own tests, then signoff on every configuration
set -uo pipefail
cd "$(dirname "$0")/.."

jobs=$(nproc)
failed=0
passed=0
logs=$(mktemp -d)
trap 'rm -rf "$logs"' EXIT
names=()
pids=()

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

# independent steps run side by side, each into its own log, and are reported in the order started
launch() {
    local name=$1
    shift
    "$@" >"$logs/${#names[@]}.log" 2>&1 &
    names+=("$name")
    pids+=($!)
}

collect() {
    local k
    for k in "${!names[@]}"; do
        echo "== ${names[$k]}"
        cat "$logs/$k.log"
        if wait "${pids[$k]}"; then
            passed=$((passed + 1))
        else
            echo "== ${names[$k]} failed"
            failed=$((failed + 1))
        fi
    done
    names=()
    pids=()
}

step build make build
step layout make layout

launch measurements python3 tests/test_measurements.py
launch "core probe replicas" python3 tests/test_core_probe.py
launch "model fit and equations" python3 tests/test_model.py
launch "model records and attribution" python3 tests/test_model_records.py
launch "datasheet generator" python3 tests/test_datasheet.py
launch "trim table" python3 tests/test_trim_table.py
launch "crossing and drift sweep readers" python3 tests/test_sweeps.py
launch "merged netlists" python3 tests/test_merge_extracted.py
launch "checkout path" python3 tests/test_checkout_path.py
launch "kit rules tests" python3 tests/test_kit_rules.py
for cell in sqrt_core i1_gen i2_gen comparator out_dac; do
    launch "kit rules on $cell" python3 scripts/kit_rules.py "build/gds/$cell.gds" --cell "$cell" --strict
done
launch logic bash tests/logic/run.sh
launch "merged netlists of the drawn arrays" make merged
collect

# the drawn blocks' own configurations run beside the whole circuit's, whose rows keep every core busy for most
# of its run; each gets two jobs, and they end long before the whole circuit's faults copy the project
for config in signoff/*.toml; do
    case $config in *.limits.toml | signoff/jointroot_bias.toml) continue ;; esac
    launch "signoff $config" signoff run "$config" -j 2
done
step "signoff signoff/jointroot_bias.toml" signoff run signoff/jointroot_bias.toml -j "$jobs"
collect

echo "== signoff/pending"
cat signoff/pending
echo "tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
