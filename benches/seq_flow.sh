#!/usr/bin/env bash
# ============================================================================
# seq_flow.sh  sequencer through ORFS, prints violations and slack
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
exec "$root/flow/run_flow.sh"
