v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VSUB}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=ELEC}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=DUMP}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=BIT}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=BITB}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=PSRC}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=PCAS}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=NSNK}
C {ipin.sym} -600 0 0 0 {name=p11 lab=NCAS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1400 0 0 {name=MPS_1
W=1
L=19.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1370 0 0 {name=l1 sig_type=std_logic lab=mps_1}
C {lab_pin.sym} -20 -1400 2 0 {name=l2 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -1430 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -1400 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1320 0 0 {name=MPS_2
W=1
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1290 0 0 {name=l5 sig_type=std_logic lab=mps_2}
C {lab_pin.sym} -20 -1320 2 0 {name=l6 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -1350 0 0 {name=l7 sig_type=std_logic lab=mps_1}
C {lab_pin.sym} 20 -1320 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1240 0 0 {name=MPS_3
W=1
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1210 0 0 {name=l9 sig_type=std_logic lab=mps_3}
C {lab_pin.sym} -20 -1240 2 0 {name=l10 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -1270 0 0 {name=l11 sig_type=std_logic lab=mps_2}
C {lab_pin.sym} 20 -1240 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1160 0 0 {name=MPS_4
W=1
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1130 0 0 {name=l13 sig_type=std_logic lab=mps_4}
C {lab_pin.sym} -20 -1160 2 0 {name=l14 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -1190 0 0 {name=l15 sig_type=std_logic lab=mps_3}
C {lab_pin.sym} 20 -1160 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1080 0 0 {name=MPS_5
W=1
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1050 0 0 {name=l17 sig_type=std_logic lab=psrc_d}
C {lab_pin.sym} -20 -1080 2 0 {name=l18 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -1110 0 0 {name=l19 sig_type=std_logic lab=mps_4}
C {lab_pin.sym} 20 -1080 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {source unit 5 x 20 um, 0.59% per unit, source-end L trims the 10.1 nA} 60 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MPC
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -870 0 0 {name=l21 sig_type=std_logic lab=pcas_d}
C {lab_pin.sym} -20 -900 2 0 {name=l22 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 20 -930 0 0 {name=l23 sig_type=std_logic lab=psrc_d}
C {lab_pin.sym} 20 -900 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {source cascode, weak inversion} 60 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -700 0 0 {name=MPE
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 -670 0 0 {name=l25 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} -220 -700 2 0 {name=l26 sig_type=std_logic lab=BIT}
C {lab_pin.sym} -180 -730 0 0 {name=l27 sig_type=std_logic lab=pcas_d}
C {lab_pin.sym} -180 -700 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {source to ELEC on BIT 0, minimum size for ELEC charge} -460 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=MPD
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -670 0 0 {name=l29 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 180 -700 2 0 {name=l30 sig_type=std_logic lab=BITB}
C {lab_pin.sym} 220 -730 0 0 {name=l31 sig_type=std_logic lab=pcas_d}
C {lab_pin.sym} 220 -700 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {source to DUMP on BIT 1} 260 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNS_1
W=1
L=19.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l33 sig_type=std_logic lab=mns_1}
C {lab_pin.sym} -20 1000 2 0 {name=l34 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 20 1030 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=MNS_2
W=1
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 890 0 0 {name=l37 sig_type=std_logic lab=mns_2}
C {lab_pin.sym} -20 920 2 0 {name=l38 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 20 950 0 0 {name=l39 sig_type=std_logic lab=mns_1}
C {lab_pin.sym} 20 920 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MNS_3
W=1
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 0 {name=l41 sig_type=std_logic lab=mns_3}
C {lab_pin.sym} -20 840 2 0 {name=l42 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 20 870 0 0 {name=l43 sig_type=std_logic lab=mns_2}
C {lab_pin.sym} 20 840 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MNS_4
W=1
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 730 0 0 {name=l45 sig_type=std_logic lab=mns_4}
C {lab_pin.sym} -20 760 2 0 {name=l46 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 20 790 0 0 {name=l47 sig_type=std_logic lab=mns_3}
C {lab_pin.sym} 20 760 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=MNS_5
W=1
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 650 0 0 {name=l49 sig_type=std_logic lab=nsnk_d}
C {lab_pin.sym} -20 680 2 0 {name=l50 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 20 710 0 0 {name=l51 sig_type=std_logic lab=mns_4}
C {lab_pin.sym} 20 680 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {sink unit 5 x 20 um, 0.63% per unit with the nfet width factor, source-end L trims the 10.1 nA} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNC
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 0 {name=l53 sig_type=std_logic lab=ncas_d}
C {lab_pin.sym} -20 500 2 0 {name=l54 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 20 530 0 0 {name=l55 sig_type=std_logic lab=nsnk_d}
C {lab_pin.sym} 20 500 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {sink cascode, weak inversion} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=MNE
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 270 0 0 {name=l57 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} -220 300 2 0 {name=l58 sig_type=std_logic lab=BIT}
C {lab_pin.sym} -180 330 0 0 {name=l59 sig_type=std_logic lab=ncas_d}
C {lab_pin.sym} -180 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {sink to ELEC on BIT 1, minimum size} -460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MND
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 0 {name=l61 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 180 300 2 0 {name=l62 sig_type=std_logic lab=BITB}
C {lab_pin.sym} 220 330 0 0 {name=l63 sig_type=std_logic lab=ncas_d}
C {lab_pin.sym} 220 300 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {sink to DUMP on BIT 0} 260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 1400 0 0 {name=DPW
model=model__parasitic__diode_pw2dn
area=1100
perim=220
spiceprefix=X
}
C {lab_pin.sym} 0 1430 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1370 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {p-well in deep n-well, about 10 x 110 um, estimate} 30 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 600 1400 0 0 {name=DPS
model=model__parasitic__diode_ps2dn
area=1300
perim=240
spiceprefix=X
}
C {lab_pin.sym} 600 1430 0 0 {name=l67 sig_type=std_logic lab=VSUB}
C {lab_pin.sym} 600 1370 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {deep n-well to substrate, about 12 x 110 um, estimate} 630 1380 0 0 0.2 0.2 {}
C {capa.sym} 1200 1400 0 0 {name=CNW
m=1
value=300f}
C {lab_pin.sym} 1200 1370 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1430 0 0 {name=l70 sig_type=std_logic lab=VSUB}
T {source n-well about 10 x 110 um to substrate, estimate} 1230 1380 0 0 0.2 0.2 {}
