#!/bin/sh
set -eu

if [ $# -gt 1 ]; then
  echo "usage: sh flow/run.sh [WORK_DIR]" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PDK=ihp-sg13g2
export FLOW_HOME PDK_ROOT PDK

die() {
  echo "flow: $*" >&2
  exit 1
}

[ -f "$FLOW_HOME/Makefile" ] || die "no ORFS Makefile in $FLOW_HOME"
command -v openroad > /dev/null || die "openroad is not on the path"
command -v yosys > /dev/null || die "yosys is not on the path"

# under signoff the run goes into the bench's own folder
work=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}}
work=${work:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
case $work in
  "$FLOW_HOME"*) die "the work folder must lie outside $FLOW_HOME" ;;
esac

# a fresh run each time
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# the flow's scratch files land in the work folder too
cd "$work"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-1}" finish > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log" >&2; die "the flow failed, see $work/flow.log"; }
echo "flow took $(( $(date +%s) - start )) s"

logs=$work/logs/ihp-sg13g2/tap_ctrl/base
reports=$work/reports/ihp-sg13g2/tap_ctrl/base
results=$work/results/ihp-sg13g2/tap_ctrl/base

# break-before-make cells as instantiated in the RTL
for stage in 0 1 2 3; do
  grep -q "^ *sg13g2_dlygate4sd3_1 \\\\delay\\[$stage\\]\\.stage " "$results/6_final.v" \
    || die "delay[$stage].stage is missing from 6_final.v"
done
grep -q "^ *sg13g2_and3_1 make_gate " "$results/6_final.v" || die "make_gate is missing from 6_final.v"
for channel in 0 1 2 3 4 5 6 7; do
  for path in a b; do
    grep -q "^ *sg13g2_and2_1 \\\\select_$path\\[$channel\\]\\.gate " "$results/6_final.v" \
      || die "select_$path[$channel].gate is missing from 6_final.v"
  done
done
for attenuator in 0 1; do
  grep -q "^ *sg13g2_and2_1 \\\\attenuator\\[$attenuator\\]\\.gate " "$results/6_final.v" \
    || die "attenuator[$attenuator].gate is missing from 6_final.v"
done

python3 "$root/flow/figures.py" "$reports/6_corner_slack.rpt" "$logs/5_2_route.json" \
  "$reports/5_route_drc.rpt"
