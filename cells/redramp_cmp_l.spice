* redramp_cmp_l: low-threshold comparator, PMOS pair
* Stages after Moursy, Iskander and Louerat, "Automated Triangular Wave Generator Design with Process Corners Compensation", IMSTW 2015, Section II.
.subckt redramp_cmp_l VDD VSS PD VBPC RAMP VL LOB

* tail
XT_0 tail VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the VBPC diode; six units, 29 uA, within the 40 uA budget
XT_1 tail VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_2 tail VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_3 tail VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_4 tail VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT_5 tail VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
* Low-Vt devices: with the 1.8 V PMOS the pair's VSG left the tail 57 mV at ss 1.62 V -40 C.
X1_0 x RAMP tail VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 60 um2 a side, 1.4 mV of Vt mismatch; more area runs past 6 ns; six 10 um fingers, since a 30 um finger leaves diffusion over 15 um from the well tap; shared drains keep x light
X1_1 x RAMP tail VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
X2_0 b VL tail VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ matches X1
X2_1 b VL tail VDD sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* mirror load
X3_0 b b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.4 uA a unit; long L for low gm against the pair, b low enough for 0.15 V of pair VSD at ff 1.62 V 105 C
X3_1 b b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X3_2 b b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X3_3 b b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X3_4 b b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X3_5 b b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X4_0 x b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X4_1 x b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X4_2 x b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X4_3 x b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X4_4 x b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X4_5 x b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode-clamped common-source stage
X5 y x VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one mirror unit, 2.4 uA when x sits at b, so the pair sees equal drains
XL2 y VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one bias copy, 4.8 uA
X9 y y VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clamp, 2.4 uA at the trip; short L for a small swing

* high-gain common-source stage
X10_0 z y VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two clamp units, 4.8 uA at the trip
X10_1 z y VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XL3 z VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one bias copy, 4.8 uA

* output inverter
X11 LOB z VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up sets the trip low, so the slow rise of z is shorter
X12 LOB z VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ active edge, 5 fF latch input

* power-down
X15 b PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
X16 x PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
X17 y PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
X18 z PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LOB held high
.ends
