* bulk_split: bulk-to-input transfer with the p-wells of the sink and of the OTA on their own sources

.include ../benches/held_loop.inc
.option abstol=1e-15 gmin=1e-15 chgtol=1e-18
.global vsub_sink vsub_load
.param acsink=0 acload=0

* the p-wells stay on the quiet ground for DC and carry only the ac test signal
vsubsink vsub_sink 0 dc 0 ac {acsink}
vsubload vsub_load 0 dc 0 ac {acload}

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
  alterparam acsink = 0
  alterparam acload = 0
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
  wrdata bulk-op-{$state}.dat v(out) v(elec) v(vref) bitstate target
  alterparam acin = 1
  reset
  ac dec 10 1k 100meg
  wrdata bulk-in-{$state}.dat v(out)
  alterparam acin = 0
  alterparam acsub = 1
  reset
  ac dec 10 1k 100meg
  wrdata split-substrate-{$state}.dat v(out)
  alterparam acsub = 0
  alterparam acsink = 1
  reset
  ac dec 10 1k 100meg
  wrdata split-sink-{$state}.dat v(out)
  alterparam acsink = 0
  alterparam acload = 1
  reset
  ac dec 10 1k 100meg
  wrdata split-load-{$state}.dat v(out)
end
.endc
.end
