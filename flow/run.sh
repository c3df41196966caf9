#!/usr/bin/env bash
# moolark_cal through the stock ORFS flow for ihp-sg13g2: routing violations and slack at both corners
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=$(realpath -m "${SIGNOFF_DIR:-$root/build}")
work=$(realpath -m "${1:-$run_dir/flow}")
design=ihp-sg13g2/moolark_cal/base
flow_home=${FLOW_HOME:-/opt/orfs/flow}
flow=(make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

[[ -f $flow_home/Makefile ]] || { echo "no ORFS Makefile in $flow_home"; exit 1; }

# The work folder is emptied first, so it must lie in a build folder of ours.
case "$work/" in
  "$root"/build/*|"$run_dir"/*) ;;
  *) echo "flow work folder $work is outside $root/build"; exit 1 ;;
esac

# each run starts from the RTL
rm -rf "$work"
mkdir -p "$work"
started=$(date +%s)

"${flow[@]}" > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow failed, log in $work/flow.log"; exit 1; }
"${flow[@]}" run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=6_corner_slack > "$work/slack.log" 2>&1 \
  || { tail -20 "$work/slack.log"; exit 1; }

# make run hides the script's exit status, and the SPEF reader only warns on names that it cannot find
if grep -E '^(\[ERROR|Error)|STA-16(48|50)' "$work/slack.log"; then
  echo "slack script failed, log in $work/slack.log"
  exit 1
fi
echo "flow run time: $(( $(date +%s) - started )) s"

cd "$root"
python3 -m moolark.flow "$work/reports/$design" "$work/logs/$design"
