* redramp_cmp_h_4m: high-threshold comparator of the 4 MHz part, NMOS pair
* Stages after Moursy, Iskander and Louerat, "Automated Triangular Wave Generator Design with Process Corners Compensation", IMSTW 2015, Section II.
.subckt redramp_cmp_h_4m VDD VSS PD VBNC RAMP VH HIB

* tail
XT_0 tail VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the VBNC diode; six units, 29 uA, pair gm 270 uS within 43 uA for the cell
XT_1 tail VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_2 tail VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_3 tail VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_4 tail VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_5 tail VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
X1_0 a RAMP tail VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 24 um2 a side, 0.9 mV of Vt mismatch (1.31 mV for 12 um2 over 80 samples); L 1 matches better than L 0.5 at equal area; gm/ID 19 at 7 uA
X1_1 a RAMP tail VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
X2_0 x VH tail VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ matches X1
X2_1 x VH tail VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* mirror load
X3_0 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2.3 uA a unit, gm/ID 10, so a unit's mismatch reaches the input at 0.56; 7.9 mV a unit pair; VSG 1.24 V at ss -40 C leaves the pair 0.12 V
X3_1 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_2 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_3 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_4 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_5 a a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_0 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches X3, the mirror's output side
X4_1 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_2 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_3 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_4 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_5 x a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58

* x keeper
* While RAMP is below VH the follower feeds X2 from y, so x rests 40 mV under its trip and X2 stays
* saturated (small kick on VH). Its drain is a, not VDD: the kept current then flows through the mirror
* diode, a carries I/2 at rest as at the trip, and the slow mirror node need not move before a crossing.
* At the trip y sits below x and the follower is off.
XF a y x VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 14 uA, so y rests only 0.5 V above its trip; gate overlap on x kept to 1 fF

* diode-clamped common-source stage
X5_0 y x VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three mirror units, 7 uA when x sits at a, so stage 2 trips where the mirror balances
X5_1 y x VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
X5_2 y x VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58

* loads of the later stages
* The loads are 1/0.5 copies of a local diode, not 8/1.5 units of VBNC: an 8/1.5 unit puts about 6 fF on
* y or z for its 4.8 uA, a 1/0.5 copy about 1 fF. The diode takes its current from the mirror node a, so
* the loads scale with the tail and grow as a falls after a crossing, which speeds y and z.
XR0_0 nr a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two mirror units, 4.6 uA into the local diode
XR0_1 nr a VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1 nr nr VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local diode, gm/ID 12 at 4.6 uA; VGS 0.82 V at ss -40 C
XL2_0 y nr VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two diode copies, 9.4 uA; X9 takes 2.4 uA of it at the trip
XL2_1 y nr VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X9 y y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, 2.4 uA at the trip; VSG 0.25 V under the mirror's, so y trips above x and the keeper is off

* high-gain common-source stage
X10_0 z y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four clamp units, 9.6 uA at the trip
X10_1 z y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
X10_2 z y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
X10_3 z y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3_0 z nr VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two diode copies, 9.4 uA
XL3_1 z nr VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter
X11 HIB z VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up sets the trip low, so z swings less
X12 HIB z VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ active edge; low Vt, so HIB falls before z has risen far

* power-down
* VBNC is at VSS, so no stage draws current. a and y are pulled up: the mirror, the local loads and X10
* are off and the keeper lifts x, which carries nothing with the tail off. z is pulled low, HIB held high.
X13 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
X14 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
X15 a pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror and local loads off
X16 y pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second stage held at its rest level
X17 z PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ HIB held high
.ends
