#!/usr/bin/env bash
# Trim search testbench, reset test and sweep of CAL_EN's phase, in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic_bench: missing tool $tool" >&2; exit 1; }
done

iverilog -g2012 -Wall -o "$work/cal_sar_tb.vvp" verif/cal_sar_tb.sv rtl/cal_sar.sv
if ! vvp -n "$work/cal_sar_tb.vvp" +model_cases=tests/cases/cal_sar_model_draws.txt >"$work/cal_sar_tb.log" 2>&1; then
  tail -n 20 "$work/cal_sar_tb.log" >&2
  echo "logic_bench: the simulation failed" >&2
  exit 1
fi

# Figures only from a bench that ran to its end
if ! grep -q "^bench complete$" "$work/cal_sar_tb.log"; then
  tail -n 20 "$work/cal_sar_tb.log" >&2
  echo "logic_bench: the bench stopped early" >&2
  exit 1
fi
grep "^FAIL\|^UNKNOWN" "$work/cal_sar_tb.log" >&2 || true
# counts, then the worst enable-to-done times (us) of the phase sweep in each line timing, with RST_N
# released long before CAL_EN and with RST_N rising with it
for figure in failures unknown_outputs cal_worst_cds_us cal_worst_cms_us cal_worst_cds_reset_us cal_worst_cms_reset_us; do
  line=$(grep -E "^$figure = [0-9]+(\.[0-9]+)?$" "$work/cal_sar_tb.log" || true)
  if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
    echo "logic_bench: no single $figure figure in the log" >&2
    exit 1
  fi
  echo "$line"
done
