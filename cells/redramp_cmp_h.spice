* redramp_cmp_h: high-threshold comparator, NMOS pair
* Stages after Moursy, Iskander and Louerat, "Automated Triangular Wave Generator Design with Process Corners Compensation", IMSTW 2015, Section II.
.subckt redramp_cmp_h VDD VSS PD VBNC RAMP VH HIB

* input pair with mirror load
XT tail VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ six bias copies, 29 uA, for pair gm
X1 a RAMP tail VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.35 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ small drain on x, tail stays saturated at 1.62 V
X2 x VH tail VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.35 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ matches X1
X3_0 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit, 2.5 uA; L 0.35 keeps a above 0.45 V at ss -40 C
X3_1 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X3_2 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X3_3 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X3_4 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X3_5 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X4_0 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X4_1 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X4_2 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X4_3 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X4_4 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X4_5 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit

* diode-clamped common-source stage
X5 y x VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ one mirror unit, 2.5 uA when x sits at a, so the pair sees equal drains
XL2 y VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one bias copy, 4.8 uA, limits the stage current at rest
X9 y y VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clamp, 2.5 uA at the trip; short L for a small swing

* high-gain common-source stage
X10_0 z y VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two clamp units, 5 uA at the trip
X10_1 z y VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ second unit
XL3 z VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one bias copy, 4.8 uA

* output inverter
X11 HIB z VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up sets the trip low, so z swings less
X12 HIB z VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ active edge, 5 fF latch input

* power-down
* x is left undriven here: pulling it low would open a path from a through X1, whose gate sits at VL,
* worth 0.14 uA at ff 105 C.
X13 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
X14 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
X15 a pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror off
X16 y pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second stage held at its rest level
X17 z PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ HIB held high
.ends
