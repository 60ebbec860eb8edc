* redramp_latch: NAND SR latch with power-down parking, switch and CLK drivers
.subckt redramp_latch VDD VSS PD HIB LOB READY CHGB CLK PARK HOLD

* input polarities
XP1 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XN1 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at L 0.35 against leakage
XP2 lo LOB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XN2 lo LOB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at L 0.35 against leakage
XP3 hi HIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XN3 hi HIB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at L 0.35 against leakage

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

* charge request: sb = not((lo and pdb) or HOLD)
XPA sb lo y1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at L 0.35 against leakage
XPB sb pdb y1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at L 0.35 against leakage
XPC y1 HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at L 0.35 against leakage
XNA sb lo y2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
XNB y2 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
XNC sb HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at L 0.35 against leakage

* discharge request: rb = not((PD and parkb) or (hi and holdb)); PD forces discharge until parked.
* hi is ignored while HOLD is high, because cmp_h may glitch while it wakes.
XPD rb PD y3 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at L 0.35 against leakage
XPE rb parkb y3 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at L 0.35 against leakage
XPF y3 hi VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at L 0.35 against leakage
XPG2 y3 holdb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at L 0.35 against leakage
XND rb PD y4 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
XNE y4 parkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
XNF rb hi y5 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
XNF2 y5 holdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage

* NAND SR latch: chg = NAND(sb, chgb_i), chgb_i = NAND(rb, chg)
XPG chg sb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XPH chg chgb_i VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XNG chg sb x9 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
XNH x9 chgb_i VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
XPI chgb_i rb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XPJ chgb_i chg VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at L 0.35 against leakage
XNI chgb_i rb x10 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage
XNJ x10 chg VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at L 0.35 against leakage

* switch driver: two inverters, the last one sized for the core's steering gates (about 20 fF)
XPK chgd chgb_i VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch driver
XNK chgd chgb_i VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch driver
XPL CHGB chgd VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch driver
XNL CHGB chgd VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch driver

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
.ends redramp_latch
