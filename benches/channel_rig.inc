* Channel with its supplies, electrode, clock and BIT load, started in regulation

.include ../spice/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND REFERENCES
* The channel's supply carries IREF too, so the power counts it; the bench cells have their own.
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0
vsub vsub 0 0
iref vdd iref {iref}
vref vref_source 0 {vref}
rref vref_source vref 1k

* ELECTRODE
celectrode elec 0 1p

* CLOCK THROUGH A KIT BUFFER
vclock clock_source 0 pulse(0 {vdd} {first_edge} 1n 1n {period/2-1n} {period})
xclockbuffer clock_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_2
.include breakpoints.inc

* BIT LOADED BY A KIT FLIP-FLOP ON THE FALLING EDGE
xclockinverter clk 0 0 vbench vbench clkb sky130_fd_sc_hd__inv_1
xcapture clkb bit 0 0 vbench vbench captured sky130_fd_sc_hd__dfxtp_1

xchannel vdd vss vsub vref elec iref clk bit channel

* START IN REGULATION
.ic v(elec)={vref} v(xchannel.out)={vref}
