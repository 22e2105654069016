* Integrator: OTA, DAC and the 1 pF integrating capacitor

.include ../build/xschem/ota.spice
.include ../build/xschem/dac.spice

.subckt integrator VDD VSS VSUB VREF ELEC OUT BIT BITB IREF PSRC PCAS NSNK NCAS OTAP OTAN

xota VDD VSS VSUB VREF ELEC OUT OTAP OTAN ota
xdac VDD VSS VSUB ELEC VREF BIT BITB IREF PCAS NCAS PSRC NSNK dac

* 22.4 um square for 1 pF; top plate on ELEC keeps the bottom plate's substrate capacitance on OUT
xcint ELEC OUT sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1

.ends integrator
