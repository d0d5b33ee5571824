#!/usr/bin/env bash
# ============================================================================
# seq_bench.sh  self-checking sequencer bench, prints failures
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/seq_bench"
mkdir -p "$out"

# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
iverilog -g2012 -o "$out/sequencer_tb.vvp" \
    "$root/tb/sequencer_tb.sv" "$root/tb/sequencer_model.sv" "$root/rtl/sequencer.sv"

if ! vvp -n "$out/sequencer_tb.vvp" > "$out/sequencer_tb.log" 2>&1; then
    tail -n 40 "$out/sequencer_tb.log" >&2
    echo "seq_bench: simulation failed" >&2
    exit 1
fi
grep '^FAIL' "$out/sequencer_tb.log" | head -n 20 >&2 || true

# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------
failures="$(sed -nE 's/^failures = ([0-9]+)$/\1/p' "$out/sequencer_tb.log" | tail -n 1)"
if [ -z "$failures" ]; then
    echo "seq_bench: no failure count in the log" >&2
    exit 1
fi
echo "failures = $failures"
