* Electrode clamp: holds ELEC on VREF from power-up until the bias is up

.subckt clamp VDD VSS VSUB ELEC VREF NSNK

* native 3.3 V device, which conducts from the first tenths of a volt of the ramp; with its gate on VSS and
* both sides at VREF it sits 0.6 V below its source and passes under 1 pA
xmclamp ELEC hold VREF VSUB sky130_fd_pr__nfet_03v3_nvt W=2 L=0.7 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* 200 fF from VDD, 30 times the clamp's gate, so hold follows the supply's ramp
xcouple hold VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

* release: sinks less than the 36 nA that the ramp drives through the coupling capacitor, so hold stays up
* through the ramp and falls once NSNK is up, letting ELEC go within about 80 us at ss; W 0.5 um because the
* 0.42 um bin stops the startup bench at its initial timepoint at ss
xmrelease hold NSNK VSS VSUB sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

.ends clamp
