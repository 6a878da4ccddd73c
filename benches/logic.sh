#!/usr/bin/env bash
# gastrel logic bench: Verilator bench around the behavioural loop, Icarus reset test
set -euo pipefail
cd "$(dirname "$0")/.."
start=$(date +%s%N)
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
out=$(cd "$out" && pwd)

for tool in verilator iverilog vvp make; do
  command -v "$tool" >/dev/null || { echo "logic: $tool is not on PATH" >&2; exit 1; }
done

# Lint, warnings fail the bench
echo "== lint: verilator -Wall"
verilator --lint-only -Wall --top-module ctrl rtl/*.sv
verilator --lint-only -Wall --top-module ctrl_cosim rtl/*.sv

# Build the bench from scratch, no compiler cache
echo "== build: verilator, $out/obj"
rm -rf "$out/obj"
if ! OBJCACHE= verilator --cc --exe --build -j 2 -Wall --top-module ctrl_pair -Mdir "$out/obj" \
     -o ctrl_tb rtl/*.sv tb/ctrl_pair.sv tb/ctrl_tb.cpp > "$out/verilator_build.log" 2>&1; then
  tail -n 30 "$out/verilator_build.log" >&2
  echo "logic: the Verilator bench did not build" >&2
  exit 1
fi

echo "== bench: closed loops around the behavioural model"
"$out/obj/ctrl_tb" | tee "$out/bench.log"
grep -Eq '^failures = [0-9]+$' "$out/bench.log" || { echo "logic: the bench printed no failure count" >&2; exit 1; }

echo "== reset test: iverilog -g2012"
rm -f "$out/reset.vvp"
iverilog -g2012 -o "$out/reset.vvp" tb/ctrl_reset_tb.sv rtl/*.sv
vvp -n "$out/reset.vvp" | tee "$out/reset.log"
grep -Eq '^reset_unknown = [0-9]+$' "$out/reset.log" || { echo "logic: the reset test printed no reset_unknown" >&2; exit 1; }
grep -Eq '^reset_wrong = [0-9]+$' "$out/reset.log" || { echo "logic: the reset test printed no reset_wrong" >&2; exit 1; }

echo "logic_wall_s = $(( ($(date +%s%N) - start) / 1000000000 ))"

# Report the bench's CPU seconds with its tools' (figure cpu_s)
python3 -m gastrel.cputime
