#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}
platform=$flow_home/platforms/ihp-sg13g2

mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/trim_sar/base
logs=$work/logs/ihp-sg13g2/trim_sar/base
reports=$work/reports/ihp-sg13g2/trim_sar/base
figures=$work/flow_figures.txt

# FLOW TO THE ROUTED DESIGN
# Every run starts from the RTL, because the flow tracks no change of its configuration.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$figures"
cd "$work"
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 "$logs/6_report.log" > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi
for file in 6_final.odb 6_final.v 6_final.spef; do
    [[ -s $results/$file ]] || { echo "missing $results/$file" >&2; exit 1; }
done

# ROUTER AND ANTENNA VIOLATIONS
drc=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
antenna=$(grep -o 'Found [0-9]* net violations' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]\+' || true)
[[ -n $drc ]] || { echo "no violation count in the detailed router's log" >&2; exit 1; }
[[ -n $antenna ]] || { echo "no antenna count in the detailed router's log" >&2; exit 1; }
echo "route_violations = $((drc + antenna))" > "$figures"

# SLACK AT THE SLOW AND FAST CORNERS, POWER AT EACH
for corner in slow fast typ; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
        typ) liberty=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
    esac
    if ! TRIM_SAR_RESULTS=$results TRIM_SAR_LIBERTY=$liberty TRIM_SAR_CORNER=$corner \
        TRIM_SAR_SDC=$root/flow/constraint.sdc TRIM_SAR_FIGURES=$figures \
        sta -no_init -no_splash -exit "$root/flow/report.tcl" > "sta_$corner.log" 2>&1; then
        tail -n 20 "sta_$corner.log" >&2
        echo "OpenSTA failed at the $corner corner, see $work/sta_$corner.log" >&2
        exit 1
    fi
done

for name in route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns \
    hold_slack_fast_ns logic_power_uw logic_power_slow_uw logic_power_fast_uw; do
    grep -Eq "^$name = -?[0-9.]+$" "$figures" || { echo "no figure $name" >&2; exit 1; }
done
cat "$figures"
