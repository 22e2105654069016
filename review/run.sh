#!/usr/bin/env bash
# Review runs kept outside CI. Each copy of the project lives in build/review/NAME.
set -uo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/review
failed=0

copy_project() {
  local name=$1
  rm -rf "build/review/$name"
  mkdir -p "build/review/$name/build"
  git ls-files -z | xargs -0 -I{} cp --parents {} "build/review/$name/"
  cp -r build/xschem "build/review/$name/build/"
}

# R2: channel from the other latch state
for corner in tt ss; do
  signoff sim signoff/channel.toml channel --corner "$corner" --at start_bit=1 \
    > "build/review/channel_start_bit_1_$corner.log" 2>&1 || failed=1
  tail -n 5 "build/review/channel_start_bit_1_$corner.log"
done

# R10: sink and OTA load deep n-wells on their own sources
copy_project bulk_split
(
  cd build/review/bulk_split
  sed -i 's/^XDPS VSUB VDD /XDPS vsub_sink VDD /' build/xschem/dac.spice
  sed -i 's/^XDPS VSUB VDD /XDPS vsub_load VDD /' build/xschem/ota.spice
  grep -q '^XDPS vsub_sink' build/xschem/dac.spice && grep -q '^XDPS vsub_load' build/xschem/ota.spice
  printf '\n[[bench]]\nname = "bulk_split"\ndeck = "review/bulk_split.sp"\npost = "python3 -m measure.held split"\n' \
    >> signoff/channel.toml
  signoff sim signoff/channel.toml bulk_split --corner ss
) > build/review/bulk_split_ss.log 2>&1 || failed=1
tail -n 5 build/review/bulk_split_ss.log

# R1: the faradaic DC left at zero must fail the operating-point check
copy_project no_cancel
(
  cd build/review/no_cancel
  patch -s -p1 < review/no_cancel.patch
  signoff sim signoff/channel.toml bulk --corner tt
) > build/review/no_cancel_tt.log 2>&1
if grep -q "measurement failed: bulk-op-0.dat: OUT" build/review/no_cancel_tt.log; then
  echo "no_cancel: the operating-point check failed, as it must"
else
  echo "no_cancel: the bench did not fail on an uncancelled DAC current"
  failed=1
fi

exit $failed
