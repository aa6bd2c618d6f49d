#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Yosys's abc hangs where TMPDIR is long.
export TMPDIR=/tmp
export NUM_CORES=2

# ORFS does not track its configuration, so every run starts clean.
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"

# ORFS's makefile is not safe under -j, so a jobserver from a calling make
# must not reach it.
if ! /usr/bin/time -f 'wall %e s, user %U s, system %S s, %P of one core' -o "$work/flow_time.txt" \
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -j1 -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi
echo "flow: $(cat "$work/flow_time.txt")"
