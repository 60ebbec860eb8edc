* cmp_fewer_units: redramp_cmp_h with four tail units, four mirror units a side and one X10 unit, for the layout tests
.subckt cmp_fewer_units VDD VSS PD VBNC RAMP VH HIB
XT_0 tail VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_1 tail VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_2 tail VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_3 tail VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
X1_0 a RAMP tail VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
X1_1 a RAMP tail VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
X2_0 x VH tail VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
X2_1 x VH tail VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
X3_0 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_1 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_2 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_3 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_0 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_1 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_2 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_3 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF VDD y x VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
X5 y x VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL2 y VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
X9 y y VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
X10_0 z y VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL3 z VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
X11 HIB z VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X12 HIB z VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
X13 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X14 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X15 a pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X16 y pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X17 z PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
