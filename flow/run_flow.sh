#!/usr/bin/env bash
# sakgm SAR through the OpenROAD flow

set -uo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

start=$(date +%s)

# Find the sources and the run folder
# A first argument names another copy of the RTL.
flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
rtl=${1:-$flow_dir/../rtl/sakgm_sar.sv}
[[ -f $rtl ]] || fail "no RTL at $rtl"
rtl=$(realpath "$rtl")
run_dir=$(realpath -m "${SIGNOFF_DIR:-$flow_dir/../build/flow}")
work=$run_dir/orfs
results=$work/results/ihp-sg13g2/sakgm_sar/base
logs=$work/logs/ihp-sg13g2/sakgm_sar/base

# Check the tools, the platform and the kit
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts"
platform=$FLOW_HOME/platforms/ihp-sg13g2
[[ -d $platform ]] || fail "no ihp-sg13g2 platform under $FLOW_HOME"
drc_deck=$platform/drc/sg13g2_minimal.lydrc
[[ -f $drc_deck ]] || fail "no KLayout DRC deck at $drc_deck"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT must name the folder that holds ihp-sg13g2"
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
[[ -d $lib_dir ]] || fail "no sg13g2_stdcell Liberty under $PDK_ROOT"
for tool in make yosys openroad klayout python3; do
  command -v $tool > /dev/null || fail "missing tool: $tool must be on PATH"
done

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work" || fail "cannot create $work"
echo "flow: RTL $rtl"
echo "flow: work folder $work"

# Run the flow stage by stage on two cores
# Make starts in the work folder, so that nothing is written under FLOW_HOME. The
# stages stop at finish, because the flow's make lvs fails as installed.
orfs() {
  make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
    SAR_RTL="$rtl" NUM_CORES=2 "$@"
}

for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  log=$run_dir/$stage.log
  if ! orfs $stage > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "$stage failed, see $log"
  fi
done

for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "the flow left no $file"
done

# Run the platform's KLayout DRC on the final GDS, on one thread
# The deck runs twice. Without its density rules it checks what the block must meet by itself, and
# as shipped it adds the global density and fill rules, which the chip meets after its own fill.
run_drc() {
  local name=$1
  shift
  rm -f "$run_dir/$name.lyrdb"
  klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$run_dir/$name.lyrdb" \
    -rd threads=1 "$@" -r "$drc_deck" > "$run_dir/$name.log" 2>&1 \
    || fail "KLayout DRC failed, see $run_dir/$name.log"
}

echo "flow: KLayout DRC, density rules left out"
run_drc drc -rd densityRules=false
echo "flow: KLayout DRC as shipped"
run_drc drc_density

# Report each corner in its own session
report() {
  local corner=$1 liberty=$2
  [[ -f $liberty ]] || fail "no Liberty file $liberty"
  SAR_CORNER=$corner SAR_LIBERTY=$liberty SAR_RESULTS=$results SAR_SDC=$flow_dir/sakgm_sar.sdc \
    openroad -exit -no_init -no_splash -threads 2 "$flow_dir/report_corner.tcl" \
    > "$run_dir/report_$corner.log" 2>&1 || fail "the $corner report failed, see $run_dir/report_$corner.log"
}

# Read one figure from a report, never a default
figure() {
  local corner=$1 name=$2 value
  value=$(sed -n "s/^$name = \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$run_dir/report_$corner.log")
  [[ $(wc -w <<< "$value") -eq 1 ]] || fail "no single $name in $run_dir/report_$corner.log"
  echo "$value"
}

echo "flow: timing at the slow corner (1.08 V, 125 C), cells derated to 0.97 V"
report slow "$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib"
echo "flow: timing at the fast corner (1.32 V, -40 C)"
report fast "$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib"
echo "flow: area, antennas and leakage at the typical corner (1.20 V, 25 C)"
report typical "$lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib"

# Add the router's violations to the antenna check
drc=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json" 2> /dev/null) || fail "no router DRC count in $logs/5_2_route.json"
antennas=$(figure typical antenna_violations) || exit 1

# Count the DRC items by rule, the density rules apart
python3 "$flow_dir/count_drc.py" "$run_dir/drc.lyrdb" "$run_dir/drc.log" \
  "$run_dir/drc_density.lyrdb" "$run_dir/drc_density.log" > "$run_dir/drc_count.log" \
  || fail "unreadable KLayout DRC report, see $run_dir/drc_count.log"
grep "^count_drc:" "$run_dir/drc_count.log"
klayout_drc=$(sed -n 's/^drc_items = \([0-9][0-9]*\)$/\1/p' "$run_dir/drc_count.log")
density=$(sed -n 's/^density_items = \([0-9][0-9]*\)$/\1/p' "$run_dir/drc_count.log")
[[ -n $klayout_drc && -n $density ]] || fail "no DRC counts in $run_dir/drc_count.log"

# Read every figure before printing any
setup_slow=$(figure slow setup_slack_ns) || exit 1
hold_slow=$(figure slow hold_slack_ns) || exit 1
setup_fast=$(figure fast setup_slack_ns) || exit 1
hold_fast=$(figure fast hold_slack_ns) || exit 1
area=$(figure typical area_um2) || exit 1
leakage=$(figure typical leakage_nw) || exit 1

# Print the figures
echo "flow: route_violations counts $drc router DRC, $antennas antenna and $klayout_drc KLayout DRC violations"
echo "flow: klayout_density_violations counts the density rules alone, which route_violations leaves out"
echo "flow: leakage_nw is the routed SAR's total leakage at the typical corner"
echo "route_violations = $((drc + antennas + klayout_drc))"
echo "klayout_drc_violations = $klayout_drc"
echo "klayout_density_violations = $density"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "area_um2 = $area"
echo "leakage_nw = $leakage"
echo "flow: done in $(( $(date +%s) - start )) s"
