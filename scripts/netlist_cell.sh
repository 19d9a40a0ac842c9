#!/bin/sh
# ==============================================================================
# netlist_cell.sh   xschem leaf cell to a parameterised subcircuit
# ==============================================================================
# xschem writes subcircuit parameters only below a top level, so the cell is
# netlisted under a one-instance wrapper and its own .subckt is cut out.
set -eu
cell=$1
out=${2:-build/xschem}
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
rm -f "$out/$cell.spice"
[ -f "$root/cells/$cell.sym" ] || { echo "netlist_cell.sh: no cells/$cell.sym" >&2; exit 1; }

printf 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' \
  "$cell" > "$out/$cell.wrap.sch"
xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
  --tcl "append XSCHEM_LIBRARY_PATH :$root/cells; set undo_type memory" \
  -o "$out" -N "$cell.wrap.spice" "$out/$cell.wrap.sch" > "$out/$cell.xschem.log" 2>&1

awk -v cell="$cell" '
  tolower($1) == ".subckt" && tolower($2) == tolower(cell) { inside = 1 }
  inside { print }
  inside && tolower($1) == ".ends" { found = 1; exit }
  END { if (!found) exit 1 }
' "$out/$cell.wrap.spice" > "$out/$cell.spice.part" || {
  rm -f "$out/$cell.spice.part"
  echo "netlist_cell.sh: no .subckt $cell in the xschem netlist, see $out/$cell.xschem.log" >&2
  exit 1
}
mv "$out/$cell.spice.part" "$out/$cell.spice"
