#!/usr/bin/env bash
# sar_control through the kit's stock OpenROAD flow into build/flow
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$project/build/flow
log=$work/flow.log

if [ ! -f "$flow_home/Makefile" ]; then
  echo "run_flow: no OpenROAD flow at $flow_home" >&2
  exit 1
fi
: "${PDK_ROOT:?run_flow: PDK_ROOT is unset}"
if ! "${PYTHON_EXE:-/usr/bin/python3}" -c "import yaml" 2> /dev/null; then
  echo "run_flow: ${PYTHON_EXE:-/usr/bin/python3} has no PyYAML, which the flow reads its defaults with" >&2
  exit 1
fi

rm -rf "$work"
mkdir -p "$work"

# ORFS runs from our own folder, so that the tools' stray files land there and not in the flow's tree.
# One thread, as the design has about 200 cells.
if ! (cd "$work" && make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$project/flow/config.mk" PROJECT="$project" WORK_HOME="$work" \
        NUM_CORES=1) > "$log" 2>&1; then
  tail -n 40 "$log" >&2
  echo "run_flow: the flow failed, see $log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/sar_control/base
for name in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  if [ ! -s "$results/$name" ]; then
    tail -n 40 "$log" >&2
    echo "run_flow: the flow wrote no $name" >&2
    exit 1
  fi
done

# KLayout drops vias with only a warning when the LEF paths in its .lyt miss, and the cells' own
# geometry must replace their abstracts, so the merge log must be clean.
merge_log=$work/logs/ihp-sg13g2/sar_control/base/6_1_merge.log
if ! grep -q "All LEF cells have matching GDS" "$merge_log" || grep -qi "warning\|error" "$merge_log"; then
  cat "$merge_log" >&2
  echo "run_flow: the GDS merge left cells or vias out" >&2
  exit 1
fi

# what the flow was run on, for the flow bench to compare
(cd "$project" && sha256sum rtl/sar_control.sv flow/*) > "$work/sources.sha256"

if ! RESULTS=$results WORK=$work openroad -no_init -threads 1 -exit "$project/flow/filled_netlist.tcl" \
        > "$work/filled_netlist.log" 2>&1 || [ ! -s "$work/sar_control_filled.v" ]; then
  cat "$work/filled_netlist.log" >&2
  echo "run_flow: no filled netlist written" >&2
  exit 1
fi
