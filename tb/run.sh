#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:?give a folder or set SIGNOFF_DIR}}
mkdir -p "$out"

# COMPILE AND RUN
# Figures are printed only once both benches have run to their end, so a
# bench that fails to build or stops early leaves none.
exec 3>&2
TIMEFORMAT='%U %S'
{ time {
  for bench in sasir_ctrl_tb sasir_ctrl_reset; do
    iverilog -g2012 -Wall -o "$out/$bench.vvp" "$root/rtl/sasir_ctrl.sv" "$root/tb/$bench.sv" \
      >"$out/$bench.build.log" 2>&1 || { cat "$out/$bench.build.log" >&3; exit 1; }
    vvp -n "$out/$bench.vvp" >"$out/$bench.log" 2>&1 || { cat "$out/$bench.log" >&3; exit 1; }
  done
}; } 2>"$out/cpu.txt"

# FIGURES
for figure in sasir_ctrl_tb:failures sasir_ctrl_reset:unknown_outputs; do
  log="$out/${figure%%:*}.log"
  if [ "$(grep -c "^${figure#*:} = [0-9]*$" "$log")" != 1 ] || ! grep -q '\$finish called' "$log"; then
    cat "$log" >&2
    echo "tb/run.sh: no single ${figure#*:} figure in $log" >&2
    exit 1
  fi
done
cat "$out/sasir_ctrl_tb.log" "$out/sasir_ctrl_reset.log" | grep -v '\$finish called'
awk '{ printf "cpu_s = %.2f\n", $1 + $2 }' "$out/cpu.txt"
