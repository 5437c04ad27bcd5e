#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "run_logic.sh: no build folder given and SIGNOFF_DIR unset" >&2
  exit 2
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)
build="$out/gvw_seq_tb"
log="$out/gvw_seq_tb.log"
rm -rf "$build"

# BUILD
verilator --binary --timing --build-jobs 2 --timescale 1ns/1ps \
  --top-module gvw_seq_tb --Mdir "$build" -o gvw_seq_tb \
  "$root/rtl/gvw_seq.sv" "$root/verif/gvw_seq_tb.sv" >"$out/verilator.log" 2>&1 || {
  cat "$out/verilator.log" >&2
  echo "run_logic.sh: the bench did not build" >&2
  exit 1
}

# RUN
status=0
"$build/gvw_seq_tb" >"$log" 2>&1 || status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
  echo "run_logic.sh: the bench stopped with status $status" >&2
  exit 1
fi

# Each figure must appear once, and the bench must have printed its closing line.
for figure in failures checks; do
  if [ "$(grep -c -E "^$figure = [0-9]+$" "$log")" -ne 1 ]; then
    echo "run_logic.sh: no single '$figure = N' line in the log" >&2
    exit 1
  fi
done
grep -q '^gvw_seq_tb: end after ' "$log" || {
  echo "run_logic.sh: the bench did not reach its end" >&2
  exit 1
}
