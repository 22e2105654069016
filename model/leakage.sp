* leakage: ELEC current held at VREF with both DAC halves switched off

.include ../benches/held_loop.inc
* With both halves off the operating point did not converge at ss with gmin at 1e-15, and does at 1e-14. At ss
* the held currents then scale with gmin, so the figure there is the gmin floor, a bound on the leakage; at ff
* the junctions leak about 1 pA, well above it.
.option abstol=1e-15 gmin=1e-14 chgtol=1e-18

* DAC OFF
* With IREF off the bias start-up aid would pull PSRC down and push NSNK up and turn both halves on, so both
* gate lines are tied to their off rail. What the holding source still carries is the summing node's own leakage.
vsourceoff psrc vdd 0
vsinkoff nsnk vss 0

.control
set wr_singlescale
set wr_vecnames
alter iref dc = 0

foreach state 0 1
  alterparam bitstate = $state
  reset
  op
  let bitstate = $state
  let current = i(vhold)
  wrdata leakage-{$state}.dat current v(elec) v(vref) bitstate v(xcomparator.q) v(xcomparator.qb)
end
.endc
.end
