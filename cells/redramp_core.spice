* redramp_core: trimmed charge and discharge arrays, steering, hold switch and timing capacitor
.subckt redramp_core VDD VSS PD TRIM0 TRIM1 TRIM2 CHGB VBN VCN VBP VCP VL RAMP

* control polarities
XIPD pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, L 0.35 against leakage
XNPD pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, L 0.35 against leakage
* CHG drives half of the steering gates, so it gets twice the minimum inverter
XICH chg CHGB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the NMOS switches and the NAND
XNCH chg CHGB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the NMOS switches and the NAND
* The charge array goes to its dump while parked: switching its cascode gates on PD would otherwise
* push about 0.1 pC from its output into RAMP and the VL tap (7 mV at the restart, wake bench).
* The discharge array needs no gating, because parking sets the latch to charge.
* spr = NAND(chg, pdb) drives the charge switch to RAMP and, inverted, its dump switch
XPSA spr chg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering gate, L 0.35 against leakage
XPSB spr pdb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering gate, L 0.35 against leakage
XNSA spr chg xs VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering gate, L 0.35 against leakage
XNSB xs pdb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering gate, L 0.35 against leakage
XISP sprb spr VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steering gate, L 0.35 against leakage
XNSP sprb spr VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering gate, L 0.35 against leakage

* trim decode: enb_k = NAND(TRIMk, pdb), en_k = not enb_k
XPA0 enb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XPB0 enb0 pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XNA0 enb0 TRIM0 x0 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ decode gate, L 0.35 against leakage
XNB0 x0 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ decode gate, L 0.35 against leakage
XIE0 en0 enb0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XNE0 en0 enb0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode gate, L 0.35 against leakage

XPA1 enb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XPB1 enb1 pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XNA1 enb1 TRIM1 x1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ decode gate, L 0.35 against leakage
XNB1 x1 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ decode gate, L 0.35 against leakage
XIE1 en1 enb1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XNE1 en1 enb1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode gate, L 0.35 against leakage

XPA2 enb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XPB2 enb2 pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XNA2 enb2 TRIM2 x2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ decode gate, L 0.35 against leakage
XNB2 x2 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ decode gate, L 0.35 against leakage
XIE2 en2 enb2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decode gate, L 0.35 against leakage
XNE2 en2 enb2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode gate, L 0.35 against leakage

* NMOS cascode gate lines: VCN through a transmission gate, VSS when off.
* Imin follows pdb alone.
XTNM gnm pdb VCN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XTPM gnm PD VCN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XOFM gnm PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode off
XTN0 gn0 en0 VCN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XTP0 gn0 enb0 VCN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XOF0 gn0 enb0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode off
XTN1 gn1 en1 VCN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XTP1 gn1 enb1 VCN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XOF1 gn1 enb1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode off
XTN2 gn2 en2 VCN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XTP2 gn2 enb2 VCN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XOF2 gn2 enb2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode off

* PMOS cascode gate lines: VCP through a transmission gate, VDD when off
XUNM gpm pdb VCP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XUPM gpm PD VCP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XONM gpm pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode off
XUN0 gp0 en0 VCP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XUP0 gp0 enb0 VCP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XON0 gp0 en0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode off
XUN1 gp1 en1 VCP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XUP1 gp1 enb1 VCP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XON1 gp1 en1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode off
XUN2 gp2 en2 VCP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XUP2 gp2 enb2 VCP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, static
XON2 gp2 en2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode off

* discharge array: unit 8/3 source (0.345 uA) under an 8/1.5 cascode, Imin 26 units, branches 1, 2, 4
XNSM anm VBN VSS VSS sky130_fd_pr__nfet_01v8 W=208 L=3 ad=60.32 as=60.32 pd=416.58 ps=416.58 $ Imin, 26 units of 8 um
XNCM nout gnm anm VSS sky130_fd_pr__nfet_01v8 W=208 L=1.5 ad=60.32 as=60.32 pd=416.58 ps=416.58 $ Imin, 26 units of 8 um
XNS0 an0 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XNC0 nout gn0 an0 VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XNS1 an1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two units
XNC1 nout gn1 an1 VSS sky130_fd_pr__nfet_01v8 W=16 L=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two units
XNS2 an2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=3 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four units
XNC2 nout gn2 an2 VSS sky130_fd_pr__nfet_01v8 W=32 L=1.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four units

* charge array, the same units in PMOS
XPSM apm VBP VDD VDD sky130_fd_pr__pfet_01v8 W=208 L=3 ad=60.32 as=60.32 pd=416.58 ps=416.58 $ Imin, 26 units of 8 um
XPCM pout gpm apm VDD sky130_fd_pr__pfet_01v8 W=208 L=1.5 ad=60.32 as=60.32 pd=416.58 ps=416.58 $ Imin, 26 units of 8 um
XPS0 ap0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XPC0 pout gp0 ap0 VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XPS1 ap1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two units
XPC1 pout gp1 ap1 VDD sky130_fd_pr__pfet_01v8 W=16 L=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two units
XPS2 ap2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=3 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four units
XPC2 pout gp2 ap2 VDD sky130_fd_pr__pfet_01v8 W=32 L=1.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four units

* steering pairs: discharge while CHGB is high, charge while it is low and PD is low.
* Each switch runs as a second cascode near the ramp's far end (up to 120 mV across the PMOS one at
* 1.03 V, slow_cold); the sizes keep both arrays' knees 0.2 V outside 0.37 to 1.03 V (headroom bench).
XSNR RAMP CHGB nout VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: 8 mV at 11.4 uA at 0.37 V
XSND dumpn chg nout VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: 8 mV at 11.4 uA at 0.37 V
XSPR RAMP spr pout VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: saturates near 1.03 V, knee 0.4 V clear
XSPD dumpp sprb pout VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: saturates near 1.03 V, knee 0.4 V clear

* dump nodes: a diode holds each one mid-supply while its array is idle. dumpn sits at VDD - VSG (0.4 V at
* slow_cold, 1.0 V at fast_hot) rather than at VH, which is part of the reversal step (core bench).
XDN dumpn dumpn VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.5 at 11 uA
XDP dumpp dumpp VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.5 at 11 uA

* power-down hold to the VL tap; 1/0.5 settles the 4.1 pF in under 30 ns
XHLD RAMP PD VL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.5: 4.1 pF in under 30 ns

* timing capacitor, 3.72 pF at tt, top plate on RAMP
XCT RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=43 L=43 $ 43 x 43 um: 3.72 pF at tt
.ends redramp_core
