#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh RUN_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)
mkdir -p "$run/home"
touch "$run/started"

# the tools keep their settings and caches in the run folder, never in HOME or FLOW_HOME;
# two threads at most
cd "$run"
status=0
HOME="$run/home" XDG_CACHE_HOME="$run/home/.cache" PYTHONDONTWRITEBYTECODE=1 \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$run" \
    NUM_CORES=2 finish >"$run/flow.log" 2>&1 || status=$?

written=$(find "$FLOW_HOME" -newer "$run/started" -print -quit)
if [ -n "$written" ]; then
    echo "the flow wrote into FLOW_HOME: $written" >&2
    exit 1
fi
if [ $status -ne 0 ]; then
    tail -n 30 "$run/flow.log" >&2
    echo "the flow stopped with status $status (log: $run/flow.log)" >&2
fi
exit $status
