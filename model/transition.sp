* transition: charge into ELEC per BIT edge, with ELEC held beside VREF and the comparator deciding a driven input

.include ../spice/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=10u first_edge=2u clocks=14 hold_offset=5m overdrive=50m threshold=0
.option abstol=1e-15 gmin=1e-15 chgtol=1e-18

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0
vsub vsub 0 0
iref vdd iref {iref}
vref vref_source 0 {vref}
rref vref_source vref 1k

* ELECTRODE HELD BESIDE VREF
* The OTA's own offset would hold ELEC away from VREF, so the DAC's steered halves see ELEC and the dump
* at different levels. The OTA runs open loop against the rail here, and only ELEC's charge is measured.
celectrode elec 0 1p
vhold hold vref {hold_offset}
rhold elec hold 1

* DRIVEN COMPARATOR INPUT
* The bits run 0 0 1 1 and repeat, so each BIT edge is followed by a steady period of its new state. The
* level steps by the overdrive either side of the comparator's own threshold at mid-period, through the OTA's
* closed-loop output impedance near the decision.
vinn inn_source 0 pulse({vref+threshold+overdrive} {vref+threshold-overdrive} {first_edge+1.5*period} 1n 1n
+ {2*period-1n} {4*period})
rinn inn_source inn 20k
cinn inn 0 0.5p

* CLOCK THROUGH A KIT BUFFER
vclock clock_source 0 pulse(0 {vdd} {first_edge} 1n 1n {period/2-1n} {period})
xclockbuffer clock_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_2
.include ../benches/breakpoints.inc

* BIT LOADED BY A KIT FLIP-FLOP ON THE FALLING EDGE
xclockinverter clk 0 0 vbench vbench clkb sky130_fd_sc_hd__inv_1
xcapture clkb bit 0 0 vbench vbench captured sky130_fd_sc_hd__dfxtp_1

* CHANNEL WITH THE COMPARATOR ON THE DRIVEN INPUT
xbias vdd vss vsub psrc pcas nsnk ncas otap otan bias
xintegrator vdd vss vsub vref elec out bit bitb iref psrc pcas nsnk ncas otap otan integrator
xclamp vdd vss vsub elec vref nsnk clamp
xcomparator vdd vss vsub clk vref inn bit bitb comparator
xwires vdd vss vsub out bit bitb psrc pcas nsnk ncas otap otan elec vref iref wires

.ic v(xcomparator.q)=0 v(xcomparator.qb)={vdd}

.tran 100n {first_edge+clocks*period} 0 500n

.control
set wr_singlescale
set wr_vecnames
run
wrdata transition.dat i(vhold) v(bit) v(bitb) v(inn) v(vref) v(elec)
.endc
.end
