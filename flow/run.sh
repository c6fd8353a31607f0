#!/bin/sh
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
case $work in
  /*) ;;
  *) work=$root/$work ;;
esac
results=$work/results/ihp-sg13g2/aalf_divider/base
logs=$work/logs/ihp-sg13g2/aalf_divider/base
reports=$work/reports/ihp-sg13g2/aalf_divider/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# yosys-abc hangs with TERM unset or dumb and a long TMPDIR
export TMPDIR=/tmp
if [ "${TERM:-dumb}" = dumb ]; then
  export TERM=xterm
fi
export NUM_CORES=${NUM_CORES:-2}
export OR_SEED=1
export PDK=ihp-sg13g2

# rtl to gds
mkdir -p "$work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the stock flow failed, see $work/flow.log"
fi

# violations after detailed routing, the log's last count against the report's entries
violations=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.log"
[ -f "$reports/5_route_drc.rpt" ] || fail "no $reports/5_route_drc.rpt"
listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
[ "$listed" -eq "$violations" ] || fail "the log counts $violations violations and the report lists $listed"
echo "route_violations = $violations"

# slack with one corner's Liberty at a time, and the area
export FLOW_RESULTS=$results
for corner in slow fast; do
  FLOW_CORNER=$corner openroad -exit -no_init -no_splash -threads 1 flow/slack.tcl >"$work/slack_$corner.log" 2>&1 ||
    fail "the slack script failed at the $corner corner, see $work/slack_$corner.log"
  [ "$(grep -cE "^(setup|hold|slack)_${corner}_ns = -?[0-9.]+$" "$work/slack_$corner.log")" -eq 3 ] ||
    fail "no slack in $work/slack_$corner.log"
  grep -E "^(setup|hold|slack)_${corner}_ns = " "$work/slack_$corner.log"
done
openroad -exit -no_init -no_splash -threads 1 flow/area.tcl >"$work/area.log" 2>&1 || fail "the area script failed, see $work/area.log"
[ "$(grep -cE "^(die_area_um2|core_area_um2|cell_area_um2|instances) = [0-9.]+$" "$work/area.log")" -eq 4 ] ||
  fail "no area in $work/area.log"
grep -E "^(die_area_um2|core_area_um2|cell_area_um2|instances) = " "$work/area.log"
