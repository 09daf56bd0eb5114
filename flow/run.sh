#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:?give a folder or set SIGNOFF_DIR}}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=2

# STOCK FLOW
# Every folder that the flow writes lies under WORK_HOME, and make runs in
# $out because the final stage also writes into its working folder.
start=$(date +%s)
TIMEFORMAT='%U %S'
if ! { time make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
         WORK_HOME="$out" finish drc >"$out/flow.log" 2>&1; } 2>"$out/cpu.txt"; then
  tail -n 30 "$out/flow.log" >&2
  echo "flow/run.sh: the flow failed, see $out/flow.log" >&2
  exit 1
fi
echo "flow wall time $(( $(date +%s) - start )) s"

# FIGURES
python3 -m sasir.flowreport "$out"
awk '{ printf "cpu_s = %.1f\n", $1 + $2 }' "$out/cpu.txt"
