#!/usr/bin/env bash
# fixed-seed mismatch beyond the sign-off run, then writes mc/results_RANGE.md
set -euo pipefail
cd "$(dirname "$0")/.."

range=$(echo "${1:?usage: mc/run.sh A|B}" | tr AB ab)
config=mc/aalf_mc.toml
out=build/mc/$range
cores=${CORES:-$(nproc)}

# bench, corners and samples of each sweep
case "$range" in
  a) sweeps="stability:tt,ss_cold,ff_hot:10 step_settled_a:tt:10 ripple:tt,ff_hot:10 offset:tt,ss_cold,ff_hot:100" ;;
  b) sweeps="step_settled_b:tt:10" ;;
  *) echo "mc: RANGE must be A or B" >&2; exit 2 ;;
esac

commit=$(git rev-parse --short HEAD 2>/dev/null || echo "not in git")
rm -rf "$out"
mkdir -p "$out"
status=0
runs=""
remaining=""
for sweep in $sweeps; do
  IFS=: read -r bench corners samples <<< "$sweep"
  for corner in ${corners//,/ }; do
    remaining="$remaining ${bench}_$corner"
  done
done

# the table is written again after every run, so a sweep cut short still leaves what it ran
for sweep in $sweeps; do
  IFS=: read -r bench corners samples <<< "$sweep"
  for corner in ${corners//,/ }; do
    run=${bench}_$corner
    signoff sim "$config" "$bench" --corner "$corner" --samples "$samples" -j "$cores" --out "$out/$run" \
      > "$out/$run.log" 2>&1 || status=1
    runs="$runs $run"
    remaining=$(echo "$remaining" | sed "s/ $run\b//")
    python3 tools/rows_table.py "mc/header_$range.md" "$out" $runs > "mc/results_$range.md"
    printf '\nRun on commit %s, %s.\n' "$commit" "$(date -u +%Y-%m-%d)" >> "mc/results_$range.md"
    if [ -n "${remaining// /}" ]; then
      printf '\nNot run yet:%s\n' "$remaining" >> "mc/results_$range.md"
    fi
  done
done
exit $status
