* bulk_tone: bulk-to-input transfer from 1 MHz tones on the substrate and at the input

.include held_loop.inc
.option abstol=1e-15 gmin=1e-15 chgtol=1e-18

.control
set wr_singlescale
set wr_vecnames

foreach state 0 1
  alterparam bitstate = $state
  alterparam rhold = 1
  alterparam rbench = 1e20
  alterparam ifar = 0
  alterparam asub = 0
  alterparam ain = 0
  reset
  op
  let drive = -i(vhold)
  alterparam ifar = $&drive
  alterparam rhold = 1e20
  alterparam rbench = 100e9
  reset
  op
  let bitstate = $state
  let target = 0.6
  wrdata tone-op-{$state}.dat v(out) v(elec) v(vref) bitstate target v(xcomparator.q) v(xcomparator.qb)
  * 10 mV on the substrate, then 1 nA at the input
  alterparam asub = 10m
  reset
  tran 1n 12u 0 1n
  wrdata tone-sub-{$state}.dat v(out) v(vsub)
  alterparam asub = 0
  alterparam ain = 1n
  reset
  tran 1n 12u 0 1n
  wrdata tone-in-{$state}.dat v(out) i(vfaradaic)
end
.endc
.end
