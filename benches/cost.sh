#!/usr/bin/env bash
# cpu time of one run of each bench at each corner, of the extractions they start from and of the gallery
# usage: bash benches/cost.sh [out-folder]   (from the project's root, after make)
set -euo pipefail
out=${1:-build/cost}
mkdir -p "$out"
table=$out/cost.txt
: > "$table"

timed() {
  local label=$1
  shift
  if ! /usr/bin/time -f "%U %S %e" -o "$out/$label.time" "$@" > "$out/$label.out" 2>&1; then
    echo "cost: $label failed, see $out/$label.out" >&2
    exit 1
  fi
  read -r user system wall < "$out/$label.time"
  printf '%-24s %9.2f %9.2f %9.2f\n' "$label" "$user" "$system" "$wall" >> "$table"
}

timed extract-comparator signoff extract signoff/sar8.toml sar8_comparator
timed extract-core signoff extract signoff/sar8.toml sar8_core
timed extract-adc signoff extract signoff/sar8.toml sar8_adc

for bench in noise offset loop convert; do
  for corner in typical slow_hot fast_cold; do
    timed "$bench-$corner" signoff sim signoff/sar8.toml "$bench" --corner "$corner"
  done
done

timed gallery-build make -B gallery
timed gallery-signoff signoff run signoff/library.toml --only drc,lvs

printf '%-24s %9s %9s %9s\n' run user_s system_s wall_s
cat "$table"
