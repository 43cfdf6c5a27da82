#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build}/flow")
stage=$work/logs/sky130hd/tac_seq/base
results=$work/results/sky130hd/tac_seq/base
reports=$work/reports/sky130hd/tac_seq/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
threads=4

fail() {
    echo "flow failed: $*" >&2
    exit 1
}

number() {
    [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "$2 is '$1', not a number"
}

# a fresh folder, so that make reuses nothing from an earlier run
rm -rf "$work"
mkdir -p "$work/timing"

# flow, with abc's temporary files under a short path
export TMPDIR=/tmp
TIMEFORMAT='%R %U %S'
if ! { time make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=$threads "$stage/6_report.log" > "$work/flow.log" 2>&1; } 2> "$work/time.txt"; then
    tail -n 20 "$work/flow.log" >&2
    fail "make stopped, see $work/flow.log"
fi
read -r wall user system < "$work/time.txt"
echo "flow took $wall s of wall time and $(awk -v u="$user" -v s="$system" 'BEGIN { print u + s }') s of CPU time"

# routing violations left by the detailed router
[[ -f $reports/5_route_drc.rpt ]] || fail "no $reports/5_route_drc.rpt"
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$stage/5_2_route.json") || fail "no routing violation count in $stage/5_2_route.json"
number "$drc" "the routing violation count"
listed=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
[[ $listed == "$drc" ]] || fail "$reports/5_route_drc.rpt lists $listed violations, the router counted $drc"

# each corner on its own, slow with the high RC and fast with the low
declare -A slack electrical
antenna=
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib rc=$rules/rules.openrcx.sky130A.max.calibre ;;
        fast) liberty=$lib/sky130_fd_sc_hd__ff_100C_1v95.lib rc=$rules/rules.openrcx.sky130A.min.calibre ;;
    esac
    log=$work/timing/$corner.log
    TIMING_LIB=$liberty TIMING_ODB=$results/6_final.odb TIMING_RC_RULES=$rc \
    TIMING_SPEF=$work/timing/$corner.spef TIMING_SDC=$root/flow/constraint.sdc \
    TIMING_REPORT=$work/timing/$corner.rpt \
        openroad -no_init -threads $threads -exit "$root/flow/timing.tcl" > "$log" 2>&1 \
        || fail "timing at the $corner corner stopped, see $log"

    declare -A figure=()
    for name in constrained routed setup hold slew capacitance fanout pulse antenna; do
        value=$(awk -v name=$name '$1 == name && NF == 2 { print $2 }' "$log")
        [[ -n $value ]] || fail "no $name in $log"
        number "$value" "$name at the $corner corner"
        figure[$name]=$value
    done
    [[ ${figure[constrained]} == 1 ]] || fail "check_setup found unconstrained paths at the $corner corner, see $work/timing/$corner.rpt.setup"
    [[ ${figure[routed]} == 1 ]] || fail "the layout is not fully routed"

    slack[$corner]=$(python3 -c 'import sys; print(f"{min(map(float, sys.argv[1:])):.4f}")' "${figure[setup]}" "${figure[hold]}")
    electrical[$corner]=$(( figure[slew] + figure[capacitance] + figure[fanout] + figure[pulse] ))
    antenna=${antenna:-${figure[antenna]}}
done

# the routed nets at the kit's nominal rules, for the netlist that the power
# bench simulates (scripts/seq_routed.py)
WIRES_LIB=$lib/sky130_fd_sc_hd__tt_025C_1v80.lib WIRES_ODB=$results/6_final.odb \
WIRES_RC_RULES=$rules/rules.openrcx.sky130A.nom.calibre WIRES_SPEF=$work/wires.spef \
    openroad -no_init -threads $threads -exit "$root/flow/wires.tcl" > "$work/wires.log" 2>&1 \
    || fail "the nominal extraction stopped, see $work/wires.log"
[[ -s $work/wires.spef ]] || fail "no $work/wires.spef"

echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "violations = $(( drc + antenna + electrical[slow] + electrical[fast] ))"
