#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
cells="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
out="$root/build/rtl"
mkdir -p "$out"

# the whole kit library is read, so the top is named to keep its unused cells out of the roots
# iverilog says sorry for every ifnone path in the kit's specify blocks, which it ignores anyway
if ! iverilog -g2012 -s aalf_divider_cosim -o "$out/aalf_divider.vvp" \
    "$root/rtl/aalf_divider_cosim.sv" \
    "$root/rtl/aalf_divider.sv" \
    "$cells/sg13g2_udp.v" \
    "$cells/sg13g2_stdcell.v" 2> "$out/iverilog.log"; then
    cat "$out/iverilog.log" >&2
    exit 1
fi
grep -v 'sorry: ifnone with an edge-sensitive path' "$out/iverilog.log" >&2 || true
