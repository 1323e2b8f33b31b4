#!/bin/sh
# Writes c17_top_mapped.v into the given folder (default: this one).
set -e
here=$(cd "$(dirname "$0")" && pwd)
out_dir=${1:-$here}
if [ -z "$PDK_ROOT" ]; then
  echo "map_c17: PDK_ROOT is not set" >&2
  exit 1
fi
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib
if [ ! -r "$kit" ]; then
  echo "map_c17: cannot read $kit" >&2
  exit 1
fi
mkdir -p "$out_dir"
out_dir=$(cd "$out_dir" && pwd)
log=$out_dir/map_c17.log
netlist=$out_dir/c17_top_mapped.v
part=$netlist.tmp$$
trap 'rm -f "$part"' EXIT

cd "$here"
if ! yosys -q -l "$log" -p "read_liberty -lib $kit; script map_c17.ys; write_verilog -noattr $part"; then
  echo "map_c17: yosys failed, see $log" >&2
  exit 1
fi

# abc's own notes start with "ABC:", so a line starting with Warning is from Yosys
if grep -q '^Warning' "$log"; then
  echo "map_c17: yosys warned, see $log" >&2
  exit 1
fi

{
  echo "// Made by tests/cases/c17/map_c17.sh (Yosys, map_c17.ys) from c17.v and c17_top.v."
  cat "$part"
} > "$netlist"
echo "map_c17: wrote $netlist"
