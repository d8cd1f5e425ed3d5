#!/bin/sh
# rx_digital through the stock OpenROAD flow in $FLOW_HOME; make's targets and variables pass through
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
mkdir -p "$work"

# abc writes its temporary files under TMPDIR
export TMPDIR=/tmp

# thread count and seed are in the config
exec make -C "${FLOW_HOME:?FLOW_HOME is not set}" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
