#!/usr/bin/env bash
# pll_ctrl from SystemVerilog to a routed, filled layout in the stock flow for asap7
# usage: flow/run.sh WORK_DIR [THREADS]
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=${1:?usage: flow/run.sh WORK_DIR [THREADS]}
threads=${2:-1}
: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"

# Every build starts from an empty folder, because the stock flow does not remake its results when
# the SDC or this configuration changes. Only a folder that holds a build of the flow is emptied.
if [[ -e $work && ! -f $work/.flow_work && ! -d $work/logs/asap7/pll_ctrl && -n $(ls -A "$work") ]]; then
  echo "flow: $work is not empty and was not made by flow/run.sh" >&2
  exit 1
fi
rm -rf "$work"
mkdir -p "$work"
touch "$work/.flow_work"
work=$(cd "$work" && pwd)

make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$threads" finish
