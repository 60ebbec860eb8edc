* redramp_latch_4m: NAND SR latch with power-down parking and CLK driver, short set and reset paths
.subckt redramp_latch_4m VDD VSS PD HIB LOB READY CHGB CLK PARK HOLD

* input polarities
XP1 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XN1 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at L 0.35 against leakage
XP2 lo LOB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ park latch only
XN2 lo LOB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ park latch only

* park latch: set once RAMP is below VL with PD high, cleared as soon as PD falls
* setb = NAND(PD, lo)
XP4 setb PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XP5 setb lo VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XN4 setb PD x4 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
XN5 x4 lo VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
* park = NAND(setb, parkb)
XP6 park_i setb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XP7 park_i parkb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XN6 park_i setb x6 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
XN7 x6 parkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
* parkb = NAND(PD, park)
XP8 parkb PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XP9 parkb park_i VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XN8 parkb PD x8 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
XN9 x8 park_i VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage

* HOLD: parked, or the bias not yet back after PD fell (READY low); holdb = NOR(park_i, readyb)
XPR readyb READY VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XNR readyb READY VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at L 0.35 against leakage
XPHA h1 park_i VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice the width
XPHB holdb readyb h1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice the width
XNHA holdb park_i VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at L 0.35 against leakage
XNHB holdb readyb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at L 0.35 against leakage
XPHO HOLD holdb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the hold switch and the steering gate
XNHO HOLD holdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the hold switch and the steering gate

* SR latch as two complex gates, so that each comparator edge reaches CHGB through two or three gates.
* chgb_i = not((pdb or park_i) and (HIB or HOLD) and chg): HIB low resets to discharge, PD forces
* discharge until parked, and HIB is ignored while HOLD is high because cmp_h may glitch while it wakes.
* The devices that an active HIB edge switches are at L 0.15; the rest stay at L 0.35 against leakage.
XPA r1 HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ HIB path, series pair at twice the width
XPB chgb_i HIB r1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ HIB path, next to the output
XPC r2 pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PD reset, not timed
XPD chgb_i park_i r2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PD reset, not timed
XPE chgb_i chg VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch feedback, holds only
XNA chgb_i HIB r3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down not timed: CHGB follows chg
XNB chgb_i HOLD r3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down not timed
XNC r3 chg r4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down not timed
XND r4 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down not timed
XNE r4 park_i VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down not timed

* chg = not((LOB or PD) and holdb and chgb_i): LOB low sets to charge, HOLD forces charge.
* The top reversal runs HIB, chgb_i, the three-high pull-down here and the CHGB inverter; the bottom one
* runs LOB, the series pull-up here and the CHGB inverter.
XPF s1 PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LOB path, series pair at twice the width
XPG chg LOB s1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LOB path, next to the output
XPH chg holdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ HOLD sets charge, not timed
XPI chg chgb_i VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch feedback, holds only
XNF chg chgb_i s2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ top path, three-high stack next to the output
XNG s2 LOB s3 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ top path, three-high stack
XNH s2 PD s3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD term, not timed
XNI s3 holdb VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ top path, three-high stack

* switch driver: CHGB is the complement of chg, one gate after it (core steering gates, wire and CHG inverter, about 35 fF)
XPL CHGB chg VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ top reversal edge into 35 fF
XNL CHGB chg VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ bottom reversal edge into 35 fF

* CLK = chg and pdb and holdb; the driver gives 2 ns edges into 50 fF at slow_cold with margin
XPM clkb chg VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XPN clkb pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XPN2 clkb holdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XNM clkb chg x11 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
XNN x11 pdb x12 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
XNN2 x12 holdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
XPO CLK clkb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ driver, 2:1 for equal edges
XNO CLK clkb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ driver, 2:1 for equal edges

* PARK out to the blocks' PD pins (about 60 fF of gates and wire)
XPP parkd park_i VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XNP parkd park_i VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at L 0.35 against leakage
XPQ PARK parkd VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ driver, 2:1 for equal edges
XNQ PARK parkd VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driver, 2:1 for equal edges
.ends redramp_latch_4m
