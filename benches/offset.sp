* offset: zero-input offset, the mean of the ELEC currents with BIT 0 and BIT 1 and ELEC held at VREF

.include held_loop.inc
.option abstol=1e-15 gmin=1e-15 chgtol=1e-18

.control
set wr_singlescale
set wr_vecnames

foreach state 0 1
  alterparam bitstate = $state
  reset
  op
  let bitstate = $state
  let current = i(vhold)
  wrdata offset-{$state}.dat current v(elec) v(vref) bitstate v(xcomparator.q) v(xcomparator.qb)
end
.endc
.end
