#!/usr/bin/env bash
# runs each block's shortest bench once at every crossing, then writes crossings/results.md
set -euo pipefail
cd "$(dirname "$0")/.."

config=crossings/aalf_crossings.toml
benches="phases stability settle saturation swing noise startup"
crossings="ss_cold ss_cold_high ss_cold_bcs ff_hot_low ff_hot_wcs"
out=build/crossings
cores=${CORES:-$(nproc)}

rm -rf "$out"
mkdir -p "$out"
status=0
for crossing in $crossings; do
  signoff sim "$config" $benches --corner "$crossing" -j "$cores" --out "$out/$crossing" \
    > "$out/$crossing.log" 2>&1 || status=1
done
python3 tools/rows_table.py crossings/header.md "$out" $crossings > crossings/results.md
printf '\nRun on commit %s, %s.\n' "$(git rev-parse --short HEAD 2>/dev/null || echo 'not in git')" \
  "$(date -u +%Y-%m-%d)" >> crossings/results.md
exit $status
