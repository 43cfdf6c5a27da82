#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
here=$root/flow/hist
work=$(realpath -m "${SIGNOFF_DIR:-$root/build}/flow_hist")
stage=$work/logs/sky130hd/tac_hist/base
results=$work/results/sky130hd/tac_hist/base
reports=$work/reports/sky130hd/tac_hist/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
threads=4

fail() {
    echo "hist flow failed: $*" >&2
    exit 1
}

number() {
    [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "$2 is '$1', not a number"
}

[[ -f $root/rtl/tac_hist.sv ]] || fail "no $root/rtl/tac_hist.sv"

# a fresh folder, so that make reuses nothing from an earlier run
rm -rf "$work"
mkdir -p "$work/timing" "$work/power"

# flow, with abc's temporary files under a short path
# The time-out only guards against a hung flow. On 2.0 GHz cores the flow took
# 16 minutes, most of it in detailed routing and its passes after antenna repair.
export TMPDIR=/tmp
TIMEFORMAT='%R %U %S'
if ! { time timeout 5400 make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
        NUM_CORES=$threads "$stage/6_report.log" > "$work/flow.log" 2>&1; } 2> "$work/time.txt"; then
    tail -n 20 "$work/flow.log" >&2
    fail "make stopped or timed out, see $work/flow.log"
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
    TIMING_SPEF=$work/timing/$corner.spef TIMING_SDC=$here/constraint.sdc \
    TIMING_REPORT=$work/timing/$corner.rpt \
        timeout 600 openroad -no_init -threads $threads -exit "$root/flow/timing.tcl" > "$log" 2>&1 \
        || fail "timing at the $corner corner stopped or timed out, see $log"

    declare -A figure=()
    for name in constrained routed setup hold slew capacitance fanout antenna; do
        value=$(awk -v name=$name '$1 == name && NF == 2 { print $2 }' "$log")
        [[ -n $value ]] || fail "no $name in $log"
        number "$value" "$name at the $corner corner"
        figure[$name]=$value
    done
    [[ ${figure[constrained]} == 1 ]] || fail "check_setup found unconstrained paths at the $corner corner, see $work/timing/$corner.rpt.setup"
    [[ ${figure[routed]} == 1 ]] || fail "the layout is not fully routed"

    slack[$corner]=$(python3 -c 'import sys; print(f"{min(map(float, sys.argv[1:])):.4f}")' "${figure[setup]}" "${figure[hold]}")
    electrical[$corner]=$(( figure[slew] + figure[capacitance] + figure[fanout] ))
    antenna=${antenna:-${figure[antenna]}}
done

# The power figure takes the activity of the testbench's compressive frames at
# tt, the mode in which the readout's power is specified, run on the routed
# netlist so that the clock tree behind the gate carries its own toggles.
power=$work/power
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
(cd "$root" && timeout 300 python3 -m tac.hist_streams "$power/streams") > "$power/streams.log" 2>&1 \
    || fail "the bench's streams were not written, see $power/streams.log"
awk '$1 == 2470' "$power/streams/hist_tt.txt" > "$power/compressive.txt"
[[ -s $power/compressive.txt ]] || fail "no compressive frames in $power/streams/hist_tt.txt"

timeout 300 iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.1' -s tac_hist_tb -o "$power/gates.vvp" \
    "$root/benches/tac_hist_tb.sv" "$results/6_final.v" "$models/primitives.v" "$models/sky130_fd_sc_hd.v" \
    > "$power/compile.log" 2>&1 || fail "the routed netlist did not compile, see $power/compile.log"
timeout 600 vvp -n "$power/gates.vvp" "+stream=$power/compressive.txt" "+vcd=$power/tt.vcd" \
    > "$power/bench.log" 2>&1 || fail "the bench on the routed netlist stopped or timed out, see $power/bench.log"
summary=$(grep '^end of bench: ' "$power/bench.log" || true)
[[ $summary =~ ([0-9]+)\ failures,\ ([0-9]+)\ unknowns$ ]] || fail "the bench did not reach its end, see $power/bench.log"
(( BASH_REMATCH[1] == 0 && BASH_REMATCH[2] == 0 )) \
    || fail "the routed netlist fails the bench ($summary), see $power/bench.log"
[[ -s $power/tt.vcd ]] || fail "the bench wrote no $power/tt.vcd"

# power at tt with the nominal RC
log=$power/tt.log
POWER_LIB=$lib/sky130_fd_sc_hd__tt_025C_1v80.lib POWER_ODB=$results/6_final.odb \
POWER_RC_RULES=$rules/rules.openrcx.sky130A.nom.calibre POWER_SPEF=$power/tt.spef \
POWER_SDC=$here/constraint.sdc POWER_VCD=$power/tt.vcd POWER_SCOPE=tac_hist_tb/dut \
POWER_REPORT=$power/tt.rpt \
    timeout 600 openroad -no_init -threads $threads -exit "$here/power.tcl" > "$log" 2>&1 \
    || fail "power at tt stopped or timed out, see $log"
read -r annotated unannotated < <(awk '$1 == "vcd" { vcd = $2 } $1 == "unannotated" { left = $2 }
    END { print vcd, left }' "$power/tt.rpt.annotation") || true
number "${annotated:-}" "the count of pins that the VCD annotates"
number "${unannotated:-}" "the count of pins that the VCD misses"
(( annotated > 0 && unannotated * 100 <= annotated + unannotated )) \
    || fail "the VCD annotates $annotated pins and misses $unannotated, see $power/tt.rpt.annotation"
total=$(python3 -c 'import json, sys; print("%.3f" % (json.load(open(sys.argv[1]))["Total"]["total"] * 1e6))' \
    "$power/tt.rpt.json") || fail "no total power in $power/tt.rpt.json"
number "$total" "the power at tt"

echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "violations = $(( drc + antenna + electrical[slow] + electrical[fast] ))"
echo "power_uw = $total"
