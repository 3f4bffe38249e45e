#!/usr/bin/env bash
# Puts a generated table between its two marker lines in a document: doc_table.sh TABLE DOC BEGIN END
set -euo pipefail
table=$1 doc=$2 begin=$3 end=$4
grep -qxF "$begin" "$doc" && grep -qxF "$end" "$doc" || { echo "doc_table: $doc has no markers for $table" >&2; exit 1; }
awk -v begin="$begin" -v end="$end" -v table="$table" '
  $0 == begin { print; while ((getline line < table) > 0) print line; skip = 1; next }
  $0 == end { skip = 0 }
  !skip { print }' "$doc" > "$doc.new"
mv "$doc.new" "$doc"
