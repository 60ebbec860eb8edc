* redramp_cmp_l_4m: low-threshold comparator of the 4 MHz part, PMOS pair
* Stages after Moursy, Iskander and Louerat, "Automated Triangular Wave Generator Design with Process Corners Compensation", IMSTW 2015, Section II.
.subckt redramp_cmp_l_4m VDD VSS PD VBPC RAMP VL LOB

* tail
XT_0 tail VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the VBPC diode; six units, 29 uA, within 47 uA for the cell
XT_1 tail VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_2 tail VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_3 tail VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_4 tail VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_5 tail VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
* Low-Vt devices: with the 1.8 V PMOS the pair's VSG left the tail no headroom at ss 1.62 V -40 C.
X1_0 x RAMP tail VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 72 um2 a side, 1.7 mV of Vt mismatch (1.88 mV for 60 um2 over 80 samples); L 1.5 matches better than L 0.5; gm/ID 13 at 7 uA
X1_1 x RAMP tail VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
X2_0 b VL tail VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ matches X1
X2_1 b VL tail VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=1.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* mirror load
X3_0 b b VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2.4 uA a unit, gm/ID 9.5, so a unit's mismatch reaches the input at 0.7; 2.7 mV a unit pair; b 0.8 V at ss -40 C leaves the pair 0.46 V
X3_1 b b VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_2 b b VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_3 b b VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_4 b b VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
X3_5 b b VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_0 x b VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches X3, the mirror's output side
X4_1 x b VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_2 x b VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_3 x b VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_4 x b VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
X4_5 x b VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* x keeper
* While RAMP is above VL the follower feeds x from y, so x rests less than 0.1 V under its trip instead
* of falling to VSS. Its drain is the tail, not VDD: it then takes half the tail current that X1 would carry,
* b carries I/2 at rest as at the trip, and the slow long-L mirror need not move before a crossing.
* At the trip y sits about 0.1 V over x, under the follower's threshold, and it is off.
XF tail y x VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, for little overlap between x and y; y rests 0.65 V over its trip

* diode-clamped common-source stage
X5_0 y x VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 uA each at x = b; not a mirror unit, for 3 fF on x; its VGS tracks b within 40 mV and the first stage's gain of 50 divides that
X5_1 y x VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads of the later stages
* The loads are 1/0.5 copies of a local diode, not 8/1.5 units of VBPC: an 8/1.5 unit puts about 6 fF on
* y or z for its 4.8 uA, a 1/0.5 copy about 1 fF. The diode takes its current from the mirror node b,
* which stays at I/2 while RAMP is above VL.
XR0_0 pr b VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two mirror units, 4.8 uA into the local diode
XR0_1 pr b VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1 pr pr VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local diode, gm/ID 7 at 4.8 uA; VSG 1.28 V at ss -40 C
XL2 y pr VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one diode copy, 4.8 uA, all of it in X5 at the trip
XC VDD b y VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamp: holds y one VGS under b after a crossing, so y returns quickly; off at the trip

* high-gain common-source stage
X10 z y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ trips at 9.6 uA with y about 0.1 V over x, where the keeper is off
XL3_0 z pr VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two diode copies, 9.6 uA, the rising edge of z
XL3_1 z pr VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter
X11 LOB z VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up sets the trip low, so the rise of z is shorter
X12 LOB z VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ active edge, about 7 fF of latch input

* power-down
* VBPC is at VDD, so the tail and the local loads carry nothing; every inner node is pulled low and LOB held high.
X15 b PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
X16 x PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
X17 y PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
X18 z PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LOB held high
.ends
