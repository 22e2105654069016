* Channel macro: the drawn bias, integrator, comparator and electrode clamp with their connections

.include ../build/xschem/bias.spice
.include ../build/xschem/comparator.spice
.include integrator.spice
.include clamp.spice

* the channel's own view in channel.spice adds the wiring between these blocks as capacitors
.subckt channel VDD VSS VSUB VREF ELEC IREF CLK BIT
xbias VDD VSS VSUB psrc pcas nsnk ncas otap otan bias
xintegrator VDD VSS VSUB VREF ELEC out BIT bitb IREF psrc pcas nsnk ncas otap otan integrator
xcomparator VDD VSS VSUB CLK VREF out BIT bitb comparator
xclamp VDD VSS VSUB ELEC VREF nsnk clamp
.ends channel
