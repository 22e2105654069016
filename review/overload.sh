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

for corner in "${corners[@]}"; do
  figures=$(grep -E "^(overload_na|return_na|elec_peak_mv|elec_peak_after_mv|recovery_clocks) = " -r "$out/$corner" \
    --include post.log -h | tr '\n' ' ')
  echo "$corner: ${figures:-no figures}"
done | tee "$out/summary.txt"

# a corner without a recovery figure either never regained regulation or did not run
! grep -v -q "recovery_clocks = " "$out/summary.txt"
