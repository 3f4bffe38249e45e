#!/usr/bin/env bash
# Benches at the ends of each pin's range, after make all: bash scripts/pin_ranges.sh RUNS [DOC]
# Each line of RUNS is: pin value bench corner [NAME=VALUE ...]. One signoff sim a line, JOBS at a time.
# The table goes to build/pin_ranges/table.md and, with DOC, between the pin range table markers of DOC.
set -euo pipefail
cd "$(dirname "$0")/.."
JOBS=${JOBS:-4}
runs=$1
doc=${2:-}
out=build/pin_ranges
rm -rf $out
mkdir -p $out

run_end() {
  local pin=$1 value=$2 bench=$3 corner=$4
  shift 4
  local name="${pin}_${value}_${bench}_${corner}"
  local args=(--at "$pin=$value")
  local extra=""
  for assignment in "$@"; do
    args+=(--at "$assignment")
    extra="$extra, $assignment"
  done
  signoff sim signoff/column.toml "$bench" --corner "$corner" --samples 0 "${args[@]}" \
    --out "$out/$name" > "$out/$name.log" 2>&1 || true
  local rows unread
  rows=$(grep "^row " "$out/$name.log" | sed -E 's/^row ([^,]*), (met|missed|measured)[^:]*: ([^ ]+ [^ ]*) .*/\1 \2 (\3)/' | paste -sd ';' - | sed 's/;/; /g')
  # a row that is not met, missed or measured (not measured, or a line we cannot read) is a failed run
  unread=$(grep "^row " "$out/$name.log" | grep -cvE '^row [^,]*, (met|missed|measured)[^:]*: [^ ]+ ' || true)
  if [ -z "$rows" ] || [ "$unread" -gt 0 ]; then
    echo "| $pin | $value$extra | $bench | $corner | run failed, see $out/$name.log |"
  else
    echo "| $pin | $value$extra | $bench | $corner | $rows |"
  fi
}
export -f run_end
export out

{
  echo "| pin | value | bench | corner | rows (figure) |"
  echo "|---|---|---|---|---|"
  grep -v '^\s*\(#\|$\)' "$runs" | xargs -P "$JOBS" -L 1 bash -c 'run_end "$@"' _ | sort
} > $out/table.md
bash scripts/doc_table.sh $out/table.md "pin range" scripts/pin_ranges.sh "$doc"
