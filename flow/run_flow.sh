#!/usr/bin/env bash
# ============================================================================
# run_flow.sh  sequencer through the stock ORFS flow, both corners
# ============================================================================
# Prints route_violations, slack_slow_ns and slack_fast_ns. Exits non-zero
# when any step fails or a figure cannot be read.
set -euo pipefail

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
build="${SEQ_FLOW_BUILD:-$root/build/flow}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
platform_dir="$FLOW_HOME/platforms/ihp-sg13g2"

rm -rf "$build"
mkdir -p "$build"

# ----------------------------------------------------------------------------
# Tracks and routing adjustment
# ----------------------------------------------------------------------------
{
    for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
        echo "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
    done
    echo "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
    echo "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
} > "$build/make_tracks.tcl"
cat > "$build/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
flow_log="$build/flow.log"
if ! make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$build" \
        SEQ_ROOT="$root" SEQ_BUILD="$build" \
        NUM_CORES=2 \
        finish > "$flow_log" 2>&1; then
    tail -n 40 "$flow_log" >&2
    echo "run_flow: ORFS failed, log in $flow_log" >&2
    exit 1
fi

results="$build/results/ihp-sg13g2/sequencer/base"
logs="$build/logs/ihp-sg13g2/sequencer/base"
final_odb="$results/6_final.odb"
[ -f "$final_odb" ] || { echo "run_flow: no $final_odb" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------
# The detailed router's last count is the one after its final iteration.
route_violations="$(grep -h 'Number of violations' "$logs"/5_2_route.log | tail -n 1 | sed -E 's/.*= *([0-9]+).*/\1/')"
if ! [[ "$route_violations" =~ ^[0-9]+$ ]]; then
    echo "run_flow: no violation count in 5_2_route.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Sign-off slack, extracted parasitics, one corner per session
# ----------------------------------------------------------------------------
cat > "$build/slack.tcl" <<'TCL'
set corner $::env(SEQ_CORNER)
read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
source $::env(SEQ_PLATFORM)/setRC.tcl
extract_parasitics -ext_model_file $::env(SEQ_PLATFORM)/rcx_patterns.rules
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators
puts [format "corner_slack %s %.4f %.4f" $corner [sta::time_sta_ui $setup] [sta::time_sta_ui $hold]]
foreach pin [get_pins -of_objects [get_nets clk]] {
    if {[get_property $pin direction] == "input"} {
        puts "clk_load [get_full_name $pin] [get_property [get_cells -of_objects $pin] ref_name]"
    }
}
TCL

declare -A slack
for corner in slow fast; do
    if [ "$corner" = slow ]; then lib="$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
    else lib="$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"; fi
    corner_log="$build/slack_$corner.log"
    if ! SEQ_CORNER="$corner" SEQ_ODB="$final_odb" SEQ_LIB="$lib" \
         SEQ_PLATFORM="$platform_dir" SEQ_SDC="$root/flow/constraint.sdc" \
         openroad -no_init -no_splash -threads 1 -exit "$build/slack.tcl" > "$corner_log" 2>&1; then
        tail -n 20 "$corner_log" >&2
        echo "run_flow: timing at $corner failed" >&2
        exit 1
    fi
    line="$(grep '^corner_slack' "$corner_log" | tail -n 1)"
    setup="$(echo "$line" | awk '{print $3}')"
    hold="$(echo "$line" | awk '{print $4}')"
    if ! [[ "$setup" =~ ^-?[0-9.]+$ && "$hold" =~ ^-?[0-9.]+$ ]]; then
        echo "run_flow: no slack read at $corner" >&2
        exit 1
    fi
    # CLK must reach one OR gate and nothing else, ahead of any buffer.
    clk_loads="$(grep -c '^clk_load' "$corner_log" || true)"
    if [ "$clk_loads" != 1 ] || ! grep -q '^clk_load .* sg13g2_or2' "$corner_log"; then
        grep '^clk_load' "$corner_log" >&2 || true
        echo "run_flow: CLK drives more than its clock gate" >&2
        exit 1
    fi
    slack[$corner]="$(awk -v s="$setup" -v h="$hold" 'BEGIN { printf "%.3f", (s < h ? s : h) }')"
    echo "setup_$corner = $setup, hold_$corner = $hold" >&2
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
echo "route_violations = $route_violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
