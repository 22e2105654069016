* clamp_leakage: current between ELEC and VREF once the clamp has let go, ELEC 5 mV above VREF

.include ../spice/clamp.spice

.param ramp=10u offset=5m
.option abstol=1e-15 gmin=1e-15 chgtol=1e-18

* RAMPED SUPPLY AND REFERENCES
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
vsub vsub 0 0
vref vref 0 pwl(0 0 {ramp} {vref})
velec elec 0 pwl(0 0 {ramp} {vref+offset})

* SINK BIAS
* NSNK from a replica of the DAC's master, ten units of ten 4/20 um segments in series with their gates on
* the top drain, fed from IREF as the master is, so the release sees the corner's own bias level.
iref vdd nsnk pwl(0 0 {ramp} {iref})
xmaster1 nsnk nsnk m1 vsub sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 m=10
xmaster2 m1 nsnk m2 vsub sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 m=10
xmaster3 m2 nsnk m3 vsub sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 m=10
xmaster4 m3 nsnk m4 vsub sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 m=10
xmaster5 m4 nsnk m5 vsub sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 m=10
xmaster6 m5 nsnk m6 vsub sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 m=10
xmaster7 m6 nsnk m7 vsub sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 m=10
xmaster8 m7 nsnk m8 vsub sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 m=10
xmaster9 m8 nsnk m9 vsub sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 m=10
xmaster10 m9 nsnk vss vsub sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 m=10

xclamp vdd vss vsub elec vref nsnk clamp

.tran 1u 400u 0 1u

* Leakage is averaged over the last 100 us, long after the release; hold and NSNK are read at the end.
.meas tran leakage_pa avg par('-1e12*i(velec)') from=300u to=400u
.meas tran hold_v find v(xclamp.hold) at=400u
.meas tran nsnk_v find v(nsnk) at=400u
.end
