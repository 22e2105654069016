v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -800 -320 0 0 {name=p3 lab=VSUB}
C {iopin.sym} -800 -280 0 0 {name=p4 lab=ELEC}
C {iopin.sym} -800 -240 0 0 {name=p5 lab=DUMP}
C {ipin.sym} -800 -200 0 0 {name=p6 lab=BIT}
C {ipin.sym} -800 -160 0 0 {name=p7 lab=BITB}
C {ipin.sym} -800 -120 0 0 {name=p8 lab=IREF}
C {ipin.sym} -800 -80 0 0 {name=p9 lab=PCAS}
C {ipin.sym} -800 -40 0 0 {name=p10 lab=NCAS}
C {opin.sym} -800 0 0 0 {name=p11 lab=PSRC}
C {opin.sym} -800 40 0 0 {name=p12 lab=NSNK}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNM_1
W=4
L=20
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 0 {name=l1 sig_type=std_logic lab=mnm_1}
C {lab_pin.sym} -20 1800 2 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1830 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1720 0 0 {name=MNM_2
W=4
L=20
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1690 0 0 {name=l5 sig_type=std_logic lab=mnm_2}
C {lab_pin.sym} -20 1720 2 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1750 0 0 {name=l7 sig_type=std_logic lab=mnm_1}
C {lab_pin.sym} 20 1720 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1640 0 0 {name=MNM_3
W=4
L=20
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1610 0 0 {name=l9 sig_type=std_logic lab=mnm_3}
C {lab_pin.sym} -20 1640 2 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1670 0 0 {name=l11 sig_type=std_logic lab=mnm_2}
C {lab_pin.sym} 20 1640 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MNM_4
W=4
L=20
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 0 {name=l13 sig_type=std_logic lab=mnm_4}
C {lab_pin.sym} -20 1560 2 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1590 0 0 {name=l15 sig_type=std_logic lab=mnm_3}
C {lab_pin.sym} 20 1560 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1480 0 0 {name=MNM_5
W=4
L=20
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1450 0 0 {name=l17 sig_type=std_logic lab=mnm_5}
C {lab_pin.sym} -20 1480 2 0 {name=l18 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1510 0 0 {name=l19 sig_type=std_logic lab=mnm_4}
C {lab_pin.sym} 20 1480 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNM_6
W=4
L=20
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 0 {name=l21 sig_type=std_logic lab=mnm_6}
C {lab_pin.sym} -20 1400 2 0 {name=l22 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1430 0 0 {name=l23 sig_type=std_logic lab=mnm_5}
C {lab_pin.sym} 20 1400 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MNM_7
W=4
L=20
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1290 0 0 {name=l25 sig_type=std_logic lab=mnm_7}
C {lab_pin.sym} -20 1320 2 0 {name=l26 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1350 0 0 {name=l27 sig_type=std_logic lab=mnm_6}
C {lab_pin.sym} 20 1320 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1240 0 0 {name=MNM_8
W=4
L=20
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1210 0 0 {name=l29 sig_type=std_logic lab=mnm_8}
C {lab_pin.sym} -20 1240 2 0 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1270 0 0 {name=l31 sig_type=std_logic lab=mnm_7}
C {lab_pin.sym} 20 1240 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1160 0 0 {name=MNM_9
W=4
L=20
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1130 0 0 {name=l33 sig_type=std_logic lab=mnm_9}
C {lab_pin.sym} -20 1160 2 0 {name=l34 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1190 0 0 {name=l35 sig_type=std_logic lab=mnm_8}
C {lab_pin.sym} 20 1160 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=MNM_10
W=4
L=20
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1050 0 0 {name=l37 sig_type=std_logic lab=nmaster}
C {lab_pin.sym} -20 1080 2 0 {name=l38 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 1110 0 0 {name=l39 sig_type=std_logic lab=mnm_9}
C {lab_pin.sym} 20 1080 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNCM
W=1
L=1
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 0 {name=l41 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 900 2 0 {name=l42 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 20 930 0 0 {name=l43 sig_type=std_logic lab=nmaster}
C {lab_pin.sym} 20 900 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {master, 10 units as the sink unit in one stack (mult = 10), IREF 100 nA; the layout straps each position of the units together} 60 1820 0 0 0.2 0.2 {}
T {master cascode, mult = 10 as the units} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 900 0 0 {name=MNF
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
C {lab_pin.sym} -380 870 0 0 {name=l441 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -420 900 2 0 {name=l442 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 930 0 0 {name=l443 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} -380 900 0 0 {name=l444 sig_type=std_logic lab=VSS}
T {always on, keeps the IREF pin apart from the NSNK line} -660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1800 0 0 {name=MNFD_1
W=4
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 1770 0 0 {name=l445 sig_type=std_logic lab=mnfd_1}
C {lab_pin.sym} 2180 1800 2 0 {name=l446 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 2220 1830 0 0 {name=l447 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1800 0 0 {name=l448 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1720 0 0 {name=MNFD_2
W=4
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 1690 0 0 {name=l449 sig_type=std_logic lab=mnfd_2}
C {lab_pin.sym} 2180 1720 2 0 {name=l450 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 2220 1750 0 0 {name=l451 sig_type=std_logic lab=mnfd_1}
C {lab_pin.sym} 2220 1720 0 0 {name=l452 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1640 0 0 {name=MNFD_3
W=4
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 1610 0 0 {name=l453 sig_type=std_logic lab=mnfd_3}
C {lab_pin.sym} 2180 1640 2 0 {name=l454 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 2220 1670 0 0 {name=l455 sig_type=std_logic lab=mnfd_2}
C {lab_pin.sym} 2220 1640 0 0 {name=l456 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1560 0 0 {name=MNFD_4
W=4
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 1530 0 0 {name=l457 sig_type=std_logic lab=mnfd_4}
C {lab_pin.sym} 2180 1560 2 0 {name=l458 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 2220 1590 0 0 {name=l459 sig_type=std_logic lab=mnfd_3}
C {lab_pin.sym} 2220 1560 0 0 {name=l460 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1480 0 0 {name=MNFD_5
W=4
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 1450 0 0 {name=l461 sig_type=std_logic lab=mnfd_5}
C {lab_pin.sym} 2180 1480 2 0 {name=l462 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 2220 1510 0 0 {name=l463 sig_type=std_logic lab=mnfd_4}
C {lab_pin.sym} 2220 1480 0 0 {name=l464 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1400 0 0 {name=MNFD_6
W=4
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 1370 0 0 {name=l465 sig_type=std_logic lab=mnfd_6}
C {lab_pin.sym} 2180 1400 2 0 {name=l466 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 2220 1430 0 0 {name=l467 sig_type=std_logic lab=mnfd_5}
C {lab_pin.sym} 2220 1400 0 0 {name=l468 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1320 0 0 {name=MNFD_7
W=4
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 1290 0 0 {name=l469 sig_type=std_logic lab=mnfd_7}
C {lab_pin.sym} 2180 1320 2 0 {name=l470 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 2220 1350 0 0 {name=l471 sig_type=std_logic lab=mnfd_6}
C {lab_pin.sym} 2220 1320 0 0 {name=l472 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1240 0 0 {name=MNFD_8
W=4
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 1210 0 0 {name=l473 sig_type=std_logic lab=mnfd_8}
C {lab_pin.sym} 2180 1240 2 0 {name=l474 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 2220 1270 0 0 {name=l475 sig_type=std_logic lab=mnfd_7}
C {lab_pin.sym} 2220 1240 0 0 {name=l476 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1160 0 0 {name=MNFD_9
W=4
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 1130 0 0 {name=l477 sig_type=std_logic lab=mnfd_9}
C {lab_pin.sym} 2180 1160 2 0 {name=l478 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 2220 1190 0 0 {name=l479 sig_type=std_logic lab=mnfd_8}
C {lab_pin.sym} 2220 1160 0 0 {name=l480 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1080 0 0 {name=MNFD_10
W=4
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 1050 0 0 {name=l481 sig_type=std_logic lab=nfeed}
C {lab_pin.sym} 2180 1080 2 0 {name=l482 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 2220 1110 0 0 {name=l483 sig_type=std_logic lab=mnfd_9}
C {lab_pin.sym} 2220 1080 0 0 {name=l484 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=MNCF
W=1
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 870 0 0 {name=l485 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 2180 900 2 0 {name=l486 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 2220 930 0 0 {name=l487 sig_type=std_logic lab=nfeed}
C {lab_pin.sym} 2220 900 0 0 {name=l488 sig_type=std_logic lab=VSS}
T {feed of the PMOS master, 4 units as the sink unit in one stack (mult = 4), 40 nA; an even count keeps the column common-centroid} 2260 1820 0 0 0.2 0.2 {}
T {feed cascode, mult = 4 as the units} 2260 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1800 0 0 {name=MNS_1
W=4
L=17.35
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
C {lab_pin.sym} 3420 1770 0 0 {name=l621 sig_type=std_logic lab=mns_1}
C {lab_pin.sym} 3380 1800 2 0 {name=l622 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 3420 1830 0 0 {name=l623 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 1800 0 0 {name=l624 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1720 0 0 {name=MNS_2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3420 1690 0 0 {name=l625 sig_type=std_logic lab=mns_2}
C {lab_pin.sym} 3380 1720 2 0 {name=l626 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 3420 1750 0 0 {name=l627 sig_type=std_logic lab=mns_1}
C {lab_pin.sym} 3420 1720 0 0 {name=l628 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1640 0 0 {name=MNS_3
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3420 1610 0 0 {name=l629 sig_type=std_logic lab=mns_3}
C {lab_pin.sym} 3380 1640 2 0 {name=l630 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 3420 1670 0 0 {name=l631 sig_type=std_logic lab=mns_2}
C {lab_pin.sym} 3420 1640 0 0 {name=l632 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1560 0 0 {name=MNS_4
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3420 1530 0 0 {name=l633 sig_type=std_logic lab=mns_4}
C {lab_pin.sym} 3380 1560 2 0 {name=l634 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 3420 1590 0 0 {name=l635 sig_type=std_logic lab=mns_3}
C {lab_pin.sym} 3420 1560 0 0 {name=l636 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1480 0 0 {name=MNS_5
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3420 1450 0 0 {name=l637 sig_type=std_logic lab=mns_5}
C {lab_pin.sym} 3380 1480 2 0 {name=l638 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 3420 1510 0 0 {name=l639 sig_type=std_logic lab=mns_4}
C {lab_pin.sym} 3420 1480 0 0 {name=l640 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1400 0 0 {name=MNS_6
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3420 1370 0 0 {name=l641 sig_type=std_logic lab=mns_6}
C {lab_pin.sym} 3380 1400 2 0 {name=l642 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 3420 1430 0 0 {name=l643 sig_type=std_logic lab=mns_5}
C {lab_pin.sym} 3420 1400 0 0 {name=l644 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1320 0 0 {name=MNS_7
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3420 1290 0 0 {name=l645 sig_type=std_logic lab=mns_7}
C {lab_pin.sym} 3380 1320 2 0 {name=l646 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 3420 1350 0 0 {name=l647 sig_type=std_logic lab=mns_6}
C {lab_pin.sym} 3420 1320 0 0 {name=l648 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1240 0 0 {name=MNS_8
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3420 1210 0 0 {name=l649 sig_type=std_logic lab=mns_8}
C {lab_pin.sym} 3380 1240 2 0 {name=l650 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 3420 1270 0 0 {name=l651 sig_type=std_logic lab=mns_7}
C {lab_pin.sym} 3420 1240 0 0 {name=l652 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1160 0 0 {name=MNS_9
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3420 1130 0 0 {name=l653 sig_type=std_logic lab=mns_9}
C {lab_pin.sym} 3380 1160 2 0 {name=l654 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 3420 1190 0 0 {name=l655 sig_type=std_logic lab=mns_8}
C {lab_pin.sym} 3420 1160 0 0 {name=l656 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1080 0 0 {name=MNS_10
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3420 1050 0 0 {name=l657 sig_type=std_logic lab=nsnk_d}
C {lab_pin.sym} 3380 1080 2 0 {name=l658 sig_type=std_logic lab=NSNK}
C {lab_pin.sym} 3420 1110 0 0 {name=l659 sig_type=std_logic lab=mns_9}
C {lab_pin.sym} 3420 1080 0 0 {name=l660 sig_type=std_logic lab=VSS}
T {sink unit 4 um x 10 x 20 um, 0.22% per unit, 0.23% with its master; source-end L trims the half to 10.13 nA} 3460 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 900 0 0 {name=MNC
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
C {lab_pin.sym} 3420 870 0 0 {name=l661 sig_type=std_logic lab=ncas_d}
C {lab_pin.sym} 3380 900 2 0 {name=l662 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 3420 930 0 0 {name=l663 sig_type=std_logic lab=nsnk_d}
C {lab_pin.sym} 3420 900 0 0 {name=l664 sig_type=std_logic lab=VSS}
T {sink cascode, as the master cascodes} 3460 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 700 0 0 {name=MNE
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
C {lab_pin.sym} 3220 670 0 0 {name=l665 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 3180 700 2 0 {name=l666 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 3220 730 0 0 {name=l667 sig_type=std_logic lab=ncas_d}
C {lab_pin.sym} 3220 700 0 0 {name=l668 sig_type=std_logic lab=VSS}
T {sink to ELEC on BIT 1, minimum size} 2940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 700 0 0 {name=MND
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
C {lab_pin.sym} 3620 670 0 0 {name=l669 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 3580 700 2 0 {name=l670 sig_type=std_logic lab=BITB}
C {lab_pin.sym} 3620 730 0 0 {name=l671 sig_type=std_logic lab=ncas_d}
C {lab_pin.sym} 3620 700 0 0 {name=l672 sig_type=std_logic lab=VSS}
T {sink to DUMP on BIT 0} 3660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1800 0 0 {name=MPM_1
W=8
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1830 0 0 {name=l673 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -1800 2 0 {name=l674 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -1770 0 0 {name=l675 sig_type=std_logic lab=mpm_1}
C {lab_pin.sym} 20 -1800 0 0 {name=l676 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1720 0 0 {name=MPM_2
W=8
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1750 0 0 {name=l677 sig_type=std_logic lab=mpm_1}
C {lab_pin.sym} -20 -1720 2 0 {name=l678 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -1690 0 0 {name=l679 sig_type=std_logic lab=mpm_2}
C {lab_pin.sym} 20 -1720 0 0 {name=l680 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1640 0 0 {name=MPM_3
W=8
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1670 0 0 {name=l681 sig_type=std_logic lab=mpm_2}
C {lab_pin.sym} -20 -1640 2 0 {name=l682 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -1610 0 0 {name=l683 sig_type=std_logic lab=mpm_3}
C {lab_pin.sym} 20 -1640 0 0 {name=l684 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1560 0 0 {name=MPM_4
W=8
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1590 0 0 {name=l685 sig_type=std_logic lab=mpm_3}
C {lab_pin.sym} -20 -1560 2 0 {name=l686 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -1530 0 0 {name=l687 sig_type=std_logic lab=mpm_4}
C {lab_pin.sym} 20 -1560 0 0 {name=l688 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1480 0 0 {name=MPM_5
W=8
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1510 0 0 {name=l689 sig_type=std_logic lab=mpm_4}
C {lab_pin.sym} -20 -1480 2 0 {name=l690 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -1450 0 0 {name=l691 sig_type=std_logic lab=mpm_5}
C {lab_pin.sym} 20 -1480 0 0 {name=l692 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1400 0 0 {name=MPM_6
W=8
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1430 0 0 {name=l693 sig_type=std_logic lab=mpm_5}
C {lab_pin.sym} -20 -1400 2 0 {name=l694 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -1370 0 0 {name=l695 sig_type=std_logic lab=mpm_6}
C {lab_pin.sym} 20 -1400 0 0 {name=l696 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1320 0 0 {name=MPM_7
W=8
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1350 0 0 {name=l697 sig_type=std_logic lab=mpm_6}
C {lab_pin.sym} -20 -1320 2 0 {name=l698 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -1290 0 0 {name=l699 sig_type=std_logic lab=mpm_7}
C {lab_pin.sym} 20 -1320 0 0 {name=l700 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1240 0 0 {name=MPM_8
W=8
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1270 0 0 {name=l701 sig_type=std_logic lab=mpm_7}
C {lab_pin.sym} -20 -1240 2 0 {name=l702 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -1210 0 0 {name=l703 sig_type=std_logic lab=mpm_8}
C {lab_pin.sym} 20 -1240 0 0 {name=l704 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1160 0 0 {name=MPM_9
W=8
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1190 0 0 {name=l705 sig_type=std_logic lab=mpm_8}
C {lab_pin.sym} -20 -1160 2 0 {name=l706 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -1130 0 0 {name=l707 sig_type=std_logic lab=mpm_9}
C {lab_pin.sym} 20 -1160 0 0 {name=l708 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1080 0 0 {name=MPM_10
W=8
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -1110 0 0 {name=l709 sig_type=std_logic lab=mpm_9}
C {lab_pin.sym} -20 -1080 2 0 {name=l710 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -1050 0 0 {name=l711 sig_type=std_logic lab=pmaster}
C {lab_pin.sym} 20 -1080 0 0 {name=l712 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MPCM
W=1
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -930 0 0 {name=l713 sig_type=std_logic lab=pmaster}
C {lab_pin.sym} -20 -900 2 0 {name=l714 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 20 -870 0 0 {name=l715 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 20 -900 0 0 {name=l716 sig_type=std_logic lab=VDD}
T {master, 4 units as the source unit in one stack (mult = 4); an even count keeps the column common-centroid} 60 -1820 0 0 0.2 0.2 {}
T {master cascode, mult = 4 as the units} 60 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1800 0 0 {name=MPS_1
W=8
L=17.35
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
C {lab_pin.sym} 1420 -1830 0 0 {name=l849 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -1800 2 0 {name=l850 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 1420 -1770 0 0 {name=l851 sig_type=std_logic lab=mps_1}
C {lab_pin.sym} 1420 -1800 0 0 {name=l852 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1720 0 0 {name=MPS_2
W=8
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
C {lab_pin.sym} 1420 -1750 0 0 {name=l853 sig_type=std_logic lab=mps_1}
C {lab_pin.sym} 1380 -1720 2 0 {name=l854 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 1420 -1690 0 0 {name=l855 sig_type=std_logic lab=mps_2}
C {lab_pin.sym} 1420 -1720 0 0 {name=l856 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1640 0 0 {name=MPS_3
W=8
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
C {lab_pin.sym} 1420 -1670 0 0 {name=l857 sig_type=std_logic lab=mps_2}
C {lab_pin.sym} 1380 -1640 2 0 {name=l858 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 1420 -1610 0 0 {name=l859 sig_type=std_logic lab=mps_3}
C {lab_pin.sym} 1420 -1640 0 0 {name=l860 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1560 0 0 {name=MPS_4
W=8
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
C {lab_pin.sym} 1420 -1590 0 0 {name=l861 sig_type=std_logic lab=mps_3}
C {lab_pin.sym} 1380 -1560 2 0 {name=l862 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 1420 -1530 0 0 {name=l863 sig_type=std_logic lab=mps_4}
C {lab_pin.sym} 1420 -1560 0 0 {name=l864 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1480 0 0 {name=MPS_5
W=8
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
C {lab_pin.sym} 1420 -1510 0 0 {name=l865 sig_type=std_logic lab=mps_4}
C {lab_pin.sym} 1380 -1480 2 0 {name=l866 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 1420 -1450 0 0 {name=l867 sig_type=std_logic lab=mps_5}
C {lab_pin.sym} 1420 -1480 0 0 {name=l868 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1400 0 0 {name=MPS_6
W=8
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
C {lab_pin.sym} 1420 -1430 0 0 {name=l869 sig_type=std_logic lab=mps_5}
C {lab_pin.sym} 1380 -1400 2 0 {name=l870 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 1420 -1370 0 0 {name=l871 sig_type=std_logic lab=mps_6}
C {lab_pin.sym} 1420 -1400 0 0 {name=l872 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1320 0 0 {name=MPS_7
W=8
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
C {lab_pin.sym} 1420 -1350 0 0 {name=l873 sig_type=std_logic lab=mps_6}
C {lab_pin.sym} 1380 -1320 2 0 {name=l874 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 1420 -1290 0 0 {name=l875 sig_type=std_logic lab=mps_7}
C {lab_pin.sym} 1420 -1320 0 0 {name=l876 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1240 0 0 {name=MPS_8
W=8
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
C {lab_pin.sym} 1420 -1270 0 0 {name=l877 sig_type=std_logic lab=mps_7}
C {lab_pin.sym} 1380 -1240 2 0 {name=l878 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 1420 -1210 0 0 {name=l879 sig_type=std_logic lab=mps_8}
C {lab_pin.sym} 1420 -1240 0 0 {name=l880 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1160 0 0 {name=MPS_9
W=8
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
C {lab_pin.sym} 1420 -1190 0 0 {name=l881 sig_type=std_logic lab=mps_8}
C {lab_pin.sym} 1380 -1160 2 0 {name=l882 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 1420 -1130 0 0 {name=l883 sig_type=std_logic lab=mps_9}
C {lab_pin.sym} 1420 -1160 0 0 {name=l884 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1080 0 0 {name=MPS_10
W=8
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
C {lab_pin.sym} 1420 -1110 0 0 {name=l885 sig_type=std_logic lab=mps_9}
C {lab_pin.sym} 1380 -1080 2 0 {name=l886 sig_type=std_logic lab=PSRC}
C {lab_pin.sym} 1420 -1050 0 0 {name=l887 sig_type=std_logic lab=psrc_d}
C {lab_pin.sym} 1420 -1080 0 0 {name=l888 sig_type=std_logic lab=VDD}
T {source unit 8 um x 10 x 20 um, 0.20% per unit, 0.26% with its master and feed; source-end L trims the half to 10.13 nA} 1460 -1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=MPC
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
C {lab_pin.sym} 1420 -930 0 0 {name=l889 sig_type=std_logic lab=psrc_d}
C {lab_pin.sym} 1380 -900 2 0 {name=l890 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1420 -870 0 0 {name=l891 sig_type=std_logic lab=pcas_d}
C {lab_pin.sym} 1420 -900 0 0 {name=l892 sig_type=std_logic lab=VDD}
T {source cascode, as the master cascodes} 1460 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MPE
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
C {lab_pin.sym} 1220 -730 0 0 {name=l893 sig_type=std_logic lab=pcas_d}
C {lab_pin.sym} 1180 -700 2 0 {name=l894 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 1220 -670 0 0 {name=l895 sig_type=std_logic lab=ELEC}
C {lab_pin.sym} 1220 -700 0 0 {name=l896 sig_type=std_logic lab=VDD}
T {source to ELEC on BIT 0, minimum size for ELEC charge} 940 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=MPD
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
C {lab_pin.sym} 1620 -730 0 0 {name=l897 sig_type=std_logic lab=pcas_d}
C {lab_pin.sym} 1580 -700 2 0 {name=l898 sig_type=std_logic lab=BITB}
C {lab_pin.sym} 1620 -670 0 0 {name=l899 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1620 -700 0 0 {name=l900 sig_type=std_logic lab=VDD}
T {source to DUMP on BIT 1} 1660 -720 0 0 0.2 0.2 {}
