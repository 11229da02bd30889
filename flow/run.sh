#!/usr/bin/env bash
# gs_logic through the stock OpenROAD flow, then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is the flow folder of OpenROAD-flow-scripts}"
python=${PYTHON_EXE:-$(command -v python3)}

# Fresh run folder, never one that holds the sources
case "$root/" in
    "$run"/*) echo "the run folder $run holds the project" >&2; exit 2 ;;
esac
case "$run/" in
    "$root"/build/*) ;;
    "$root"/*) echo "a run folder inside the project goes under build/" >&2; exit 2 ;;
esac
rm -rf "$run"
mkdir -p "$run"
cd "$run"

# One core is enough for the block.
status=0
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$run" \
    GS_ROOT="$root" \
    NUM_CORES=1 \
    PYTHON_EXE="$python" \
    > flow.log 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 30 flow.log >&2
    echo "the flow stopped (exit $status); its log is $run/flow.log" >&2
    exit "$status"
fi

python3 "$root/tools/flowreport.py" "$run"
