#!/usr/bin/env bash
# fixed-seed mismatch beyond the sign-off run, then writes mc/results_RANGE.md
# mc/run.sh A runs every sweep of the range; mc/run.sh A offset ripple:tt reruns only those benches,
# or one corner of a bench, and keeps the other runs' logs in build/mc. A run whose log is gone keeps
# its rows from the table before, marked carried, so the table names the commit of each run.
set -euo pipefail
cd "$(dirname "$0")/.."

range=$(echo "${1:?usage: mc/run.sh A|B [bench ...]}" | tr AB ab)
shift
only=" $* "
config=mc/aalf_mc.toml
out=build/mc/$range
cores=${CORES:-$(nproc)}

# bench, corners and samples of each sweep
case "$range" in
  a) sweeps="stability:tt,ss_cold,ff_hot:10 step_settled_a:tt:10 ripple:tt,ff_hot:10 offset:tt,ss_cold,ff_hot:100" ;;
  b) sweeps="step_settled_b:tt:10" ;;
  *) echo "mc: RANGE must be A or B" >&2; exit 2 ;;
esac

all=""
choices=""
for sweep in $sweeps; do
  IFS=: read -r bench corners samples <<< "$sweep"
  choices="$choices $bench"
  for corner in ${corners//,/ }; do
    all="$all ${bench}_$corner"
    choices="$choices $bench:$corner"
  done
done
for choice in $*; do
  [[ "$choices " =~ " $choice " ]] || { echo "mc: no sweep $choice in range $range" >&2; exit 2; }
done

[ "$only" = "  " ] && rm -rf "$out"
mkdir -p "$out"
commit=$(git rev-parse --short HEAD 2>/dev/null || echo "not in git")
# a run on a tree with uncommitted changes to tracked files says so beside its commit
if [ "$commit" != "not in git" ] && ! git diff --quiet HEAD --; then
  commit="$commit-modified"
fi

# the table is written again after every run, so a sweep cut short still leaves what it ran. Each
# writer has its own temporary file, because two sweeps of one range may run side by side.
write_table() {
  local table
  table=$(mktemp "mc/results_$range.md.XXXXXX")
  if python3 tools/rows_table.py "mc/header_$range.md" "$out" $all --config "$config" \
      --carry "mc/results_$range.md" > "$table"; then
    mv "$table" "mc/results_$range.md"
  else
    rm -f "$table"
    return 1
  fi
}

status=0
for sweep in $sweeps; do
  IFS=: read -r bench corners samples <<< "$sweep"
  for corner in ${corners//,/ }; do
    [ "$only" = "  " ] || [[ "$only" =~ " $bench " ]] || [[ "$only" =~ " $bench:$corner " ]] || continue
    run=${bench}_$corner
    rm -rf "$out/$run" "$out/$run.log" "$out/$run.commit"
    signoff sim "$config" "$bench" --corner "$corner" --samples "$samples" -j "$cores" --out "$out/$run" \
      > "$out/$run.log" 2>&1 || status=1
    echo "$commit $(date -u +%Y-%m-%d)" > "$out/$run.commit"
    write_table || status=1
  done
done
exit $status
