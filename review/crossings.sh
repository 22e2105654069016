#!/usr/bin/env bash
# Each block's shortest bench at the crossings of the ranges, nominal devices, one bench a run.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/review/crossings
mkdir -p "$out"
failed=0

# bias and DAC: offset; OTA and loop: ota; comparator: comparator
for corner in ff_low_supply ss_rc_low ff_rc_high ss_hot tt_cold tt_hot; do
  for bench in offset ota comparator; do
    signoff sim review/crossings.toml "$bench" --corner "$corner" --samples 0 -j 2 --out "$out/$corner-$bench" \
      > "$out/$corner-$bench.log" 2>&1 || failed=1
    grep -E "^row " "$out/$corner-$bench.log" | sed "s/^/$corner $bench: /"
  done
done | tee "$out/summary.txt"

grep -q -E "missed|not measured" "$out/summary.txt" && failed=1
exit $failed
