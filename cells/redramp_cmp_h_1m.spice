* redramp_cmp_h_1m: high-threshold comparator of the 1 MHz part, NMOS pair
* Stages after Moursy, Iskander and Louerat, "Automated Triangular Wave Generator Design with Process Corners Compensation", IMSTW 2015, Section II.
.subckt redramp_cmp_h_1m VDD VSS PD VBNC RAMP VH HIB

* tail
XT_0 tail VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the VBNC diode; four units, 19 uA, about half the 2 MHz tail for a slower loop on the shallower ramp
XT_1 tail VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_2 tail VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_3 tail VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
X1_0 a RAMP tail VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 12 um2 a side, 1 mV of Vt mismatch; weak inversion for gm; shared drain keeps x light
X1_1 a RAMP tail VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
X2_0 x VH tail VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ matches X1
X2_1 x VH tail VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* mirror load
X3_0 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the 2 MHz mirror, seven units a side for its matching, 1.4 uA a unit here
X3_1 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_2 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_3 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_4 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_5 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_6 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_0 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_1 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_2 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_3 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_4 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_5 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_6 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* x keeper
* While RAMP is below VH the mirror is off and x would fall to the tail, leaving X2 in strong
* inversion on the VH tap; its charge came back as a 10 mV kick at each crossing. The follower
* holds x up from y instead, and is off at the trip, where y sits below x + Vt.
XF VDD y x VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small, so its leakage at ff 105 C stays under 1.5 mV of offset

* diode-clamped common-source stage
X5 y x VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=1.1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one mirror unit, 1.4 uA when x sits at a, so the pair sees equal drains
XL2 y VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a bias copy, 2.4 uA, half the 2 MHz stage
X9 y y VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clamp, 1.0 uA at the trip; short L for a small swing

* high-gain common-source stage
X10_0 z y VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two clamp units, 2.0 uA at the trip
X10_1 z y VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL3 z VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a bias copy, 2.4 uA, half the 2 MHz stage

* output inverter
X11 HIB z VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up sets the trip low, so z swings less
X12 HIB z VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ active edge, 5 fF latch input

* power-down
* x is left undriven here: pulling it low would open a path from a through X1, whose gate sits at VL.
* XF lifts x towards VDD instead, which carries no current with the tail off.
X13 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
X14 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
X15 a pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror off
X16 y pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second stage held at its rest level
X17 z PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ HIB held high
.ends
