v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VSUB}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=CLK}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=INN}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=BIT}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=BITB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MCKP
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {fast edge into the clock chain} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MCKN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSUB}
T {fast edge into the clock chain} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MCTP
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {drives the reset and sample gates} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MCTN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VSUB}
T {drives the reset and sample gates} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=MCEP
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=EVALB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {clock low resets} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MCEN
L=2.0
W=0.42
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=EVALB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=EVALS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=VSUB}
T {long, fires the StrongARM after the switches open} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MTPN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=SAMPLE}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VSUB}
T {minimum, low Vth passes 0.87 V at ss} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MTPP
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 320 230 0 1 {name=l29 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 320 170 0 1 {name=l31 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {minimum lvt length, passes 0.87 V} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MTNN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l33 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 sig_type=std_logic lab=SAMPLE}
C {devices/lab_pin.sym} 620 230 0 1 {name=l35 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 620 200 0 1 {name=l36 sig_type=std_logic lab=VSUB}
T {minimum, low Vth passes 0.87 V at ss} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MTNP
L=0.35
W=0.42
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
C {devices/lab_pin.sym} 920 230 0 1 {name=l37 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 920 170 0 1 {name=l39 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 920 200 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {minimum lvt length, passes 0.87 V} 960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MCHP
L=10.0
W=10.0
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
C {devices/lab_pin.sym} 1220 230 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {800 fF hold, keeps the drain kick off GP} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=MCHN
L=10.0
W=10.0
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
C {devices/lab_pin.sym} 1520 230 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {800 fF hold, keeps the drain kick off GN} 1560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MINP
L=3.0
W=12.0
nf=2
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
C {devices/lab_pin.sym} 20 430 0 1 {name=l49 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 370 0 1 {name=l51 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {low Vth, two 6/3 um fingers: WL 36 um2 for matching, W/L 4 for speed} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MINN
L=3.0
W=12.0
nf=2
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
C {devices/lab_pin.sym} 320 430 0 1 {name=l53 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 280 400 0 0 {name=l54 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 320 370 0 1 {name=l55 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {low Vth, two 6/3 um fingers: WL 36 um2 for matching, W/L 4 for speed} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MTAIL
L=1.0
W=1.0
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
C {devices/lab_pin.sym} 620 430 0 1 {name=l57 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 580 400 0 0 {name=l58 sig_type=std_logic lab=EVALB}
C {devices/lab_pin.sym} 620 370 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 400 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {tail switch, its drop keeps the pair's overdrive low while it integrates} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MXP
L=1.0
W=4.0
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
C {devices/lab_pin.sym} 1220 430 0 1 {name=l65 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l66 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l67 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {latch PMOS, low Vth so that the latch engages at a low XP} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MXN
L=1.0
W=4.0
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
C {devices/lab_pin.sym} 1520 430 0 1 {name=l69 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l70 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l71 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {latch PMOS, low Vth so that the latch engages at a low XN} 1560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MLP
L=1.0
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=VSUB}
T {latch NMOS, low Vth to regenerate early} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MLN
L=1.0
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 1 {name=l77 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 280 600 0 0 {name=l78 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 320 630 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 600 0 1 {name=l80 sig_type=std_logic lab=VSUB}
T {latch NMOS, low Vth to regenerate early} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MRXP
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 620 570 0 1 {name=l81 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 580 600 0 0 {name=l82 sig_type=std_logic lab=EVALB}
C {devices/lab_pin.sym} 620 630 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l84 sig_type=std_logic lab=VSUB}
T {reset switch, minimum} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MRXN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 920 570 0 1 {name=l85 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 880 600 0 0 {name=l86 sig_type=std_logic lab=EVALB}
C {devices/lab_pin.sym} 920 630 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l88 sig_type=std_logic lab=VSUB}
T {reset switch, minimum} 960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MRSP
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1220 570 0 1 {name=l89 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l90 sig_type=std_logic lab=EVALB}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l92 sig_type=std_logic lab=VSUB}
T {reset switch, minimum} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MRSN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1520 570 0 1 {name=l93 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l94 sig_type=std_logic lab=EVALB}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l96 sig_type=std_logic lab=VSUB}
T {reset switch, minimum} 1560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=MSIP
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 830 0 1 {name=l97 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 20 770 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {pull-up held while the outputs share a common mode} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MSIN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 320 770 0 1 {name=l101 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 280 800 0 0 {name=l102 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 320 830 0 1 {name=l103 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 320 800 0 1 {name=l104 sig_type=std_logic lab=VSUB}
T {source on RESET, so only a resolved difference pulls SETB low} 360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 800 0 0 {name=MRIP
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 830 0 1 {name=l105 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 580 800 0 0 {name=l106 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 620 770 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 800 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {pull-up held while the outputs share a common mode} 660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MRIN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 920 770 0 1 {name=l109 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 880 800 0 0 {name=l110 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 920 830 0 1 {name=l111 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 920 800 0 1 {name=l112 sig_type=std_logic lab=VSUB}
T {source on SET, so only a resolved difference pulls RESETB low} 960 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MQP1
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1220 830 0 1 {name=l113 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l114 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {L 0.5 um with 19 fF, each gate switches in about 1 ns so that BIT rises and falls alike} 1260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MQP2
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1520 830 0 1 {name=l117 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l118 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {L 0.5 um with 19 fF, each gate switches in about 1 ns so that BIT rises and falls alike} 1560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MQN1
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 20 970 0 1 {name=l121 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l123 sig_type=std_logic lab=QS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 sig_type=std_logic lab=VSUB}
T {L 0.5 um with 19 fF, each gate switches in about 1 ns so that BIT rises and falls alike} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MQN2
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 320 970 0 1 {name=l125 sig_type=std_logic lab=QS}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l126 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l128 sig_type=std_logic lab=VSUB}
T {L 0.5 um with 19 fF, each gate switches in about 1 ns so that BIT rises and falls alike} 360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MQBP1
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 620 1030 0 1 {name=l129 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l130 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 620 970 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {L 0.5 um with 19 fF, each gate switches in about 1 ns so that BIT rises and falls alike} 660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MQBP2
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 920 1030 0 1 {name=l133 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l134 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 920 970 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {L 0.5 um with 19 fF, each gate switches in about 1 ns so that BIT rises and falls alike} 960 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MQBN1
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1220 970 0 1 {name=l137 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l138 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l139 sig_type=std_logic lab=QBS}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l140 sig_type=std_logic lab=VSUB}
T {L 0.5 um with 19 fF, each gate switches in about 1 ns so that BIT rises and falls alike} 1260 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MQBN2
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1520 970 0 1 {name=l141 sig_type=std_logic lab=QBS}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l142 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l144 sig_type=std_logic lab=VSUB}
T {L 0.5 um with 19 fF, each gate switches in about 1 ns so that BIT rises and falls alike} 1560 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MCQ
L=1.5
W=1.5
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
C {devices/lab_pin.sym} 20 1170 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l148 sig_type=std_logic lab=VSUB}
T {19 fF on Q, a short disturbance cannot flip the latch} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MCQB
L=1.5
W=1.5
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
C {devices/lab_pin.sym} 320 1170 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l150 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l152 sig_type=std_logic lab=VSUB}
T {19 fF on QB, a short disturbance cannot flip the latch} 360 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 1200 0 0 {name=MBITP
L=0.5
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l153 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l154 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {L 0.5 um slows the BIT edge that the DAC switches couple into VREF} 660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MBITN
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 920 1170 0 1 {name=l157 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l158 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l160 sig_type=std_logic lab=VSUB}
T {L 0.5 um slows the BIT edge that the DAC switches couple into VREF} 960 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1200 0 0 {name=MBITBP
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l161 sig_type=std_logic lab=BITB}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l162 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {BITB follows BIT within one gate delay} 1260 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MBITBN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l165 sig_type=std_logic lab=BITB}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l166 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l168 sig_type=std_logic lab=VSUB}
T {BITB follows BIT within one gate delay} 1560 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1400 0 0 {name=MDONEP1
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l174 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l175 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {a resolved decision raises DONE} 60 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 1400 0 0 {name=MDONEP2
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l178 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l179 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {a resolved decision raises DONE} 360 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MDONEN1
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 620 1370 0 1 {name=l181 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l182 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l183 sig_type=std_logic lab=DONES}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l184 sig_type=std_logic lab=VSUB}
T {minimum} 660 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MDONEN2
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 920 1370 0 1 {name=l185 sig_type=std_logic lab=DONES}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l186 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l188 sig_type=std_logic lab=VSUB}
T {minimum} 960 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MENDS1
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l190 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l191 sig_type=std_logic lab=ENDS}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {resolved 1} 1260 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=MENDS2
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l193 sig_type=std_logic lab=ENDS}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l194 sig_type=std_logic lab=BITB}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l195 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {and QB already low} 1560 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MENDR1
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 20 1570 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l198 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l199 sig_type=std_logic lab=ENDR}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {resolved 0} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MENDR2
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 320 1570 0 1 {name=l201 sig_type=std_logic lab=ENDR}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l202 sig_type=std_logic lab=QNN}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l203 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {and Q already low} 360 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 1600 0 0 {name=MQNP
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l206 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l207 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {loads Q as the BIT driver loads QB} 660 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MQNN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 920 1570 0 1 {name=l209 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l210 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l212 sig_type=std_logic lab=VSUB}
T {loads Q as the BIT driver loads QB} 960 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1600 0 0 {name=MQNNP
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l214 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l215 sig_type=std_logic lab=QNN}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {minimum} 1260 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MQNNN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l217 sig_type=std_logic lab=QNN}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l218 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l220 sig_type=std_logic lab=VSUB}
T {minimum} 1560 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MENDC
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 20 1770 0 1 {name=l221 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l222 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l224 sig_type=std_logic lab=VSUB}
T {clears END while the clock is low} 60 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 1800 0 0 {name=MENDKP
L=4.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l226 sig_type=std_logic lab=ENDB}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l227 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {weak keeper, the clear device overrides it} 360 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MENDKN
L=8.0
W=0.42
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
C {devices/lab_pin.sym} 620 1770 0 1 {name=l229 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l230 sig_type=std_logic lab=ENDB}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l232 sig_type=std_logic lab=VSUB}
T {weak keeper, the set path overrides it at ss} 660 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1800 0 0 {name=MENDBP
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l234 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l235 sig_type=std_logic lab=ENDB}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {minimum} 960 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MENDBN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l237 sig_type=std_logic lab=ENDB}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l238 sig_type=std_logic lab=END}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l240 sig_type=std_logic lab=VSUB}
T {minimum} 1260 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 1800 0 0 {name=MEVALP
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l242 sig_type=std_logic lab=ENDB}
C {devices/lab_pin.sym} 1520 1830 0 1 {name=l243 sig_type=std_logic lab=EVALB}
C {devices/lab_pin.sym} 1520 1800 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {resets the StrongARM once the latch holds the bit} 1560 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MEVALN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 20 1970 0 1 {name=l245 sig_type=std_logic lab=EVALS}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l246 sig_type=std_logic lab=ENDB}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l248 sig_type=std_logic lab=VSUB}
T {minimum} 60 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MRCS
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 320 1970 0 1 {name=l249 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l250 sig_type=std_logic lab=EVALB}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 2000 0 1 {name=l252 sig_type=std_logic lab=VSUB}
T {CS reset low, so that every decision ends with the gate charge it began with} 360 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=MCXP
L=2.0
W=2.0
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
C {devices/lab_pin.sym} 620 1970 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l254 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l255 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l256 sig_type=std_logic lab=VDD}
T {integration cap, takes the pair's channel charge at turn-on} 660 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2000 0 0 {name=MCXN
L=2.0
W=2.0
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
C {devices/lab_pin.sym} 920 1970 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l258 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l260 sig_type=std_logic lab=VDD}
T {integration cap, takes the pair's channel charge at turn-on} 960 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 2000 0 0 {name=MSAMPLEP1
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l261 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l262 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l263 sig_type=std_logic lab=SAMPLE}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l264 sig_type=std_logic lab=VDD}
T {clock low samples} 1260 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 2000 0 0 {name=MSAMPLEP2
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1970 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l266 sig_type=std_logic lab=ENDB}
C {devices/lab_pin.sym} 1520 2030 0 1 {name=l267 sig_type=std_logic lab=SAMPLEM}
C {devices/lab_pin.sym} 1520 2000 0 1 {name=l268 sig_type=std_logic lab=VDD}
T {after the reset samples} 1560 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2200 0 0 {name=MSAMPLEP3
L=4.0
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l269 sig_type=std_logic lab=SAMPLEM}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l270 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l271 sig_type=std_logic lab=SAMPLE}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {after the reset samples, long so that the gates reopen slowly and put no spike on VREF} 60 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2200 0 0 {name=MSAMPLEN1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 320 2170 0 1 {name=l273 sig_type=std_logic lab=SAMPLE}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l274 sig_type=std_logic lab=CLKT}
C {devices/lab_pin.sym} 320 2230 0 1 {name=l275 sig_type=std_logic lab=SAMPLES}
C {devices/lab_pin.sym} 320 2200 0 1 {name=l276 sig_type=std_logic lab=VSUB}
T {top of the stack, the clock edge acts at once} 360 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=MSAMPLEN2
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 620 2170 0 1 {name=l277 sig_type=std_logic lab=SAMPLES}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l278 sig_type=std_logic lab=ENDB}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l280 sig_type=std_logic lab=VSUB}
T {on at the rising edge} 660 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=MSAMPLEN3
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 920 2170 0 1 {name=l281 sig_type=std_logic lab=SAMPLES}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l282 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 920 2230 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l284 sig_type=std_logic lab=VSUB}
T {holds until the reset is complete} 960 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 2200 0 0 {name=MHOLDP
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l285 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l286 sig_type=std_logic lab=SAMPLE}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l287 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l288 sig_type=std_logic lab=VDD}
T {drives the PMOS switch gates} 1260 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2200 0 0 {name=MHOLDN
L=4.0
W=0.42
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
C {devices/lab_pin.sym} 1520 2170 0 1 {name=l289 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l290 sig_type=std_logic lab=SAMPLE}
C {devices/lab_pin.sym} 1520 2230 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 2200 0 1 {name=l292 sig_type=std_logic lab=VSUB}
T {drives the PMOS switch gates, long so that they close slowly} 1560 2180 0 0 0.2 0.2 {}
