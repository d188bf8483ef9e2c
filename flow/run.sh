#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# HOOKS
mkdir -p "$work/hooks"

# The platform's tracks miss the cells' grid, so Metal1 to Metal5 take the cells' pitches.
cat > "$work/hooks/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL

cat > "$work/hooks/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# The port budgets count from the built tree, so the SDC is read again before the repair
# that the clock tree step was told to skip.
cat > "$work/hooks/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(TRIM_CTRL_SDC)
repair_timing_helper
if { [catch { detailed_placement } message] } {
  error "detailed placement after the post-tree repair failed: $message"
}
check_placement -verbose
TCL

# FLOW
make -C "$flow_home" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  finish
