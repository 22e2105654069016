* overload: the loop driven past full scale from regulation, then returned to +3.0 nA

.include ../spice/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* after=180 covers a recovery of up to 116 clocks and the 64 regulated clocks that the settling check asks for
* after it. Charge balance gives about 50: ELEC falls from its clamp near VDD under the 7.1 nA net sink current
* on Celec and Cint, and OUT then climbs back from VSS into its window.
.param period=10u first_edge=5u start_bit=0 iover=12n iin=3n hold=300 after=180 ramp=1u
.param back={first_edge+hold*period}
* KLU solves the extracted core's matrix about a quarter faster than the default sparse solver, with the same bits
.option abstol=1e-15 gmin=1e-15 chgtol=1e-18 klu

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0
vsub vsub 0 0
iref vdd iref {iref}
vref vref_source 0 {vref}
rref vref_source vref 1k

* ELECTRODE AND FARADAIC SOURCE
* The overload current holds from the start to the rising edge of clock hold, then ramps back to iin.
celectrode elec 0 1p
ifaradaic 0 faradaic pwl(0 {iover} {back} {iover} {back+ramp} {iin})
vfaradaic faradaic elec 0

* CLOCK THROUGH A KIT BUFFER
vclock clock_source 0 pulse(0 {vdd} {first_edge} 1n 1n {period/2-1n} {period})
xclockbuffer clock_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_2

* BIT LOADED BY A KIT FLIP-FLOP ON THE FALLING EDGE
xclockinverter clk 0 0 vbench vbench clkb sky130_fd_sc_hd__inv_1
xcapture clkb bit 0 0 vbench vbench captured sky130_fd_sc_hd__dfxtp_1

xchannel vdd vss vsub vref elec iref clk bit channel

* START IN REGULATION
.ic v(elec)={vref} v(xchannel.out)={vref}
+ v(xchannel.xcomparator.q)={start_bit*vdd} v(xchannel.xcomparator.qb)={(1-start_bit)*vdd}

* The latch regenerates 10 to 60 ns after each rising edge, so the step is held to 20 ns as in the channel.
.tran 100n {first_edge+(hold+after)*period+1u} 0 20n

.control
set wr_singlescale
set wr_vecnames
run
wrdata overload.dat v(bit) v(xchannel.bitb) v(elec) v(vref) v(xchannel.out) i(vfaradaic)
.endc
.end
