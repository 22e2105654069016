* integrator: OTA gain, integrating capacitance and tracking level of the held loop, OUT at VREF

.include ../benches/held_loop.inc
.option abstol=1e-15 gmin=1e-15 chgtol=1e-18

.control
set wr_singlescale
set wr_vecnames
alterparam acin = 1

foreach state 0 1
  alterparam bitstate = $state
  alterparam rhold = 1
  alterparam rbench = 1e20
  alterparam ifar = 0
  reset
  op
  let drive = -i(vhold)
  alterparam ifar = $&drive
  alterparam rhold = 1e20
  alterparam rbench = 100e9
  reset
  op
  let bitstate = $state
  let target = v(vref)
  wrdata integrator-op-{$state}.dat v(out) v(elec) v(vref) bitstate target v(xcomparator.q) v(xcomparator.qb)

  * 0.1 Hz for the DC gain, 10 Hz for the capacitance, both far below the OTA's open-loop pole
  ac lin 1 0.1 0.1
  wrdata integrator-gain-{$state}.dat v(out) v(elec) v(vref)
  ac lin 1 10 10
  wrdata integrator-cap-{$state}.dat v(out) v(elec) v(vref)

  * 100 kHz lies above the OTA's open-loop pole and far below its unity-gain frequency, where the real part of
  * OUT per ampere is the level that a steady current through Cint leaves on OUT
  ac lin 1 100k 100k
  wrdata integrator-track-{$state}.dat v(out) v(elec) v(vref)
end
.endc
.end
