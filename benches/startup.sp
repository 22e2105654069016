* startup: supply ramp from 0 V in 10 us with +3.0 nA at the input

.include ../spice/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=10u first_edge=5u ramp=10u
* KLU solves the extracted core's matrix about a quarter faster than the default sparse solver, with the same bits
.option abstol=1e-15 gmin=1e-15 chgtol=1e-18 klu

* RAMPED SUPPLIES AND REFERENCES
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbench vbench 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
vsub vsub 0 0
iref vdd iref pwl(0 0 {ramp} {iref})
vref vref_source 0 pwl(0 0 {ramp} {vref})
rref vref_source vref 1k

* ELECTRODE AND FARADAIC SOURCE
celectrode elec 0 1p
ifaradaic 0 elec 3n

* CLOCK THROUGH A KIT BUFFER
vclock clock_source 0 pulse(0 {vdd} {first_edge} 1n 1n {period/2-1n} {period})
xclockbuffer clock_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_2

* BIT LOADED BY A KIT FLIP-FLOP ON THE FALLING EDGE
xclockinverter clk 0 0 vbench vbench clkb sky130_fd_sc_hd__inv_1
xcapture clkb bit 0 0 vbench vbench captured sky130_fd_sc_hd__dfxtp_1

xchannel vdd vss vsub vref elec iref clk bit channel

* The step is held to 20 ns so that the latch never regenerates inside one step.
.tran 100n 0.85m 0 20n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(bit) v(xchannel.bitb) v(elec) v(vref) v(xchannel.out)
.endc
.end
