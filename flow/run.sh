#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
work=${SIGNOFF_DIR:-$root/build}/flow
results=$work/results/ihp-sg13g2/march_c_bist/base
reports=$work/reports/ihp-sg13g2/march_c_bist/base
logs=$work/logs/ihp-sg13g2/march_c_bist/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

for file in "$FLOW_HOME/Makefile" "$root/rtl/march_c_bist.sv"; do
	[ -f "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

# stock flow, from scratch every time
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
	FLOW_VARIANT=base NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
	tail -n 40 "$work/flow.log" >&2
	echo "flow: the stock flow failed, log in $work/flow.log" >&2
	exit 1
fi
echo "flow wall time: $(( $(date +%s) - start )) s"

# each corner timed alone on the routed parasitics
export CONTROLLER_SDC=$root/flow/constraint.sdc
export TIMING_ODB=$results/6_final.odb
export TIMING_SPEF=$results/6_final.spef
for corner in slow fast; do
	case $corner in
		slow) TIMING_LIB=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
		fast) TIMING_LIB=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
	esac
	export TIMING_LIB
	openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" \
		>"$work/timing_$corner.log" 2>&1 || { tail -n 20 "$work/timing_$corner.log" >&2; exit 1; }
done

python3 "$root/scripts/flow_report.py" --drc "$reports/5_route_drc.rpt" --metrics "$logs/5_2_route.json" \
	--timing slow="$work/timing_slow.log" fast="$work/timing_fast.log"
