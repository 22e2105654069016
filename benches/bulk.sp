* bulk: bulk-to-input transfer as the ratio of the .ac transfers Vout/Vbulk and Vout/Iin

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
  alterparam acsub = 0
  alterparam acin = 0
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
  wrdata bulk-op-{$state}.dat v(out) v(elec) v(vref) bitstate target v(xcomparator.q) v(xcomparator.qb)
  alterparam acsub = 1
  reset
  ac dec 10 1k 100meg
  wrdata bulk-sub-{$state}.dat v(out)
  alterparam acsub = 0
  alterparam acin = 1
  reset
  ac dec 10 1k 100meg
  wrdata bulk-in-{$state}.dat v(out)
end
.endc
.end
