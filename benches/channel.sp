* channel: the loop started in regulation, a step of input current, ones counted over 256 clocks

.param period=10u first_edge=5u start_bit=0 iin=3n clocks=260
* KLU solves the extracted core's matrix about a quarter faster than the default sparse solver, with the same bits
.option abstol=1e-15 gmin=1e-15 chgtol=1e-18 klu

.include channel_rig.inc
.include latch_start.inc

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
