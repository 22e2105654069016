* Potentiostat channel: bias, integrator, comparator and electrode clamp

.include ../build/xschem/bias.spice
.include ../build/xschem/comparator.spice
.include integrator.spice
.include clamp.spice

.subckt channel VDD VSS VSUB VREF ELEC IREF CLK BIT

xbias VDD VSS VSUB psrc pcas nsnk ncas otap otan bias
xintegrator VDD VSS VSUB VREF ELEC out BIT bitb IREF psrc pcas nsnk ncas otap otan integrator
xcomparator VDD VSS VSUB CLK VREF out BIT bitb comparator
xwires VSUB out BIT bitb psrc pcas nsnk ncas otap otan ELEC VREF wires
xclamp VDD VSS VSUB ELEC VREF nsnk clamp

.ends channel

* ESTIMATED WIRE LOADS BETWEEN BLOCKS
* Small-signal benches place this with the bit path broken, so they see the channel's loads.
.subckt wires VSUB OUT BIT BITB PSRC PCAS NSNK NCAS OTAP OTAN ELEC VREF
cout OUT VSUB 5f
cbit BIT VSUB 6f
cbitb BITB VSUB 6f
cpsrc PSRC VSUB 4f
cpcas PCAS VSUB 4f
cnsnk NSNK VSUB 4f
cncas NCAS VSUB 4f
cotap OTAP VSUB 4f
cotan OTAN VSUB 4f
* ELEC and VREF reach the clamp over about 40 um of metal 2 from the integrator core
cwelec ELEC VSUB 2f
cwvref VREF VSUB 2f
.ends wires
