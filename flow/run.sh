#!/usr/bin/env bash
# Sequencer through the ORFS flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/orfs
log=$run/flow.log
start=$SECONDS

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools
: "${FLOW_HOME:?must name the ORFS flow folder}"
: "${PDK_ROOT:?must name the PDK folder}"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# Check PyYAML first, because the ORFS scripts need it and make carries on past their import error.
for python in python3 "${PYTHON_EXE:-/usr/bin/python3}"; do
    "$python" -c "import yaml" 2>/dev/null || fail "$python has no PyYAML (pip install pyyaml)"
done

orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

orfs_variable() {
    local line
    line=$("${orfs[@]}" -s "print-$1") || fail "the flow can't print $1"
    [[ $line == "$1: "?* ]] || fail "the flow gives no value for $1"
    echo "${line#"$1: "}"
}

# Run every stage from a clean work folder
rm -rf "$work"
: > "$log"
echo "flow: ORFS run in $work, log in $log"
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! "${orfs[@]}" "$stage" >> "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "$stage failed after $((SECONDS - start)) s"
    fi
done
echo "flow: stages done in $((SECONDS - start)) s"

results=$(orfs_variable RESULTS_DIR)
reports=$(orfs_variable REPORTS_DIR)
logs=$(orfs_variable LOG_DIR)
sdc=$(orfs_variable SEQUENCER_SDC)

# Time each corner in its own session on the flow's OpenRCX extraction
timing=()
for corner in slow fast; do
    libraries=$(orfs_variable "${corner^^}_LIB_FILES")
    echo "flow: timing at the $corner corner with the OpenRCX parasitics of 6_final.spef"
    if ! SEQUENCER_LIBS=$libraries SEQUENCER_ODB=$results/6_final.odb \
         SEQUENCER_SPEF=$results/6_final.spef SEQUENCER_SDC=$sdc \
         openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" \
         > "$run/timing_$corner.log" 2>&1; then
        tail -n 20 "$run/timing_$corner.log" >&2
        fail "timing at the $corner corner failed"
    fi
    timing+=(--timing "$corner=$run/timing_$corner.log")
done

# Read the figures
python3 "$root/flow/figures.py" --metrics "$logs/5_2_route.json" \
    --drc "$reports/5_route_drc.rpt" "${timing[@]}"
echo "flow: finished in $((SECONDS - start)) s"
