v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -800 -320 0 0 {name=p3 lab=VSUB}
C {ipin.sym} -800 -280 0 0 {name=p4 lab=PSRC}
C {opin.sym} -800 -240 0 0 {name=p5 lab=PCAS}
C {ipin.sym} -800 -200 0 0 {name=p6 lab=NSNK}
C {opin.sym} -800 -160 0 0 {name=p7 lab=NCAS}
C {iopin.sym} -800 -120 0 0 {name=p8 lab=OTAP}
C {iopin.sym} -800 -80 0 0 {name=p9 lab=OTAN}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MNO_1
W=6.1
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
C {lab_pin.sym} 2020 1770 0 0 {name=l1 sig_type=std_logic lab=notap}
C {lab_pin.sym} 1980 1800 2 0 {name=l2 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 2020 1830 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1800 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {OTAP sink about 0.31 uA for a 3.75 uA pair, scaled from 14.2 um for 0.375 uA at tt; of 0.25, 0.31 and 0.375 uA the least that holds ELEC within its window at +-6.5 and +-8.5 nA at every corner; two halves about MNP for the common centroid; halves of 5.9 um fall in a narrower model bin than one 11.8 um device and carried 3.5% less, so each half is 6.1 um} 2060 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2200 0 0 {name=MNO_2
W=6.1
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
C {lab_pin.sym} 2020 2170 0 0 {name=l120 sig_type=std_logic lab=notap}
C {lab_pin.sym} 1980 2200 2 0 {name=l121 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 2020 2230 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2200 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=MNCO
W=25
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
C {lab_pin.sym} 2020 1570 0 0 {name=l5 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 1980 1600 2 0 {name=l6 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 2020 1630 0 0 {name=l7 sig_type=std_logic lab=notap}
C {lab_pin.sym} 2020 1600 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {cascode at sink-cascode density} 2060 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1400 0 0 {name=MPO
W=31.5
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
C {lab_pin.sym} 2020 -1370 0 0 {name=l9 sig_type=std_logic lab=potan}
C {lab_pin.sym} 1980 -1400 2 0 {name=l10 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 2020 -1430 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -1400 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {OTAN source about 0.31 uA, equal to OTAP, so that the VCP sink takes exactly the tail unit of MVCP} 2060 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1200 0 0 {name=MPCO
W=25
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
C {lab_pin.sym} 2020 -1170 0 0 {name=l13 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} 1980 -1200 2 0 {name=l14 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 2020 -1230 0 0 {name=l15 sig_type=std_logic lab=potan}
C {lab_pin.sym} 2020 -1200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {cascode at source-cascode density} 2060 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1800 0 0 {name=MNP
W=1.42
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
C {lab_pin.sym} 2620 1770 0 0 {name=l17 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 2580 1800 2 0 {name=l18 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 2620 1830 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 1800 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {PCAS branch 28 nA, no cascode so no start-up loop} 2660 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1400 0 0 {name=MPB_1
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
C {lab_pin.sym} 2620 -1370 0 0 {name=l21 sig_type=std_logic lab=mpb_1}
C {lab_pin.sym} 2580 -1400 2 0 {name=l22 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 2620 -1430 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -1400 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1320 0 0 {name=MPB_2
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
C {lab_pin.sym} 2620 -1290 0 0 {name=l25 sig_type=std_logic lab=mpb_2}
C {lab_pin.sym} 2580 -1320 2 0 {name=l26 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 2620 -1350 0 0 {name=l27 sig_type=std_logic lab=mpb_1}
C {lab_pin.sym} 2620 -1320 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1240 0 0 {name=MPB_3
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
C {lab_pin.sym} 2620 -1210 0 0 {name=l29 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 2580 -1240 2 0 {name=l30 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 2620 -1270 0 0 {name=l31 sig_type=std_logic lab=mpb_2}
C {lab_pin.sym} 2620 -1240 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {PCAS diode, 3 x 20 um, VSG for 0.3 V across the source stack} 2660 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -1400 0 0 {name=MPQ_1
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
C {lab_pin.sym} 3020 -1370 0 0 {name=l33 sig_type=std_logic lab=mpq_1}
C {lab_pin.sym} 2980 -1400 2 0 {name=l34 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 3020 -1430 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 -1400 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -1320 0 0 {name=MPQ_2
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
C {lab_pin.sym} 3020 -1290 0 0 {name=l37 sig_type=std_logic lab=mpq_2}
C {lab_pin.sym} 2980 -1320 2 0 {name=l38 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 3020 -1350 0 0 {name=l39 sig_type=std_logic lab=mpq_1}
C {lab_pin.sym} 3020 -1320 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -1240 0 0 {name=MPQ_3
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
C {lab_pin.sym} 3020 -1210 0 0 {name=l41 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 2980 -1240 2 0 {name=l42 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 3020 -1270 0 0 {name=l43 sig_type=std_logic lab=mpq_2}
C {lab_pin.sym} 3020 -1240 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {copy of MPB into the NCAS diode} 3060 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1800 0 0 {name=MNB_1
W=0.5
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
C {lab_pin.sym} 3020 1770 0 0 {name=l45 sig_type=std_logic lab=mnb_1}
C {lab_pin.sym} 2980 1800 2 0 {name=l46 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 3020 1830 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1800 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1720 0 0 {name=MNB_2
W=0.5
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
C {lab_pin.sym} 3020 1690 0 0 {name=l49 sig_type=std_logic lab=mnb_2}
C {lab_pin.sym} 2980 1720 2 0 {name=l50 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 3020 1750 0 0 {name=l51 sig_type=std_logic lab=mnb_1}
C {lab_pin.sym} 3020 1720 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1640 0 0 {name=MNB_3
W=0.5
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
C {lab_pin.sym} 3020 1610 0 0 {name=l53 sig_type=std_logic lab=mnb_3}
C {lab_pin.sym} 2980 1640 2 0 {name=l54 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 3020 1670 0 0 {name=l55 sig_type=std_logic lab=mnb_2}
C {lab_pin.sym} 3020 1640 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1560 0 0 {name=MNB_4
W=0.5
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
C {lab_pin.sym} 3020 1530 0 0 {name=l57 sig_type=std_logic lab=mnb_4}
C {lab_pin.sym} 2980 1560 2 0 {name=l58 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 3020 1590 0 0 {name=l59 sig_type=std_logic lab=mnb_3}
C {lab_pin.sym} 3020 1560 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1480 0 0 {name=MNB_5
W=0.5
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
C {lab_pin.sym} 3020 1450 0 0 {name=l61 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 2980 1480 2 0 {name=l62 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 3020 1510 0 0 {name=l63 sig_type=std_logic lab=mnb_4}
C {lab_pin.sym} 3020 1480 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {NCAS diode, 5 x 20 um, VGS for 0.27 V across the sink stack} 3060 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -1400 0 0 {name=MSU_1
W=0.5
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
C {lab_pin.sym} 6620 -1430 0 0 {name=l1000 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6580 -1400 2 0 {name=l1001 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6620 -1370 0 0 {name=l1002 sig_type=std_logic lab=msu_1}
C {lab_pin.sym} 6620 -1400 0 0 {name=l1003 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -1320 0 0 {name=MSU_2
W=0.5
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
C {lab_pin.sym} 6620 -1350 0 0 {name=l1004 sig_type=std_logic lab=msu_1}
C {lab_pin.sym} 6580 -1320 2 0 {name=l1005 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6620 -1290 0 0 {name=l1006 sig_type=std_logic lab=start}
C {lab_pin.sym} 6620 -1320 0 0 {name=l1007 sig_type=std_logic lab=VDD}
T {start-up pull-up, 2 x 0.5/20 um on VSS, 0.18 to 0.49 uA (0.31 uA at tt) held by MSD once started; a gate on VSS keeps the threshold of MSD 18 to 72 mV below the master level over 1.62 to 1.98 V and 0 to 70 C, where a gate on NSNK gave -12 to 104 mV; a longer stack charges its own channel too slowly to start within the supply ramp} 6660 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1800 0 0 {name=MSD
W=30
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
C {lab_pin.sym} 3620 1770 0 0 {name=l83 sig_type=std_logic lab=start}
C {lab_pin.sym} 3580 1800 2 0 {name=l84 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 3620 1830 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 1800 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {holds start low once NSNK is within 18 to 72 mV of the master level, long as the master so that the level tracks it} 3660 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1800 0 0 {name=MSN
W=1
L=2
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
C {lab_pin.sym} 4020 1770 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3980 1800 2 0 {name=l88 sig_type=std_logic lab=start}
C {lab_pin.sym} 4020 1830 0 0 {name=l89 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 4020 1800 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {charges NSNK while start is high} 4060 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1800 0 0 {name=MRN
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
C {lab_pin.sym} 4420 1770 0 0 {name=l91 sig_type=std_logic lab=pdet}
C {lab_pin.sym} 4380 1800 2 0 {name=l92 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 4420 1830 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 1800 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {sink-unit density, about 25 nA at tt} 4460 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -1400 0 0 {name=MRP
W=4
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
C {lab_pin.sym} 4420 -1430 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4380 -1400 2 0 {name=l96 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 4420 -1370 0 0 {name=l97 sig_type=std_logic lab=pdet}
C {lab_pin.sym} 4420 -1400 0 0 {name=l98 sig_type=std_logic lab=VDD}
T {source-master density at twice MRN, so pdet is high once the source half is half way up} 4460 -1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -1400 0 0 {name=MIP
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
C {lab_pin.sym} 4820 -1430 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4780 -1400 2 0 {name=l100 sig_type=std_logic lab=pdet}
C {lab_pin.sym} 4820 -1370 0 0 {name=l101 sig_type=std_logic lab=pull}
C {lab_pin.sym} 4820 -1400 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1800 0 0 {name=MIN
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
C {lab_pin.sym} 4820 1770 0 0 {name=l103 sig_type=std_logic lab=pull}
C {lab_pin.sym} 4780 1800 2 0 {name=l104 sig_type=std_logic lab=pdet}
C {lab_pin.sym} 4820 1830 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 1800 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {inverter, so that an NMOS pulls PSRC, which sits below the threshold of a PMOS pull-down} 4860 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1800 0 0 {name=MSP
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
C {lab_pin.sym} 5220 1770 0 0 {name=l107 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 5180 1800 2 0 {name=l108 sig_type=std_logic lab=pull}
C {lab_pin.sym} 5220 1830 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5220 1800 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {pulls PSRC down while the source half is below about 60% of what NSNK sets, so the source never runs above nominal} 5260 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 1800 0 0 {name=MSC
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
C {lab_pin.sym} 5620 1770 0 0 {name=l111 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 5580 1800 2 0 {name=l112 sig_type=std_logic lab=pull}
C {lab_pin.sym} 5620 1830 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 1800 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {pulls PCAS, and through MPQ raises NCAS, while PSRC is pulled, because NSNK now comes up from below and MNP alone takes about 40 us to bring PCAS down; on start it held NCAS high, which lowered the master level below the threshold of MSD and kept the aid on} 5660 1780 0 0 0.2 0.2 {}
