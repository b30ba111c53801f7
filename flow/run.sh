#!/usr/bin/env bash
# flow/run.sh [WORK]: chop_seq through the kit's stock OpenROAD flow (synthesis to the routed,
# filled final result), into WORK (default build/flow; never into the flow's own tree).
# Results: WORK/results/ihp-sg13g2/chop_seq/base/ (1_2_yosys.v, 6_final.odb, 6_final.v, ...),
# reports and logs beside them.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
target=${FLOW_TARGET:-finish}
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$target"
