#!/usr/bin/env bash
# gastrel logic flow bench: stock OpenROAD flow, routed slack and violations
set -euo pipefail
cd "$(dirname "$0")/.."
start=$(date +%s%N)
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

# Run the stock flow from scratch inside the out folder
echo "== flow: $flow_home, work in $out/work"
rm -rf "$out/work"
if ! make -C flow FLOW_HOME="$flow_home" OUT="$out/work" > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "flow: the stock flow stopped" >&2
  exit 1
fi
results=$out/work/results/asap7/ctrl/base
reports=$out/work/reports/asap7/ctrl/base
logs=$out/work/logs/asap7/ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds"; do
  [[ -s $file ]] || { echo "flow: $file is missing" >&2; exit 1; }
done
echo "flow_wall_s = $(( ($(date +%s%N) - start) / 1000000000 ))"

# Read one corner's Liberty list from the flow's own settings
root=$PWD
libs_of() {
  (cd "$out/work" && make -s -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out/work" "print-$1") | sed -n "s/^$1: //p"
}

# Time the routed logic at each corner alone
for corner in slow fast; do
  libs=$(libs_of "${corner^^}_LIB_FILES")
  [[ -n $libs ]] || { echo "flow: no Liberty files for the $corner corner" >&2; exit 1; }
  echo "== timing: $corner corner alone, routed parasitics"
  GASTREL_LIBS=$libs GASTREL_RESULTS=$results GASTREL_SDC=$PWD/flow/constraint.sdc \
    openroad -no_init -no_splash -exit -threads 1 flow/slack.tcl > "$out/timing_$corner.log" 2>&1 || {
      tail -n 20 "$out/timing_$corner.log" >&2
      echo "flow: timing at the $corner corner failed" >&2
      exit 1
    }
  setup=$(sed -n 's/^worst_max_slack_ps = //p' "$out/timing_$corner.log")
  hold=$(sed -n 's/^worst_min_slack_ps = //p' "$out/timing_$corner.log")
  [[ -n $setup && -n $hold ]] || { echo "flow: no slack at the $corner corner" >&2; exit 1; }
  echo "setup_slack_${corner}_ps = $setup"
  echo "hold_slack_${corner}_ps = $hold"
  echo "slack_${corner}_ps = $(python3 -c "print(min($setup, $hold))")"
done

# Count route violations from the flow's own reports and the routed database
echo "== violations: detailed route DRC, unrouted nets, antennas"
unrouted=$(sed -n 's/^unrouted_nets = //p' "$out/timing_slow.log")
[[ -n $unrouted ]] || { echo "flow: no count of unrouted nets" >&2; exit 1; }
[[ -f $reports/5_route_drc.rpt ]] || { echo "flow: the detailed route DRC report is missing" >&2; exit 1; }
python3 - "$logs" "$unrouted" <<'PY'
import json
import re
import sys
from pathlib import Path

logs, unrouted = Path(sys.argv[1]), int(sys.argv[2])
metrics = json.loads((logs / "5_2_route.json").read_text())
for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
    if key not in metrics:
        sys.exit(f"flow: {key} is not in the detailed route metrics")
drc = int(metrics["detailedroute__route__drc_errors"])
antennas = int(metrics["detailedroute__antenna__violating__nets"])

# The antenna check must have run after the last detailed route
checks = re.findall(r"ANT-0002\] Found (\d+) net violations", (logs / "5_2_route.log").read_text())
if not checks:
    sys.exit("flow: the detailed route log has no antenna check")
antennas = max(antennas, int(checks[-1]))
print(f"drc_violations = {drc}")
print(f"unrouted_nets = {unrouted}")
print(f"antenna_violations = {antennas}")
print(f"violations = {drc + unrouted + antennas}")
PY

echo "flow_bench_wall_s = $(( ($(date +%s%N) - start) / 1000000000 ))"

# Report the bench's CPU seconds with its tools' (figure cpu_s)
python3 -m gastrel.cputime
