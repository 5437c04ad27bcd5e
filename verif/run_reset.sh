#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "run_reset.sh: no build folder given and SIGNOFF_DIR unset" >&2
  exit 2
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)
image="$out/gvw_seq_reset_tb.vvp"
log="$out/gvw_seq_reset_tb.log"
rm -f "$image"

# BUILD
# The test goes first, so that its timescale also covers the sequencer.
iverilog -g2012 -Wall -s gvw_seq_reset_tb -o "$image" \
  "$root/verif/gvw_seq_reset_tb.sv" "$root/rtl/gvw_seq.sv" >"$out/iverilog.log" 2>&1 || {
  cat "$out/iverilog.log" >&2
  echo "run_reset.sh: the test did not build" >&2
  exit 1
}

# RUN
status=0
vvp -n "$image" >"$log" 2>&1 || status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
  echo "run_reset.sh: the test stopped with status $status" >&2
  exit 1
fi

# The figure must appear once, and the test must have printed its closing line.
if [ "$(grep -c -E '^unknown_outputs = [0-9]+$' "$log")" -ne 1 ]; then
  echo "run_reset.sh: no single 'unknown_outputs = N' line in the log" >&2
  exit 1
fi
grep -q '^gvw_seq_reset_tb: end$' "$log" || {
  echo "run_reset.sh: the test did not reach its end" >&2
  exit 1
}
