#!/usr/bin/env bash
# cpu time of each bench at each corner and over its mismatch samples, of the extractions they start from and of
# the gallery
# usage: bash benches/cost.sh [out-folder] [bench ...]   (from the project's root, after make)
set -euo pipefail
out=${1:-build/cost}
shift || true
benches=${*:-noise offset loop convert}
mkdir -p "$out"
table=$out/cost.txt
: > "$table"

record() {
  local label=$1
  # time writes the exit status above its figures when the command fails
  read -r user system wall < <(tail -n 1 "$out/$label.time")
  printf '%-24s %9.2f %9.2f %9.2f\n' "$label" "$user" "$system" "$wall" >> "$table"
}

timed() {
  local label=$1
  shift
  if ! /usr/bin/time -f "%U %S %e" -o "$out/$label.time" "$@" > "$out/$label.out" 2>&1; then
    echo "cost: $label failed, see $out/$label.out" >&2
    exit 1
  fi
  record "$label"
}

# signoff sim exits 1 when a row is missed, which costs the same; a run counts once the bench printed its figures
timed_sim() {
  local label=$1 bench=$2 corner=$3
  shift 3
  /usr/bin/time -f "%U %S %e" -o "$out/$label.time" signoff sim signoff/sar8.toml "$bench" --corner "$corner" "$@" \
    > "$out/$label.out" 2>&1 || true
  if ! grep -q "^$bench $corner: " "$out/$label.out" || grep -qiE "^\s*(error|signoff error)" "$out/$label.out"; then
    echo "cost: $label printed no figures or an error, see $out/$label.out" >&2
    exit 1
  fi
  record "$label"
}

timed extract-comparator signoff extract signoff/sar8.toml sar8_comparator
timed extract-core signoff extract signoff/sar8.toml sar8_core
timed extract-adc signoff extract signoff/sar8.toml sar8_adc

# one run alone at each corner, then typical with its 40 mismatch samples as signoff runs them, side by side
for bench in $benches; do
  for corner in typical slow_hot fast_cold; do
    timed_sim "$bench-$corner" "$bench" "$corner" --samples 0
  done
  timed_sim "$bench-typical-samples" "$bench" typical
done

timed gallery-build make -B gallery
timed gallery-signoff signoff run signoff/library.toml --only drc,lvs

printf '%-24s %9s %9s %9s\n' run user_s system_s wall_s
cat "$table"
