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

# R2: channel from the other latch state; the count is compared with the CI run by hand
for corner in tt ss; do
  signoff sim signoff/channel.toml channel --corner "$corner" --at start_bit=1 \
    > "build/review/channel_start_bit_1_$corner.log" 2>&1
  head -n 1 "build/review/channel_start_bit_1_$corner.log"
  grep -q "ones=" "build/review/channel_start_bit_1_$corner.log" || failed=1
done

# R10: the p-wells of the sink and of the OTA's NMOS devices on their own sources, to show what each
# would inject from the substrate without the deep n-well
copy_project bulk_split
(
  cd build/review/bulk_split
  awk '$1 ~ /^X/ && $6 ~ /nfet_01v8$/ && $5 == "VSS" { $5 = "vsub_sink" } { print }' build/xschem/dac.spice > dac.tmp
  awk '$1 ~ /^X/ && $6 ~ /nfet_01v8$/ && $5 == "VSS" { $5 = "vsub_load" } { print }' build/xschem/ota.spice > ota.tmp
  mv dac.tmp build/xschem/dac.spice
  mv ota.tmp build/xschem/ota.spice
  grep -q ' vsub_sink sky130_fd_pr__nfet_01v8' build/xschem/dac.spice
  grep -q ' vsub_load sky130_fd_pr__nfet_01v8' build/xschem/ota.spice
  printf '\n[[bench]]\nname = "bulk_split"\ndeck = "review/bulk_split.sp"\npost = "python3 -m measure.held split"\n' \
    >> signoff/channel.toml
  signoff sim signoff/channel.toml bulk_split --corner ss --schematic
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

# R8: one sink unit over 200 mismatch samples at tt, against the hand estimate of 0.22 %
copy_project sink_unit
(
  cd build/review/sink_unit
  printf '\n[[bench]]\nname = "sink_unit"\ndeck = "review/sink_unit.sp"\n' >> signoff/channel.toml
  printf '\n[[spec]]\nname = "sink_unit_spread"\nfigure = "sink_unit.current_na"\nmax = 0.003\n' >> signoff/channel.toml
  printf 'about = "sigma over mean of one sink unit"\nsamples = 200\nstatistic = "sigma/mean"\n' >> signoff/channel.toml
  signoff sim signoff/channel.toml sink_unit --corner tt -j 2
) > build/review/sink_unit_tt.log 2>&1 || failed=1
grep "sink_unit_spread" build/review/sink_unit_tt.log || failed=1

# R9: the offset bench on five further draws of 30 samples at tt
for seed in 1 2 3 4 5; do
  signoff sim signoff/channel.toml offset --corner tt --seed "$seed" -j 2 --out "build/review/offset_seed_$seed" \
    > "build/review/offset_seed_$seed.log" 2>&1 || failed=1
  echo "seed $seed:"
  grep -E "^row (offset|full_scale_source_spread|full_scale_sink_spread)," "build/review/offset_seed_$seed.log" || failed=1
done

# S2: DAC halves about 9.83 nA (IREF at 97 nA) must miss the headroom row in both windows of the full-scale record
signoff sim signoff/channel.toml full_scale --corner tt --at iref=97e-9 --out build/review/iref_97 \
  > build/review/iref_97_tt.log 2>&1
if grep -q '^row full_scale_headroom, missed' build/review/iref_97_tt.log &&
   [ "$(grep -c '^headroom_na = -' build/review/iref_97/spec/full_scale/tt_iref_9.7e-08/post.log)" = 2 ]; then
  echo "iref_97: the headroom row missed at +10.0 and -10.0 nA, as it must"
else
  echo "iref_97: the headroom row did not miss at both ends with the DAC halves below the input"
  failed=1
fi

exit $failed
