* redramp_cmp_l: low-threshold comparator, PMOS pair
* Stages after Moursy, Iskander and Louerat, "Automated Triangular Wave Generator Design with Process Corners Compensation", IMSTW 2015, Section II.
.subckt redramp_cmp_l VDD VSS PD VBPC RAMP VL LOB

* input pair with mirror load
XT tail VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four bias copies, 19 uA; more would break the current budget
X1 x RAMP tail VDD sky130_fd_pr__pfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide and short, so the tail keeps 0.3 V at ss -40 C
X2 b VL tail VDD sky130_fd_pr__pfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches X1
X3_0 b b VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit, 2.5 uA; small for a light node x
X3_1 b b VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X3_2 b b VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X3_3 b b VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X4_0 x b VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X4_1 x b VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X4_2 x b VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit
X4_3 x b VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ mirror unit

* diode-clamped common-source stage
X5 y x VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ one mirror unit, 2.5 uA when x sits at b, so the pair sees equal drains
XL2 y VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one bias copy, 4.8 uA
X9 y y VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clamp, 2.5 uA at the trip; short L for a small swing

* high-gain common-source stage
X10_0 z y VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two clamp units, 5 uA at the trip
X10_1 z y VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ second unit
XL3 z VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one bias copy, 4.8 uA

* output inverter
X11 LOB z VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up sets the trip low, so z swings less
X12 LOB z VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ active edge, 5 fF latch input

* power-down
X15 b PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
X16 x PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
X17 y PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
X18 z PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LOB held high
.ends
