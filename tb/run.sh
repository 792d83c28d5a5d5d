#!/bin/sh
# ------------------------------------------------------------------
# run.sh: sequencer bench (Verilator) and reset test (Icarus)
# ------------------------------------------------------------------

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}

VERILATOR=${VERILATOR:-verilator}
IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}

die() {
    echo "run.sh: $*" >&2
    exit 1
}

# figure line that must appear exactly once in a log
figure() {
    count=$(grep -c "^$1 = [0-9][0-9]*\$" "$2")
    [ "$count" = 1 ] || die "$2 has $count lines '$1 = N'"
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2"
}

# ------------------------------------------------------------------
# Work folder, tools and sources
# ------------------------------------------------------------------

[ -n "$work" ] || die "give a work folder or set SIGNOFF_DIR"
mkdir -p "$work" || die "can't create $work"
work=$(cd "$work" && pwd)

for tool in "$VERILATOR" "$IVERILOG" "$VVP"; do
    command -v "$tool" > /dev/null 2>&1 || die "missing tool $tool"
done

rtl=$root/rtl/sequencer.sv
model=$root/model/cmut_rx_model.sv
bench=$root/tb/sequencer_tb.sv
reset_bench=$root/tb/sequencer_reset_tb.v
for source in "$rtl" "$model" "$bench" "$reset_bench"; do
    [ -f "$source" ] || die "missing source $source"
done

# ------------------------------------------------------------------
# Self-checking bench
# ------------------------------------------------------------------

rm -rf "$work/verilator"
"$VERILATOR" --binary --timing --timescale 1ns/1ps -Wno-fatal -j 2 \
    --top-module sequencer_tb --Mdir "$work/verilator" -o sequencer_tb "$rtl" "$model" "$bench" \
    > "$work/verilator_build.log" 2>&1 \
    || { tail -n 40 "$work/verilator_build.log" >&2; die "Verilator build failed"; }
[ -x "$work/verilator/sequencer_tb" ] || die "Verilator wrote no bench binary"

"$work/verilator/sequencer_tb" > "$work/sequencer_tb.log" 2>&1 \
    || { tail -n 40 "$work/sequencer_tb.log" >&2; die "sequencer bench exited with an error"; }
grep '^FAIL ' "$work/sequencer_tb.log" | head -n 100 >&2
failures=$(figure failures "$work/sequencer_tb.log") || exit 1

# ------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------

"$IVERILOG" -g2012 -o "$work/sequencer_reset_tb.vvp" "$rtl" "$reset_bench" \
    > "$work/iverilog_build.log" 2>&1 \
    || { tail -n 40 "$work/iverilog_build.log" >&2; die "Icarus build failed"; }

"$VVP" -n "$work/sequencer_reset_tb.vvp" > "$work/sequencer_reset_tb.log" 2>&1 \
    || { tail -n 40 "$work/sequencer_reset_tb.log" >&2; die "reset test exited with an error"; }
grep '^FAIL ' "$work/sequencer_reset_tb.log" | head -n 100 >&2
unknown_outputs=$(figure unknown_outputs "$work/sequencer_reset_tb.log") || exit 1
reset_errors=$(figure reset_errors "$work/sequencer_reset_tb.log") || exit 1

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
echo "reset_errors = $reset_errors"

# No row reads reset_errors (known but wrong outputs, or no sequence after
# the reset), so it fails the bench through the exit status.
[ "$reset_errors" = 0 ] || die "reset test found $reset_errors errors"
exit 0
