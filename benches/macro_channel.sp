* macro_channel: the drawn channel macro started in regulation at +3.0 nA, ones counted over 256 clocks

.param period=10u first_edge=5u iin=3n clocks=260
* KLU solves the extracted matrix about a quarter faster than the default sparse solver, with the same bits
.option abstol=1e-15 gmin=1e-15 chgtol=1e-18 klu

.include channel_rig.inc

* LATCH START
* The extracted macro is flat, so its latch nodes carry the flattened names; BIT starts low.
.ic v(xchannel.xcomparator_q)=0 v(xchannel.xcomparator_qb)={vdd}

* FARADAIC SOURCE
ifaradaic 0 elec {iin}

.tran 100n {first_edge+clocks*period+1u} 0 500n

.control
set wr_singlescale
set wr_vecnames
run
wrdata channel.dat v(bit) v(xchannel.bitb) v(elec) v(vref) v(xchannel.out) i(vdd)
.endc
.end
