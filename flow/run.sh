#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh   stock ORFS flow of the range controller, then its figures
# ---------------------------------------------------------------------------

set -eu

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-build/flow}
case $work in /*) ;; *) work=$root/$work ;; esac

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold ORFS"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || fail "PDK_ROOT does not hold ihp-sg13g2"
command -v openroad > /dev/null || fail "openroad not found"

platform=ihp-sg13g2
design=dalia_ctrl
results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Stock flow
# make runs in the work folder, so that nothing lands in FLOW_HOME.
mkdir -p "$work"
for stage in logs objects reports results; do
    rm -rf "$work/$stage/$platform/$design"
done
make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/$design/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "stock flow failed, see $work/flow.log"; }

# Violations
# Each report must agree with the route log's own count, so an empty
# report stands for zero only where the log says so.
logs=$work/logs/$platform/$design/base
drc_report=$reports/5_route_drc.rpt
antenna_report=$reports/drt_antennas.log
route_log=$logs/5_2_route.log
for file in "$drc_report" "$antenna_report" "$route_log"; do
    [ -f "$file" ] || fail "missing $file"
done

drc=$(grep -c '^ *violation type:' "$drc_report" || true)
[ "$drc" -gt 0 ] || [ ! -s "$drc_report" ] || fail "no violations read from non-empty $drc_report"
drc_log=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$drc_log" ] || fail "no violation count in $route_log"
[ "$drc" -eq "$drc_log" ] || fail "$drc_report lists $drc violations, $route_log counts $drc_log"

antenna=$(grep -c '^Net ' "$antenna_report" || true)
[ "$antenna" -gt 0 ] || [ ! -s "$antenna_report" ] || fail "no nets read from non-empty $antenna_report"
antenna_log=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$antenna_log" ] || fail "no antenna count in $route_log"
[ "$antenna" -eq "$antenna_log" ] || fail "$antenna_report lists $antenna nets, $route_log counts $antenna_log"

# Slack at each corner, and unrouted nets
# One corner is loaded at a time with the final parasitics. The derate is
# 5 % on both sides: early paths at 0.95 and late paths at 1.05.
for file in 6_final.odb 6_final.sdc 6_final.spef; do
    [ -s "$results/$file" ] || fail "missing $results/$file"
done
cat > "$work/slack.tcl" << 'TCL'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "setup_ns [worst_slack -max]"
puts "hold_ns [worst_slack -min]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[$net getITermCount] + [$net getBTermCount] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted $unrouted"
TCL

corner_slack() {
    log=$work/slack_$1.log
    CORNER_LIB=$2 RESULTS=$results openroad -no_init -no_splash -exit "$work/slack.tcl" > "$log" 2>&1 \
        || fail "timing at the $1 corner failed, see $log"
    grep -q '^\[ERROR' "$log" && fail "timing at the $1 corner failed, see $log"
    awk -v file="$log" '
        $1 == "setup_ns" { setup = $2 }
        $1 == "hold_ns"  { hold = $2 }
        $1 == "unrouted" { unrouted = $2 }
        END {
            number = "^-?[0-9]+(\\.[0-9]+)?([eE][-+]?[0-9]+)?$"
            if (setup !~ number || hold !~ number || unrouted !~ /^[0-9]+$/ || setup + 0 > 1e9 || hold + 0 > 1e9) {
                print "flow: no finite slack or net count in " file > "/dev/stderr"
                exit 1
            }
            printf "%.4f %d\n", (setup + 0 < hold + 0 ? setup : hold), unrouted
        }' "$log"
}
slow=$(corner_slack slow "$lib/sg13g2_stdcell_slow_1p08V_125C.lib")
fast=$(corner_slack fast "$lib/sg13g2_stdcell_fast_1p32V_m40C.lib")

echo "violations = $((drc + antenna + ${slow#* }))"
echo "slack_slow_ns = ${slow% *}"
echo "slack_fast_ns = ${fast% *}"
