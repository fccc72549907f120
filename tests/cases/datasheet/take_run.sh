#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# take_run.sh: copies a sign-off run's datasheet inputs into runs/
# ---------------------------------------------------------------------------
# Run from the project's root after every configuration's `signoff run` (make signoff-all): it copies what
# doc/datasheet.py reads from build/signoff/ into tests/cases/datasheet/runs/, and nothing else.
set -euo pipefail

from=build/signoff
to=tests/cases/datasheet/runs
configs="aalca aalca_fd aalca_schematic aalca_fd_schematic aalca_ota aalca_comp aalca_bias aalca_fb aalca_fd_ota aalca_cmfb aalca_cell aalca_fd_cell"

rm -rf "$to"
for config in $configs; do
  for file in report.json spec/table.md spec/values.csv; do
    [ -f "$from/$config/$file" ] || { echo "take_run.sh: $from/$config/$file is missing" >&2; exit 1; }
    mkdir -p "$(dirname "$to/$config/$file")"
    cp "$from/$config/$file" "$to/$config/$file"
  done
done

# the logs that the datasheet reads figures from
for pattern in "aalca/spec/model/*_fast_1/command.log" "aalca/spec/mode/*/post.log" \
               "aalca/spec/hold/*_fast_0/run.log" "aalca_fd/spec/model_fd/*_fast_1/command.log"; do
  for file in $from/$pattern; do
    [ -f "$file" ] || { echo "take_run.sh: no $from/$pattern" >&2; exit 1; }
    mkdir -p "$(dirname "$to/${file#$from/}")"
    cp "$file" "$to/${file#$from/}"
  done
done
echo "take_run.sh: copied the run of $(date -u +%F) into $to"
