#!/usr/bin/env bash
# Encoder place and route
set -euo pipefail

usage="usage: run.sh [--compare SPICE] [WORK_FOLDER]  (the folder defaults to \$SIGNOFF_DIR)"
source_dir=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$source_dir/../.." && pwd)
compare=
work=
while [ $# -gt 0 ]; do
  case "$1" in
    --compare) [ $# -ge 2 ] || { echo "$usage" >&2; exit 2; }; compare=$2; shift 2 ;;
    -*) echo "$usage" >&2; exit 2 ;;
    *) [ -z "$work" ] || { echo "$usage" >&2; exit 2; }; work=$1; shift ;;
  esac
done
work=${work:-${SIGNOFF_DIR:-}}
[ -n "$work" ] || { echo "$usage" >&2; exit 2; }

# Check the tools and the kit
for name in FLOW_HOME PDK_ROOT; do
  [ -n "${!name:-}" ] || { echo "run.sh: $name is not set" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: no OpenROAD flow under $FLOW_HOME" >&2; exit 1; }
for tool in openroad yosys python3 make; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export TMPDIR=/tmp

# Start from an empty flow folder, never inside the sources
work=$(realpath -m "$work")
case "$work/" in
  "$root/logic/"*|"$root/rtl/"*|"$root/scripts/"*) echo "run.sh: $work is in the sources" >&2; exit 1 ;;
esac
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
rm -f "$work"/flow.log "$work"/sta_*.log "$work"/rtc_encoder.json "$work"/rtc_encoder.spice
results=$work/results/sky130hd/rtc_encoder/base

# Run the stock flow on two threads
echo "run.sh: OpenROAD flow for rtc_encoder in $work, log in flow.log"
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$source_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 \
     finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "run.sh: flow done in $((SECONDS - start)) s"

# Time each corner alone on the routed block
run_corner() {
  local corner=$1 liberty=$2
  echo "run.sh: timing at the $corner corner ($(basename "$liberty"))"
  if ! FLOW_RESULTS="$results" CORNER_NAME="$corner" CORNER_LIBERTY="$liberty" \
       FLOW_SDC="$source_dir/constraint.sdc" \
       openroad -no_init -no_splash -threads 1 -exit "$source_dir/corner_sta.tcl" \
       > "$work/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta_$corner.log" >&2
    echo "run.sh: timing at the $corner corner failed" >&2
    exit 1
  fi
}
run_corner slow "$kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
run_corner fast "$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"

# Write the routed netlist as a SPICE subcircuit
echo "run.sh: writing rtc_encoder.spice from 6_final.v"
yosys -q -l "$work/netlist.log" -p "read_liberty -lib $kit_lib/sky130_fd_sc_hd__tt_025C_1v80.lib; \
  read_verilog $results/6_final.v; hierarchy -check -top rtc_encoder; \
  write_json $work/rtc_encoder.json"
python3 "$root/scripts/gates_to_spice.py" "$work/rtc_encoder.json" -o "$work/rtc_encoder.spice" \
  --spef "$results/6_final.spef"

# Report the figures
if [ -n "$compare" ]; then
  python3 "$source_dir/flow_report.py" "$work" --compare "$work/rtc_encoder.spice" "$compare"
else
  python3 "$source_dir/flow_report.py" "$work"
fi
