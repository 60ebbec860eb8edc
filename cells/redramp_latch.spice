* redramp_latch: NAND SR latch with power-down parking, switch and CLK drivers
.subckt redramp_latch VDD VSS PD HIB LOB CHGB CLK PARK

* input polarities
XP1 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 lo LOB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 lo LOB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 hi HIB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 hi HIB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* park latch: set once RAMP is below VL with PD high, cleared as soon as PD falls
* setb = NAND(PD, lo)
XP4 setb PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5 setb lo VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 setb PD x4 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN5 x4 lo VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* park = NAND(setb, parkb)
XP6 park_i setb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP7 park_i parkb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6 park_i setb x6 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN7 x6 parkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* parkb = NAND(PD, park)
XP8 parkb PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP9 parkb park_i VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN8 parkb PD x8 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN9 x8 park_i VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* charge request: sb = not((lo and pdb) or park_i)
XPA sb lo y1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB sb pdb y1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC y1 park_i VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA sb lo y2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB y2 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC sb park_i VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* discharge request: rb = not((PD and parkb) or hi); PD forces discharge until parked
XPD rb PD y3 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPE rb parkb y3 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPF y3 hi VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND rb PD y4 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNE y4 parkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNF rb hi VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND SR latch: chg = NAND(sb, chgb_i), chgb_i = NAND(rb, chg)
XPG chg sb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH chg chgb_i VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNG chg sb x9 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH x9 chgb_i VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPI chgb_i rb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPJ chgb_i chg VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI chgb_i rb x10 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNJ x10 chg VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch driver: two inverters, the last one sized for the core's steering gates (about 20 fF)
XPK chgd chgb_i VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK chgd chgb_i VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL CHGB chgd VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNL CHGB chgd VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* CLK = chg and pdb; the driver gives 2 ns edges into 50 fF at slow_cold with margin
XPM clkb chg VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPN clkb pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM clkb chg x11 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNN x11 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPO CLK clkb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO CLK clkb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PARK out to the blocks' PD pins (about 60 fF of gates and wire)
XPP parkd park_i VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP parkd park_i VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQ PARK parkd VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNQ PARK parkd VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends redramp_latch
