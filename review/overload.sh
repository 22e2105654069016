#!/usr/bin/env bash
# The overload bench at its three corners, one core each, side by side.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/review/overload
mkdir -p "$out"
corners=(ss ff ss_cap_low)

for corner in "${corners[@]}"; do
  signoff sim review/overload.toml overload --corner "$corner" -j 1 --out "$out/$corner" \
    > "$out/$corner.log" 2>&1 &
done
wait

# signoff's line for each run holds its figures, or why the run gave none
for corner in "${corners[@]}"; do
  grep -E "^overload $corner( |:)" "$out/$corner.log" || echo "overload $corner: no result in $out/$corner.log"
done | tee "$out/summary.txt"

# a corner without a recovery figure either never regained regulation or did not run
[ "$(grep -c "recovery_clocks=" "$out/summary.txt")" -eq "${#corners[@]}" ]
