#!/usr/bin/env bash
# ----------------------------------------------------------------------
# netlist.sh  Batch xschem netlist of one leaf cell
# ----------------------------------------------------------------------

set -euo pipefail

fail() { echo "netlist.sh: $*" >&2; exit 1; }

[ $# -ge 1 ] && [ $# -le 2 ] || fail "usage: xschem/netlist.sh CELL [OUTPUT_DIR]"
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cell=$1
output_dir=${2:-$root/build/xschem}
schematic=$root/xschem/$cell.sch
netlist=$output_dir/$cell.spice

# tools and inputs
command -v xschem >/dev/null || fail "xschem not found on PATH"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -d "$PDK_ROOT/sky130A/libs.tech/xschem/sky130_fd_pr" ] \
  || fail "no sky130_fd_pr symbols under $PDK_ROOT/sky130A/libs.tech/xschem"
[ -f "$schematic" ] || fail "$schematic not found"

mkdir -p "$output_dir"
output_dir=$(cd "$output_dir" && pwd)
netlist=$output_dir/$cell.spice
rm -f "$netlist"

# xschem reads and writes $HOME/.xschem, so it gets a throwaway home to
# keep the user's own xschemrc and recent-file list out of the run.
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
mkdir -p "$scratch/.xschem"
log=$scratch/xschem.log

# netlist
status=0
HOME=$scratch timeout 120 xschem -q -x -r -n -s \
  --rcfile "$root/xschem/xschemrc" \
  --tcl 'set top_is_subckt 1; set undo_type memory' \
  -o "$output_dir" --netlist_filename "$cell.spice" \
  "$schematic" </dev/null >"$log" 2>&1 || status=$?

# checks
# xschem exits 0 with a missing symbol, so its log and the netlist are
# searched for the messages it prints instead.
if [ "$status" -ne 0 ]; then
  cat "$log" >&2
  fail "xschem exited with status $status"
fi
if grep -Eiq 'not found|unable to|error' "$log"; then
  cat "$log" >&2
  fail "xschem reported a problem"
fi
[ -s "$netlist" ] || fail "$netlist was not written"
if grep -q 'IS MISSING' "$netlist"; then
  grep 'IS MISSING' "$netlist" >&2
  fail "$netlist has missing symbols"
fi
grep -Eq "^\.subckt $cell( |\$)" "$netlist" || fail "$netlist has no .subckt $cell line"
grep -Eq '^\.ends' "$netlist" || fail "$netlist has no .ends line"
# The vdd and gnd rail symbols are global labels unless the instance sets
# global=false, and a .GLOBAL line would tie the rail across every cell.
if grep -q '^\.GLOBAL' "$netlist"; then
  grep '^\.GLOBAL' "$netlist" >&2
  fail "$netlist has a .GLOBAL line, a rail symbol lacks global=false"
fi

echo "netlist.sh: wrote $netlist"
