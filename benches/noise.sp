* noise: input-referred current noise from 1 to 12 Hz, .noise estimate with the DAC on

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
  wrdata noise-op-{$state}.dat v(out) v(elec) v(vref) bitstate target v(xcomparator.q) v(xcomparator.qb)
  noise v(out) ifaradaic dec 50 1 20
  * the spectra are the plot before the integrated noise
  setplot previous
  wrdata noise-density-{$state}.dat inoise_spectrum
end
.endc
.end
