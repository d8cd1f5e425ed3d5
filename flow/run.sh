#!/bin/sh
# rx_digital through the stock OpenROAD flow in $FLOW_HOME; make's targets and variables pass through
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
mkdir -p "$work"

# abc writes its temporary files under TMPDIR
export TMPDIR=/tmp

# Four threads, or fewer on a smaller host. The routed block came out the same with two,
# three and eight, and more than four spend more CPU time than they save. getconf, since
# nproc follows the OMP_NUM_THREADS=1 that CI sets for the benches.
threads=$(getconf _NPROCESSORS_ONLN)
if [ "$threads" -gt 4 ]; then threads=4; fi
exec make -C "${FLOW_HOME:?FLOW_HOME is not set}" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-$threads}" "$@"
