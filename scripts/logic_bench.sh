#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK_ROOT
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
netlist=build/logic/tap_ctrl.v
work=build/logic/bench

die() {
  echo "logic_bench: $*" >&2
  exit 1
}

for file in "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" rtl/tap_ctrl.sv benches/logic/tb_tap_ctrl.sv; do
  [ -f "$file" ] || die "missing $file"
done

if [ ! -f "$netlist" ] || [ rtl/tap_ctrl.sv -nt "$netlist" ]; then
  make -s logic || die "synthesis failed"
fi
[ -f "$netlist" ] || die "missing $netlist"

rm -rf "$work"
mkdir -p "$work/rtl" "$work/netlist"

# Icarus rejects the kit's ifnone edge paths, so a copy of the cell models
# drops them. They only carry zero delays.
sed '/^[[:space:]]*ifnone[[:space:]]*$/{N;d;}' "$models/sg13g2_stdcell.v" > "$work/sg13g2_stdcell.v"
! grep -q ifnone "$work/sg13g2_stdcell.v" || die "ifnone paths left in the cell models"

# random start of the netlist flops
# Each flop is loaded through the timing-check copies of its clock and data
# pins, which feed the kit's flop primitive directly.
awk '
  /^[ \t]*sg13g2_(dlh|dll|sdf|dfrbp_)/ { bad = bad " " $1 }
  /^[ \t]*sg13g2_dfrbpq_[0-9]+[ \t]/ {
    name = $2
    if (substr(name, 1, 1) == "\\") name = name " "
    flops[count++] = name
  }
  END {
    if (bad != "") { print "unexpected sequential cells:" bad > "/dev/stderr"; exit 1 }
    if (count == 0) { print "no flops in the netlist" > "/dev/stderr"; exit 1 }
    if (count > 64) { print "more flops than deposit bits" > "/dev/stderr"; exit 1 }
    print "  task automatic deposit_random(inout int seed);"
    print "    deposit_bits = {$random(seed), $random(seed)};"
    for (i = 0; i < count; i++) {
      printf "    if (deposit_bits[%d]) force dut.%s.delayed_D = 1%sb1;\n", i, flops[i], "\047"
      printf "    else force dut.%s.delayed_D = 1%sb0;\n", flops[i], "\047"
      printf "    force dut.%s.delayed_CLK = 1%sb0;\n", flops[i], "\047"
    }
    print "    #1ns;"
    for (i = 0; i < count; i++) printf "    force dut.%s.delayed_CLK = 1%sb1;\n", flops[i], "\047"
    print "    #1ns;"
    for (i = 0; i < count; i++) {
      printf "    release dut.%s.delayed_CLK;\n", flops[i]
      printf "    release dut.%s.delayed_D;\n", flops[i]
    }
    print "  endtask"
  }
' "$netlist" > "$work/netlist/flops.svh" || die "cannot list the netlist flops"

# compile and run
run() {
  kind=$1
  shift
  iverilog -g2012 -o "$work/$kind/sim.vvp" "$@" benches/logic/tb_tap_ctrl.sv \
    "$work/sg13g2_stdcell.v" "$models/sg13g2_udp.v" > "$work/$kind/compile.log" 2>&1 \
    || { cat "$work/$kind/compile.log" >&2; die "$kind bench does not compile"; }
  vvp -n "$work/$kind/sim.vvp" > "$work/$kind/sim.log" 2>&1 \
    || { tail -n 20 "$work/$kind/sim.log" >&2; die "$kind simulation failed"; }
  [ "$(grep -c '^summary failures [0-9]* reset_unknowns [0-9]*$' "$work/$kind/sim.log")" -eq 1 ] \
    || { tail -n 20 "$work/$kind/sim.log" >&2; die "$kind simulation did not finish"; }
}

run rtl rtl/tap_ctrl.sv
run netlist -DNETLIST -I "$work/netlist" "$netlist"

# worst of both
failures=0
unknowns=0
for kind in rtl netlist; do
  grep '^check failed' "$work/$kind/sim.log" | sed "s/^/$kind: /"
  set -- $(sed -n 's/^summary failures \([0-9]*\) reset_unknowns \([0-9]*\)$/\1 \2/p' "$work/$kind/sim.log")
  [ "$1" -gt "$failures" ] && failures=$1
  [ "$2" -gt "$unknowns" ] && unknowns=$2
done

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
