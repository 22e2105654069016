v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VSUB}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=INP}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=INN}
C {opin.sym} -600 -200 0 0 {name=p6 lab=OUT}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=OTAP}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=OTAN}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MPBIAS
W=2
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
C {lab_pin.sym} -280 -370 0 0 {name=l1 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} -320 -400 2 0 {name=l2 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} -280 -430 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -400 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {OTAP diode, one 0.31 uA unit} -240 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -400 0 0 {name=MTAIL1
W=2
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
C {lab_pin.sym} 80 -370 0 0 {name=l5 sig_type=std_logic lab=CS}
C {lab_pin.sym} 40 -400 2 0 {name=l6 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 80 -430 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -400 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {tail unit, 12 for the pair and 1 for MVCP, Vdsat 0.08 V fits 0.14 V at ss} 120 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -400 0 0 {name=MTAIL2
W=2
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
C {lab_pin.sym} 440 -370 0 0 {name=l9 sig_type=std_logic lab=CS}
C {lab_pin.sym} 400 -400 2 0 {name=l10 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 440 -430 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -400 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {tail unit, 12 for the pair and 1 for MVCP, Vdsat 0.08 V fits 0.14 V at ss} 480 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -400 0 0 {name=MTAIL3
W=2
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
C {lab_pin.sym} 800 -370 0 0 {name=l13 sig_type=std_logic lab=CS}
C {lab_pin.sym} 760 -400 2 0 {name=l14 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 800 -430 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -400 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {tail unit, 12 for the pair and 1 for MVCP, Vdsat 0.08 V fits 0.14 V at ss} 840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -400 0 0 {name=MTAIL4
W=2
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
C {lab_pin.sym} 1160 -370 0 0 {name=l17 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1120 -400 2 0 {name=l18 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 1160 -430 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -400 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {tail unit, 12 for the pair and 1 for MVCP, Vdsat 0.08 V fits 0.14 V at ss} 1200 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MTAIL5
W=2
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
C {lab_pin.sym} 1520 -370 0 0 {name=l21 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1480 -400 2 0 {name=l22 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 1520 -430 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -400 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {tail unit, 12 for the pair and 1 for MVCP, Vdsat 0.08 V fits 0.14 V at ss} 1560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -160 0 0 {name=MTAIL6
W=2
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
C {lab_pin.sym} -280 -130 0 0 {name=l25 sig_type=std_logic lab=CS}
C {lab_pin.sym} -320 -160 2 0 {name=l26 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} -280 -190 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -160 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {tail unit, 12 for the pair and 1 for MVCP, Vdsat 0.08 V fits 0.14 V at ss} -240 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -160 0 0 {name=MTAIL7
W=2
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
C {lab_pin.sym} 80 -130 0 0 {name=l29 sig_type=std_logic lab=CS}
C {lab_pin.sym} 40 -160 2 0 {name=l30 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 80 -190 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -160 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {tail unit, 12 for the pair and 1 for MVCP, Vdsat 0.08 V fits 0.14 V at ss} 120 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -160 0 0 {name=MTAIL8
W=2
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
C {lab_pin.sym} 440 -130 0 0 {name=l33 sig_type=std_logic lab=CS}
C {lab_pin.sym} 400 -160 2 0 {name=l34 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 440 -190 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -160 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {tail unit, 12 for the pair and 1 for MVCP, Vdsat 0.08 V fits 0.14 V at ss} 480 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -160 0 0 {name=MTAIL9
W=2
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
C {lab_pin.sym} 800 -130 0 0 {name=l37 sig_type=std_logic lab=CS}
C {lab_pin.sym} 760 -160 2 0 {name=l38 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 800 -190 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -160 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {tail unit, 12 for the pair and 1 for MVCP, Vdsat 0.08 V fits 0.14 V at ss} 840 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -160 0 0 {name=MTAIL10
W=2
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
C {lab_pin.sym} 1160 -130 0 0 {name=l41 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1120 -160 2 0 {name=l42 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 1160 -190 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -160 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {tail unit, 12 for the pair and 1 for MVCP, Vdsat 0.08 V fits 0.14 V at ss} 1200 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -160 0 0 {name=MTAIL11
W=2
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
C {lab_pin.sym} 1520 -130 0 0 {name=l45 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1480 -160 2 0 {name=l46 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 1520 -190 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -160 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {tail unit, 12 for the pair and 1 for MVCP, Vdsat 0.08 V fits 0.14 V at ss} 1560 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 80 0 0 {name=MTAIL12
W=2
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
C {lab_pin.sym} -280 110 0 0 {name=l49 sig_type=std_logic lab=CS}
C {lab_pin.sym} -320 80 2 0 {name=l50 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} -280 50 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 80 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {tail unit, 12 for the pair and 1 for MVCP, Vdsat 0.08 V fits 0.14 V at ss} -240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 80 0 0 {name=MTAIL13
W=2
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
C {lab_pin.sym} 80 110 0 0 {name=l53 sig_type=std_logic lab=CS}
C {lab_pin.sym} 40 80 2 0 {name=l54 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 80 50 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 80 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {tail unit, 12 for the pair and 1 for MVCP, Vdsat 0.08 V fits 0.14 V at ss} 120 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 80 0 0 {name=MINP
W=128
L=0.35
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
C {lab_pin.sym} 440 110 0 0 {name=l57 sig_type=std_logic lab=D1}
C {lab_pin.sym} 400 80 2 0 {name=l58 sig_type=std_logic lab=INP}
C {lab_pin.sym} 440 50 0 0 {name=l59 sig_type=std_logic lab=CS}
C {lab_pin.sym} 440 80 0 0 {name=l60 sig_type=std_logic lab=CS}
T {L 0.35 keeps CS within 1.24 to 1.45 V over corners, WL 45 for 1.2 mV pair sigma} 480 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 80 0 0 {name=MINN
W=128
L=0.35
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
C {lab_pin.sym} 800 110 0 0 {name=l61 sig_type=std_logic lab=D2}
C {lab_pin.sym} 760 80 2 0 {name=l62 sig_type=std_logic lab=INN}
C {lab_pin.sym} 800 50 0 0 {name=l63 sig_type=std_logic lab=CS}
C {lab_pin.sym} 800 80 0 0 {name=l64 sig_type=std_logic lab=CS}
T {L 0.35 keeps CS within 1.24 to 1.45 V over corners, WL 45 for 1.2 mV pair sigma} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 80 0 0 {name=MCP1
W=40
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1160 110 0 0 {name=l65 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1120 80 2 0 {name=l66 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1160 50 0 0 {name=l67 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1160 80 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {lvt keeps VCP near 0.6 V, L 3 for gm ro 175} 1200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 80 0 0 {name=MCP2
W=40
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 110 0 0 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 80 2 0 {name=l70 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1520 50 0 0 {name=l71 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1520 80 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {lvt keeps VCP near 0.6 V, L 3 for gm ro 175} 1560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 320 0 0 {name=MVCP
W=0.7
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -280 350 0 0 {name=l73 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -320 320 2 0 {name=l74 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -280 290 0 0 {name=l75 sig_type=std_logic lab=CS}
C {lab_pin.sym} -280 320 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {VCP tracks CS, W/L 0.18 at the OTAN current of 0.31 uA} -240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 320 0 0 {name=MCN1
W=10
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
C {lab_pin.sym} 80 290 0 0 {name=l77 sig_type=std_logic lab=X1}
C {lab_pin.sym} 40 320 2 0 {name=l78 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} 80 350 0 0 {name=l79 sig_type=std_logic lab=N1}
C {lab_pin.sym} 80 320 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {weak inversion, Vdsat 0.06 V for OUT down to 0.33 V} 120 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=MCN2
W=10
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
C {lab_pin.sym} 440 290 0 0 {name=l81 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 320 2 0 {name=l82 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} 440 350 0 0 {name=l83 sig_type=std_logic lab=N2}
C {lab_pin.sym} 440 320 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {weak inversion, Vdsat 0.06 V for OUT down to 0.33 V} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 320 0 0 {name=MLD1
W=8
L=4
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
C {lab_pin.sym} 800 290 0 0 {name=l85 sig_type=std_logic lab=N1}
C {lab_pin.sym} 760 320 2 0 {name=l86 sig_type=std_logic lab=X1}
C {lab_pin.sym} 800 350 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 320 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {WL 32 for 0.6 mV sigma, Vdsat 0.1 V} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 320 0 0 {name=MLD2
W=8
L=4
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
C {lab_pin.sym} 1160 290 0 0 {name=l89 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1120 320 2 0 {name=l90 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1160 350 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 320 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {WL 32 for 0.6 mV sigma, Vdsat 0.1 V} 1200 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=MBN1
W=1.6
L=0.5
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
C {lab_pin.sym} 1520 290 0 0 {name=l93 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} 1480 320 2 0 {name=l94 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} 1520 350 0 0 {name=l95 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1520 320 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {MCN current density at the OTAN current, 0.31 uA} 1560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 560 0 0 {name=MBN2
W=0.42
L=10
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
C {lab_pin.sym} -280 530 0 0 {name=l97 sig_type=std_logic lab=NB1}
C {lab_pin.sym} -320 560 2 0 {name=l98 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} -280 590 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 560 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {triode, holds N1 and N2 near 0.19 V} -240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 560 0 0 {name=MSK1
W=1.6
L=0.5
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
C {lab_pin.sym} 80 530 0 0 {name=l101 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 40 560 2 0 {name=l102 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} 80 590 0 0 {name=l103 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 80 560 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {MVCP sink, copy of MBN1, so it takes the OTAN current that equals one tail unit} 120 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 560 0 0 {name=MSK2
W=0.42
L=10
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
C {lab_pin.sym} 440 530 0 0 {name=l105 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 400 560 2 0 {name=l106 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} 440 590 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 560 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {MVCP sink, copy of MBN2} 480 540 0 0 0.2 0.2 {}
