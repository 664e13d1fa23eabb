#!/bin/sh
set -eu
[ $# -eq 1 ] || { echo "usage: flow/run.sh WORK_FOLDER"; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log"
  exit 1
}
