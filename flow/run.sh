#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:?give a work folder}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
export TMPDIR=/tmp

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }
# A parent make's job server would run the flow's steps out of order, so the flow runs serially.
unset MAKEFLAGS MFLAGS MAKELEVEL
flow=(make -j 1 -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
  SYNTH_NETLIST_FILES="$work/synth/ragtrack_ctrl.v")

# FLOW, KLAYOUT DRC AND SLACK AT EACH CORNER
# The flow writes into the folder it runs in, so it runs inside WORK.
step() {
  if ! "${flow[@]}" "$@" >> flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow: make $1 failed, log in $work/flow.log" >&2
    exit 1
  fi
}
# SYNTHESIS
(cd "$root" && SYNTH_DIR="$work/synth" yosys -q -c scripts/synth.tcl) || { echo "flow: synthesis failed" >&2; exit 1; }

cd "$work"
step finish
step drc
step run RUN_SCRIPT="$root/flow/report.tcl"

# CPU TIME
times > cpu_times.txt
awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2] } }
  END { printf "flow CPU time: %.0f s\n", total }' cpu_times.txt
