* Potentiostat channel: bias, integrator, comparator and electrode clamp

.include ../build/xschem/bias.spice
.include ../build/xschem/comparator.spice
.include integrator.spice
.include clamp.spice

.subckt channel VDD VSS VSUB VREF ELEC IREF CLK BIT

xbias VDD VSS VSUB psrc pcas nsnk ncas otap otan bias
xintegrator VDD VSS VSUB VREF ELEC out BIT bitb IREF psrc pcas nsnk ncas otap otan integrator
xcomparator VDD VSS VSUB CLK VREF out BIT bitb comparator
xwires VDD VSS VSUB out BIT bitb psrc pcas nsnk ncas otap otan ELEC VREF IREF wires
xclamp VDD VSS VSUB ELEC VREF nsnk clamp

.ends channel

* WIRING BETWEEN BLOCKS
* The macro's extraction less those of its four leaves (make wires, run of 07:55 on 2026-12-24), every
* pair of at least 0.5 fF that holds a net between blocks. Small-signal benches place this with the bit
* path broken, so they see the channel's loads.
.subckt wires VDD VSS VSUB OUT BIT BITB PSRC PCAS NSNK NCAS OTAP OTAN ELEC VREF IREF
* ELEC rises on metal 5 over the PMOS column to the top edge and taps the clamp
celecsub ELEC VSUB 7.54f
celecpsrc ELEC PSRC 2.70f
celecvdd ELEC VDD 2.40f
celecout ELEC OUT 1.08f
celecvref ELEC VREF 0.51f
coutsub OUT VSUB 4.30f
* BIT and BITB cross the OTA side by side on metal 4 from the comparator
cbitsub BIT VSUB 7.22f
cbitbitb BIT BITB 6.07f
cbitvss BIT VSS 2.85f
cbitbvss BITB VSS 4.50f
cbitbsub BITB VSUB 1.86f
* VREF runs beside VDD from the comparator to the core's strap
cvrefvdd VREF VDD 9.70f
cvrefsub VREF VSUB 8.00f
cvrefpsrc VREF PSRC 2.64f
cvrefnsnk VREF NSNK 0.61f
cvrefotap VREF OTAP 0.53f
* bias lines across the core and down the channel to the bias
cotansub OTAN VSUB 9.77f
cotanotap OTAN OTAP 6.47f
cotanpcas OTAN PCAS 0.71f
cotapsub OTAP VSUB 6.16f
cotapvdd OTAP VDD 3.85f
cpcaspsrc PCAS PSRC 8.01f
cpcassub PCAS VSUB 4.41f
cpsrcvdd PSRC VDD 3.37f
cpsrcsub PSRC VSUB 2.69f
cnsnksub NSNK VSUB 8.26f
cnsnkncas NSNK NCAS 5.53f
cnsnkiref NSNK IREF 1.26f
cnsnkvss NSNK VSS 0.53f
cncassub NCAS VSUB 3.26f
cncasiref NCAS IREF 0.73f
crefvss IREF VSS 0.76f
.ends wires
