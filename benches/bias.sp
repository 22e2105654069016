* bias: the OTA references that the bias makes from the DAC masters, at the operating point

.include ../spice/integrator.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vsub vsub 0 0
iref vdd iref {iref}
vref vref 0 {vref}

* CORE HELD IN REGULATION
* ELEC and OUT sit at VREF with the sink connected, so the DAC masters and the OTA's bias diodes
* carry their working currents.
velec elec vref 0
vout out 0 {vref}
vbit bit 0 {vdd}
vbitb bitb 0 0

* BIAS WITH ITS OTA REFERENCES SENSED
xbias vdd vss vsub psrc pcas nsnk ncas bias_otap bias_otan bias
vsensep bias_otap otap 0
vsensen otan bias_otan 0
xintegrator vdd vss vsub vref elec out bit bitb iref psrc pcas nsnk ncas otap otan integrator

* The references are 0.31 uA by design; each is printed as its error under one name.
.control
op
let otap_na = -1e9 * i(vsensep)
let otan_na = -1e9 * i(vsensen)
let reference_error_pct = 100 * (otap_na / 310 - 1)
print reference_error_pct
let reference_error_pct = 100 * (otan_na / 310 - 1)
print reference_error_pct
let psrc_v = v(psrc)
let pcas_v = v(pcas)
let nsnk_v = v(nsnk)
let ncas_v = v(ncas)
let start_v = v(xbias.start)
let sink_stack_v = v(xintegrator.xdac.nsnk_d)
let source_stack_v = v(vdd) - v(xintegrator.xdac.psrc_d)
print otap_na otan_na psrc_v pcas_v nsnk_v ncas_v start_v sink_stack_v source_stack_v
.endc
.end
