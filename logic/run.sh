#!/usr/bin/env bash
# Encoder logic testbench
set -euo pipefail

# With --report, print the figures and leave the judgement to the sign-off
report=0
case "${1:-}" in
  --report) report=1 ;;
  "") ;;
  *) echo "usage: run.sh [--report]" >&2; exit 2 ;;
esac

out=build/logic
log="$out/tb_rtc_encoder.log"
mkdir -p "$out"
rm -f "$log"

# Build
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done
echo "compiling rtl/rtc_encoder.sv with logic/tb_rtc_encoder.sv"
iverilog -g2012 -Wall -Wno-timescale -o "$out/tb_rtc_encoder.vvp" \
  rtl/rtc_encoder.sv logic/tb_rtc_encoder.sv

# Simulate
echo "simulating"
vvp -n "$out/tb_rtc_encoder.vvp" | tee "$log"

# Judge the summary lines
[ -s "$log" ] || { echo "run.sh: no simulation log" >&2; exit 1; }
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
unknowns=$(sed -n 's/^unknowns = \([0-9][0-9]*\)$/\1/p' "$log")
if [ "$(printf '%s\n' "$failures" | grep -c .)" -ne 1 ] || \
   [ "$(printf '%s\n' "$unknowns" | grep -c .)" -ne 1 ]; then
  echo "run.sh: the bench did not print exactly one failures line and one unknowns line" >&2
  exit 1
fi
if [ "$report" -eq 1 ]; then
  echo "run.sh: $failures failures, $unknowns unknowns"
  exit 0
fi
if [ "$failures" -ne 0 ] || [ "$unknowns" -ne 0 ]; then
  echo "run.sh: FAIL" >&2
  exit 1
fi
echo "run.sh: PASS"
