* ota_offset: OTA input offset as a unity-gain follower

.include ../spice/channel.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vsub vsub 0 0
iref vdd iref {iref}
vref vref_source 0 {vref}
rref vref_source vref 1k
vdump dump 0 {vref}

* FOLLOWER
* The OTA comes first, so that its mismatch draws do not move with the device count of the bias blocks.
xota vdd vss vsub vref out out otap otan ota

* BIAS FROM THE DAC MIRRORS
* The DAC masters make PSRC and NSNK, so the DAC is placed with both halves steered into their own 0.6 V.
xdac vdd vss vsub dump dump vss vdd iref pcas ncas psrc nsnk dac
xbias vdd vss vsub psrc pcas nsnk ncas otap otan bias

.control
set wr_singlescale
set wr_vecnames
op
wrdata ota-offset.dat v(out) v(vref)
.endc
.end
