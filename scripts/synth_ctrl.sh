#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
  echo "usage: sh scripts/synth_ctrl.sh OUTDIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
cells_spice=$stdcell/spice/sg13g2_stdcell.spice

for file in "$liberty" "$cells_spice" "$root/rtl/tap_ctrl.sv"; do
  [ -f "$file" ] || { echo "synth_ctrl: missing $file" >&2; exit 1; }
done

mkdir -p "$1"
out=$(cd "$1" && pwd)
rm -f "$out/tap_ctrl.v" "$out/tap_ctrl.spice"
cd "$root"

# synthesis
STDCELL_LIB=$liberty SYNTH_OUT=$out TMPDIR=/tmp \
  yosys -q -l "$out/synth.log" -c scripts/synth_ctrl.tcl

# spice netlist
tclsh scripts/synth_ctrl_spice.tcl "$out/tap_ctrl.v" "$cells_spice" "$out/tap_ctrl.spice.part"

# The break-before-make timing rests on the instantiated cells, so a netlist
# that lost any of them is refused.
kept="Xdelay_0_stage Xdelay_1_stage Xdelay_2_stage Xdelay_3_stage Xmake_gate Xattenuator_0_gate Xattenuator_1_gate"
for channel in 0 1 2 3 4 5 6 7; do
  kept="$kept Xselect_a_${channel}_gate Xselect_b_${channel}_gate"
done
for instance in $kept; do
  if ! grep -q "^$instance " "$out/tap_ctrl.spice.part"; then
    echo "synth_ctrl: $instance is missing from the netlist" >&2
    rm -f "$out/tap_ctrl.spice.part"
    exit 1
  fi
done

mv "$out/tap_ctrl.spice.part" "$out/tap_ctrl.spice"
grep -c '^X' "$out/tap_ctrl.spice" | sed 's/^/tap_ctrl cells: /'
