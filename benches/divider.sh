#!/bin/sh
set -eu

cd "$(dirname "$0")/.."
cells="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
out="${SIGNOFF_DIR:-build/divider}"
mkdir -p "$out"

for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "divider: $tool not found" >&2
        exit 1
    fi
done

# compile and run one testbench, which must print its figure once
run() {
    bench=$1
    figure=$2

    # iverilog says sorry for every ifnone path in the kit's specify blocks, which it ignores anyway
    if ! iverilog -g2012 -s "$bench" -o "$out/$bench.vvp" "rtl/$bench.sv" rtl/aalf_divider.sv \
        "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" 2> "$out/$bench.iverilog.log"; then
        grep -v 'sorry: ifnone' "$out/$bench.iverilog.log" >&2 || true
        echo "divider: $bench does not compile" >&2
        exit 1
    fi

    if ! vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1; then
        cat "$out/$bench.log" >&2
        echo "divider: $bench stopped" >&2
        exit 1
    fi

    lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$out/$bench.log" || true)
    if [ "$lines" != 1 ]; then
        cat "$out/$bench.log" >&2
        echo "divider: $bench printed $lines lines of $figure = N where one is due" >&2
        exit 1
    fi
}

run aalf_divider_tb failures
run aalf_divider_reset_tb reset_unknowns
grep -h '^[a-z_]* = [0-9][0-9]*$' "$out/aalf_divider_tb.log" "$out/aalf_divider_reset_tb.log"
