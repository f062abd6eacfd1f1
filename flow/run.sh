#!/bin/bash
set -euo pipefail

fail() {
    echo "error: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs
reports=$out/sta
rm -rf "$work" "$reports" "$out"/flow.log "$out"/sta_*.log
mkdir -p "$work" "$reports"

platform=$FLOW_HOME/platforms/ihp-sg13g2
kit_rules=$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx
design=ihp-sg13g2/sar_sequencer/base
odb=$work/results/$design/6_final.odb

# stock flow, synthesis to the final database
log=$out/flow.log
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$log" 2>&1 || { tail -n 30 "$log" >&2; fail "the flow failed, see $log"; }
[ -s "$odb" ] || fail "the flow left no $odb"

# timing with one corner loaded at a time, with the kit's RC corner and with the flow's own rules; the worse counts
declare -A figures
for corner in slow fast; do
    case $corner in
        slow) library=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib; rc=max ;;
        fast) library=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib; rc=min ;;
    esac
    [ -s "$library" ] || fail "no library $library"
    for rc_set in $rc flow; do
        case $rc_set in
            flow) rules=$platform/IHP_rcx_patterns.rules ;;
            *) rules=$kit_rules/ihp-sg13g2.$rc_set.magic.rules ;;
        esac
        [ -s "$rules" ] || fail "no extraction rules $rules"
        log=$out/sta_$corner-$rc_set.log
        CORNER=$corner RC=$rc_set LIB=$library RULES=$rules ODB=$odb SDC=$root/flow/sar_sequencer.sdc REPORTS=$reports \
            openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" > "$log" 2>&1 \
            || { tail -n 20 "$log" >&2; fail "timing at $corner with $rc_set RC failed, see $log"; }
        for side in setup hold; do
            grep -q "^figure ${side}_${corner}_ns " "$log" || fail "timing at $corner with $rc_set RC printed no $side slack"
        done
        while read -r _ name value; do
            figures[$name]=$(awk -v old="${figures[$name]:-}" -v new="$value" \
                'BEGIN { print (old == "" || new + 0 < old + 0) ? new : old }')
        done < <(grep '^figure ' "$log" || true)
    done
done

# violations left by the detailed router
router_report=$work/reports/$design/5_route_drc.rpt
metrics=$work/logs/$design/5_2_route.json
[ -f "$router_report" ] || fail "no router report $router_report"
[ -s "$metrics" ] || fail "no router metrics $metrics"
figures[violations]=$(sed -nE 's/.*"detailedroute__route__drc_errors": *([0-9]+).*/\1/p' "$metrics")
listed=$(grep -c '^ *violation type:' "$router_report" || true)
[ "$listed" = "${figures[violations]}" ] || fail "$router_report lists $listed violations and $metrics counts ${figures[violations]}"

# every figure read before any is printed
number='^-?[0-9]+(\.[0-9]+)?$'
for name in setup_slow_ns hold_slow_ns setup_fast_ns hold_fast_ns cells area_um2 violations; do
    [[ ${figures[$name]:-} =~ $number ]] || fail "no figure $name (see $out)"
done
for corner in slow fast; do
    figures[slack_${corner}_ns]=$(awk -v setup="${figures[setup_${corner}_ns]}" -v hold="${figures[hold_${corner}_ns]}" \
        'BEGIN { printf "%.4f", (setup + 0 < hold + 0 ? setup : hold) }')
done

for name in setup_slow_ns hold_slow_ns slack_slow_ns setup_fast_ns hold_fast_ns slack_fast_ns violations cells area_um2; do
    echo "$name = ${figures[$name]}"
done
