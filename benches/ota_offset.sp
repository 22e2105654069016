* ota_offset: OTA input offset as a unity-gain follower

.include ../spice/channel.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vsub vsub 0 0
iref vdd iref {iref}
vref vref_source 0 {vref}
rref vref_source vref 1k

* FOLLOWER
xbias vdd vss vsub iref psrc pcas nsnk ncas otap otan bias
xota vdd vss vsub vref out out otap otan ota

.control
set wr_singlescale
set wr_vecnames
op
wrdata ota-offset.dat v(out) v(vref)
.endc
.end
