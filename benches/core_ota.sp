* core_ota: loop gain of the drawn integrator core with the sensor load, at three output levels

.include held_loop.inc
.option abstol=1e-15 gmin=1e-15 chgtol=1e-18

.control
set wr_singlescale
set wr_vecnames
alterparam acref = 1

foreach state 0 1
  foreach target 0.33 0.6 0.87
    alterparam bitstate = $state
    alterparam rhold = 1
    alterparam rbench = 1e20
    alterparam ifar = 0
    reset
    op
    let drive = -i(vhold) + (v(vref) - $target) / 100e9
    alterparam ifar = $&drive
    alterparam rhold = 1e20
    alterparam rbench = 100e9
    reset
    op
    let bitstate = $state
    let target = $target
    wrdata ota-op-{$state}-{$target}.dat v(out) v(elec) v(vref) bitstate target
    ac dec 20 0.1 1g
    wrdata ota-ac-{$state}-{$target}.dat v(out) v(elec) v(vref)
  end
end
.endc
.end
