* comparator: decisions, glitches, equal outputs and delay against small and large inputs

.include ../spice/channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=10u first_edge=5u
.option abstol=1e-15 gmin=1e-15 chgtol=1e-18

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0
vsub vsub 0 0
vref vref_source 0 {vref}
rref vref_source vref 1k

* INN STEPS AT MID-PERIOD, DRIVEN LIKE THE INTEGRATOR OUTPUT
* 20 kOhm and 0.5 pF stand for the OTA's closed-loop output impedance near the decision.
vinn inn_source 0 pwl(0 {vref+0.0005} 10u {vref+0.0005} 10.1u {vref-0.0005} 20u {vref-0.0005}
+ 20.1u {vref-0.0005} 30u {vref-0.0005} 30.1u {vref+0.0005} 40u {vref+0.0005} 40.1u {vref+0.002}
+ 50u {vref+0.002} 50.1u {vref-0.002} 60u {vref-0.002} 60.1u {vref-0.002} 70u {vref-0.002}
+ 70.1u {vref+0.02} 80u {vref+0.02} 80.1u {vref-0.02} 90u {vref-0.02} 90.1u {vref+0.1} 100u {vref+0.1}
+ 100.1u {vref-0.1} 110u {vref-0.1} 110.1u {vref+0.27} 120u {vref+0.27} 120.1u {vref-0.27}
+ 130u {vref-0.27} 130.1u {vref-0.0005} 140u {vref-0.0005} 140.1u {vref+0.0005} 150u {vref+0.0005}
+ 150.1u {vref+0.0005} 160u {vref+0.0005} 160.1u {vref-0.27} 170u {vref-0.27} 170.1u {vref+0.27})
rinn inn_source inn 20k
cinn inn 0 0.5p

* CLOCK THROUGH A KIT BUFFER
vclock clock_source 0 pulse(0 {vdd} {first_edge} 1n 1n {period/2-1n} {period})
xclockbuffer clock_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_2
.include breakpoints.inc

* LOADS OF THE CHANNEL
xclockinverter clk 0 0 vbench vbench clkb sky130_fd_sc_hd__inv_1
xcapture clkb bit 0 0 vbench vbench captured sky130_fd_sc_hd__dfxtp_1
cbit bit vsub 15f
cbitb bitb vsub 15f

xcomparator vdd vss vsub clk vref inn bit bitb comparator

.tran 10n 182u 0 500n

.control
set wr_singlescale
set wr_vecnames
run
wrdata comparator.dat v(bit) v(bitb) v(vref_source) v(inn_source) i(vdd)
.endc
.end
