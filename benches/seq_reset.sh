#!/usr/bin/env bash
# ============================================================================
# seq_reset.sh  sequencer reset test, prints unknown outputs
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/seq_reset"
mkdir -p "$out"

# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
iverilog -g2012 -o "$out/reset_tb.vvp" "$root/tb/reset_tb.sv" "$root/rtl/sequencer.sv"

if ! vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log" 2>&1; then
    tail -n 40 "$out/reset_tb.log" >&2
    echo "seq_reset: simulation failed" >&2
    exit 1
fi
grep '^UNKNOWN' "$out/reset_tb.log" | head -n 20 >&2 || true

# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------
unknown="$(sed -nE 's/^unknown_outputs = ([0-9]+)$/\1/p' "$out/reset_tb.log" | tail -n 1)"
if [ -z "$unknown" ]; then
    echo "seq_reset: no unknown_outputs count in the log" >&2
    exit 1
fi
echo "unknown_outputs = $unknown"
