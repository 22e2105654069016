* ota: OTA gain and integrator loop gain with the sensor load, at three output levels

.include held_loop.inc
.option abstol=1e-15 gmin=1e-15 chgtol=1e-18

* TEST CURRENT INTO OUT
iinject 0 out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Phase 0 samples with the clock low, phase 1 has the clock high and the gates reopened after the decision,
* phase 2 has the clock high and the gates off, the state in which the DAC switches.
foreach phase 0 1 2
foreach state 0 1
  foreach target 0.33 0.6 0.87
    let clockstate = $phase gt 0
    let endstate = $phase eq 1
    let rheld = 1e20 - ($phase eq 2) * (1e20 - 1e12)
    let revaluate = 1e20 - ($phase eq 2) * (1e20 - 1e3)
    alterparam clockstate = $&clockstate
    alterparam endstate = $&endstate
    alterparam rheld = $&rheld
    alterparam revaluate = $&revaluate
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
    let phase = $phase
    wrdata ota-op-{$phase}-{$state}-{$target}.dat v(out) v(elec) v(vref) bitstate target phase v(xcomparator.q) v(xcomparator.qb) v(xcomparator.sample) v(xcomparator.end) v(xcomparator.evalb)

    * VREF alone at 0.1 Hz, which moves both OTA inputs, so that the gain can be freed of the common mode
    alter vref acmag = 1
    ac lin 1 0.1 0.1
    wrdata ota-ref-{$phase}-{$state}-{$target}.dat v(out) v(elec) v(vref)
    alter vref acmag = 0

    * current into ELEC, then into OUT, with VREF quiet; the two give the loop gain at the OTA's output
    alter ifaradaic acmag = 1
    ac dec 20 0.1 1g
    wrdata ota-in-{$phase}-{$state}-{$target}.dat v(out) v(elec) v(vref) i(vfaradaic)
    alter ifaradaic acmag = 0
    alter iinject acmag = 1
    ac dec 20 0.1 1g
    let iinject = 0 * frequency + @iinject[acmag]
    wrdata ota-out-{$phase}-{$state}-{$target}.dat v(out) v(elec) v(vref) iinject
    alter iinject acmag = 0
  end
end
end
.endc
.end
