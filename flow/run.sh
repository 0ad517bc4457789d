#!/usr/bin/env bash
# pll_ctrl from SystemVerilog to a routed, filled layout in the stock flow for asap7
# usage: flow/run.sh WORK_DIR [THREADS]
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")
work=${1:?usage: flow/run.sh WORK_DIR [THREADS]}
threads=${2:-2}
: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"

mkdir -p "$work"
work=$(cd "$work" && pwd)
sources=$(cd "$root" && sha256sum rtl/pll_ctrl.sv flow/config.mk flow/pll_ctrl.sdc flow/run.sh)

# one caller builds at a time; the others then find the layout made
exec 9> "$work.lock"
flock 9

# the stock flow does not remake its results when the SDC or this configuration changes, so a
# layout made from other sources is thrown away whole
if [[ -f $work/sources.sha256 && -f $work/results/asap7/pll_ctrl/base/6_final.gds
      && $(< "$work/sources.sha256") == "$sources" ]]; then
  echo "flow: $work holds the layout of these sources"
  exit 0
fi
rm -rf "${work:?}"/*
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$threads" finish
printf '%s\n' "$sources" > "$work/sources.sha256"
