#!/bin/sh
# Tracking logic through the stock OpenROAD flow to routing, then timed at the slow and fast corners
set -u

started=$(date +%s)
root=$(pwd)
folder=${SIGNOFF_DIR:-build/flow}
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
work=$folder/orfs

for tool in make yosys openroad python3; do
  command -v "$tool" > /dev/null || { echo "flow: $tool not found"; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold the flow"; exit 1; }

# Flow from synthesis to routing
# Four router threads: detailed routing is the bench's longest step, and it ends CI's sign-off.
rm -rf "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-4}" route \
  > "$folder/flow.log" 2>&1 || {
  tail -20 "$folder/flow.log"
  echo "flow: the flow stopped before routing was done, see $folder/flow.log"
  exit 1
}

# Timing at both corners, with the flow's own libraries and extraction rules
flow_value() {
  make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "print-$1" | sed -n "s/^$1: //p"
}
slow_lib=$(flow_value SLOW_LIB_FILES)
fast_lib=$(flow_value FAST_LIB_FILES)
rcx_rules=$(flow_value RCX_RULES)
if [ -z "$slow_lib" ] || [ -z "$fast_lib" ] || [ -z "$rcx_rules" ]; then
  echo "flow: the flow's corner libraries or extraction rules are not set"
  exit 1
fi

results=$work/results/sky130hd/tvn_logic/base
FLOW_RESULTS=$results FLOW_OUT=$folder SLOW_LIB_FILES=$slow_lib FAST_LIB_FILES=$fast_lib RCX_RULES=$rcx_rules \
  openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$folder/timing.log" 2>&1 || {
  tail -20 "$folder/timing.log"
  echo "flow: the timing run failed, see $folder/timing.log"
  exit 1
}

times > "$folder/times.txt"
python3 -m turvane.flow --timing "$folder/timing.log" --sdc "$folder/applied.sdc" \
  --route "$work/logs/sky130hd/tvn_logic/base/5_2_route.json" --times "$folder/times.txt" --started "$started"
