* full_scale: the channel at both ends of the range, one window of settling and counted clocks each

.param period=10u first_edge=5u start_bit=0 settle=4 count=64
.param iin1=10n iin2=-10n
.param window={(settle+count)*period}
* KLU solves the extracted core's matrix about a quarter faster than the default sparse solver, with the same bits
.option abstol=1e-15 gmin=1e-15 chgtol=1e-18 klu

.include channel_rig.inc
.include latch_start.inc

* STEPPED FARADAIC SOURCE
* The second input ramps in over 1 us from the falling edge of its window's first clock, so the settling
* clocks after that one are judged with the counted ones. vfaradaic records the input.
ifaradaic 0 faradaic pwl(0 {iin1} {window+first_edge+period/2} {iin1} {window+first_edge+period/2+1u} {iin2})
vfaradaic faradaic elec 0

.tran 100n {first_edge+2*window+1u} 0 500n

.control
set wr_singlescale
set wr_vecnames
run
wrdata channel.dat v(bit) v(xchannel.bitb) v(elec) v(vref) v(xchannel.out) i(vfaradaic)
.endc
.end
