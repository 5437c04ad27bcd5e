#!/usr/bin/env bash
# Usage: xschem/compare_netlists.sh REV [CELL...]
set -uo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 REV [CELL...]" >&2
  exit 2
fi
rev=$1; shift
cells=${*:-gvw_ref_core gvw_ota gvw_startup gvw_divider gvw_cmp gvw_timer gvw_rst gvw_atb}

ROOT=$(cd "$(dirname "$0")/.." && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PDK=ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
SETUP=$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl

for file in "$XSCHEMRC" "$SETUP"; do
  test -f "$file" || { echo "compare_netlists: missing $file" >&2; exit 2; }
done
git -C "$ROOT" rev-parse --verify -q "$rev^{commit}" >/dev/null || { echo "compare_netlists: unknown revision $rev" >&2; exit 2; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$HOME/.xschem" "$work/old" "$work/out/old" "$work/out/new"

# OLD SOURCES
# The whole xschem/ folder of REV is taken, so that every symbol and the
# schematic behind it (gvw_hbt_array) is netlisted as it was.
git -C "$ROOT" archive "$rev" xschem | tar -x -C "$work/old" || { echo "compare_netlists: cannot read xschem/ at $rev" >&2; exit 2; }

# Same options as the Makefile's netlist rule.
netlist() {
  local dir=$1 cell=$2 out=$3
  rm -f "$out/$cell.spice"
  (cd "$dir" && xschem -n -s -q -x --rcfile "$XSCHEMRC" \
     --tcl 'set top_is_subckt 1; set undo_type memory' \
     -o "$out" -N "$cell.spice" "$cell.sch" >/dev/null 2>&1)
  test -s "$out/$cell.spice"
}

status=0
for cell in $cells; do
  if [ ! -f "$work/old/xschem/$cell.sch" ]; then
    echo "$cell: FAILED, no $cell.sch at $rev"; status=1; continue
  fi
  if [ ! -f "$ROOT/xschem/$cell.sch" ]; then
    echo "$cell: FAILED, no xschem/$cell.sch in the working tree"; status=1; continue
  fi
  if ! netlist "$work/old/xschem" "$cell" "$work/out/old"; then
    echo "$cell: FAILED, xschem wrote no netlist at $rev"; status=1; continue
  fi
  if ! netlist "$ROOT/xschem" "$cell" "$work/out/new"; then
    echo "$cell: FAILED, xschem wrote no netlist from the working tree"; status=1; continue
  fi

  report=$work/$cell.report
  (cd "$work" && netgen -batch lvs "out/old/$cell.spice $cell" "out/new/$cell.spice $cell" \
     "$SETUP" "$report" >"$work/$cell.netgen.log" 2>&1)
  result=$(grep -h "^Final result" "$report" 2>/dev/null | tail -1)
  if [ -z "$result" ]; then
    result=$(grep -hiE "netlists match|netlists do not match|circuits match" "$work/$cell.netgen.log" | tail -1)
  fi

  # netgen still prints a unique match as the final result when device
  # properties such as w or l differ, so property errors are looked for apart.
  if grep -q "Property errors were found" "$report" 2>/dev/null; then
    result="$result, property errors: $(grep -m1 -h "with property errors" "$report")"
  fi
  if echo "$result" | grep -q "match uniquely\.$"; then
    echo "$cell: match ($result)"
  else
    echo "$cell: MISMATCH (${result:-netgen gave no result})"
    status=1
  fi
done
exit $status
