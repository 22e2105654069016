* core, extracted by Magic
.subckt core VDD VSS VSUB IN OUT BIAS
X0 mid BIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=20
X1 VSS BIAS mid VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=20
X2 mid BIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=20
X3 OUT BIAS mid sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X4 OUT BIAS mid VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=20
X6 VDD VDD VDD VSUB sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=20
X7 IN VDD OUT VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X8 IN OUT sky130_fd_pr__cap_mim_m3_1 l=22.4 w=22.4
X9 OUT IN mid VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=1
C0 IN OUT 1.0e-14
C1 IN VSUB 4.0e-15
C2 mid VSS 2.5e-16
.ends core
