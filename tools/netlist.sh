#!/usr/bin/env bash
# Netlist each xschem leaf cell as a subcircuit into build/netlist
set -euo pipefail
out=${1:-build/netlist}
shift || true
mkdir -p "$out" "$HOME/.xschem"
rc=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
cells=("$@")
[ ${#cells[@]} -gt 0 ] || cells=(circuits/*.sch)
for sch in "${cells[@]}"; do
  name=$(basename "$sch" .sch)
  rm -f "$out/$name.spice"
  # undo_type memory keeps parallel runs from clashing on the undo files
  xschem -n -s -q -x --rcfile "$rc" --tcl 'set top_is_subckt 1; set undo_type memory' -o "$out" "$sch" >"$out/$name.log" 2>&1 || true
  if ! grep -q "^\.subckt $name " "$out/$name.spice" 2>/dev/null; then
    echo "netlist: $sch gave no .subckt $name (see $out/$name.log)" >&2
    exit 1
  fi
done
