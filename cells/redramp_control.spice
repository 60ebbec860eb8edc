* redramp_control: the core's gate logic, power-down and steering polarities and the trim decode
.subckt redramp_control VDD VSS PD HOLD TRIM0 TRIM1 TRIM2 CHGB PDB CHG SPR SPRB EN0 EN1 EN2 ENB0 ENB1 ENB2

* control polarities
XIPD PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, L 0.35 against leakage
XNPD PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, L 0.35 against leakage
* CHG drives half of the steering gates, so it gets twice the minimum inverter
XICH CHG CHGB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the NMOS switches and the NAND
XNCH CHG CHGB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the NMOS switches and the NAND
* The charge array goes to its dump while held: switching its cascode gates on PD would otherwise
* push about 0.1 pC from its output into RAMP and the VL tap (7 mV at the restart, wake bench).
* The discharge array needs no gating, because holding sets the latch to charge.
* spr = NAND(chg, holdb) drives the charge switch to RAMP and, inverted, its dump switch
XIHD holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, L 0.35 against leakage
XNHD holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, L 0.35 against leakage
XPSA SPR CHG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering gate, L 0.35 against leakage
XPSB SPR holdb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering gate, L 0.35 against leakage
XNSA SPR CHG xs VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering gate, L 0.35 against leakage
XNSB xs holdb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering gate, L 0.35 against leakage
XISP SPRB SPR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering gate, L 0.35 against leakage
XNSP SPRB SPR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering gate, L 0.35 against leakage

* trim decode: enb_k = NAND(TRIMk, pdb), en_k = not enb_k
XPA0 ENB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XPB0 ENB0 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XNA0 ENB0 TRIM0 x0 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ decode gate, L 0.35 against leakage
XNB0 x0 PDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ decode gate, L 0.35 against leakage
XIE0 EN0 ENB0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XNE0 EN0 ENB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode gate, L 0.35 against leakage

XPA1 ENB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XPB1 ENB1 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XNA1 ENB1 TRIM1 x1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ decode gate, L 0.35 against leakage
XNB1 x1 PDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ decode gate, L 0.35 against leakage
XIE1 EN1 ENB1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XNE1 EN1 ENB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode gate, L 0.35 against leakage

XPA2 ENB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XPB2 ENB2 PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XNA2 ENB2 TRIM2 x2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ decode gate, L 0.35 against leakage
XNB2 x2 PDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ decode gate, L 0.35 against leakage
XIE2 EN2 ENB2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XNE2 EN2 ENB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode gate, L 0.35 against leakage

* NMOS cascode gate lines: VCN through a transmission gate, VSS when off.
* Imin follows pdb alone.
.ends redramp_control
