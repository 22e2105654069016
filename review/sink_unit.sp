* sink_unit: drain current of one DAC sink unit at its operating point, for the spread over mismatch samples

.option abstol=1e-15 gmin=1e-15
.param vgate=0.5698 vdrain=0.274

* BIAS AT TT
* NSNK and the stack drain as the offset bench's operating point puts them at tt
vgate nsnk 0 {vgate}
vdrain drain 0 {vdrain}
vss vss 0 0

* SINK UNIT
* As XMNS_1 to XMNS_10 of the DAC: 4 um wide, ten segments, the source-end one trimmed to 17.35 um
xs1 s1 nsnk vss vss sky130_fd_pr__nfet_01v8 W=4 L=17.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xs2 s2 nsnk s1 vss sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xs3 s3 nsnk s2 vss sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xs4 s4 nsnk s3 vss sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xs5 s5 nsnk s4 vss sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xs6 s6 nsnk s5 vss sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xs7 s7 nsnk s6 vss sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xs8 s8 nsnk s7 vss sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xs9 s9 nsnk s8 vss sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xs10 drain nsnk s9 vss sky130_fd_pr__nfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.control
op
let current_na = -i(vdrain) * 1e9
print current_na
.endc
.end
