#!/usr/bin/env bash
# Typical-corner read of the whole column
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/read
log=build/read.log
rm -rf "$out" "$log"
mkdir -p build

signoff sim signoff/column.toml read --corner tt --samples 0 --out "$out" >"$log" 2>&1 &
pid=$!

# progress every 30 s while ngspice runs
start=$SECONDS
ticks=0
while kill -0 "$pid" 2>/dev/null; do
  sleep 1
  ticks=$((ticks + 1))
  if [ $((ticks % 30)) -eq 0 ]; then
    echo "read: running at tt, $((SECONDS - start)) s so far"
  fi
done
wait "$pid"
status=$?
cat "$log"

# signoff sim exits non-zero when a row misses, so only a missing figure line means the read did not run
if ! grep -q "^read tt: .*charge_err_pct=" "$log"; then
  echo "read: the simulation did not finish (signoff sim exit $status); see $log" >&2
  exit 1
fi
# signoff labels every row "on the schematic"; its cells file says which netlist each block ran
cells="$out/spec/read/tt/cells.spice"
echo
if [ -s "$cells" ]; then
  echo "read: netlists that ran, from $cells"
  grep -E '^\* [a-z][a-z0-9_]*(, extracted by the project)?$' "$cells" | grep -v '^\* sky130_' |
    awk '{ name = $2; sub(/,$/, "", name) } /extracted/ { kind[name] = "extracted layout" } !(name in kind) { kind[name] = "schematic" }
         !(name in seen) { seen[name] = 1; order[++n] = name } END { for (i = 1; i <= n; i++) printf "  %-10s %s\n", order[i], kind[order[i]] }'
else
  echo "read: $cells is missing, so which netlists ran is not known" >&2
  exit 1
fi

missed=$(grep "^row .*, missed" "$log" | sed 's/^row \([^,]*\),.*/\1/' | paste -sd ' ' -)
echo
if [ -n "$missed" ]; then
  echo "read: done in $((SECONDS - start)) s. Rows missed at tt: $missed (listed with reasons in signoff/pending)"
else
  echo "read: done in $((SECONDS - start)) s. Every row of the read bench is met at tt"
fi
exit 0
