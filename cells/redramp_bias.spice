* redramp_bias: cascoded NMOS/PMOS bias mirror with power-down gating
.subckt redramp_bias VDD VSS PD IBIAS VBN VCN VBP VCP VBNC VBPC

* power-down polarity
XIP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PD inverter, L 0.35 against leakage
XIN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD inverter, L 0.35 against leakage

* NMOS input stack, fed by IBIAS alone, so it stays biased in power-down.
* The cascode gate sits at the IBIAS pin and the 20 kOhm drop below it sets the sources' VDS to about 0.2 V.
XRN IBIAS VBN VSS sky130_fd_pr__res_high_po_0p35 l=19.14 $ 20 kOhm at 10 uA: about 0.2 V across the sources
XMNC0 VBN IBIAS n1 VSS sky130_fd_pr__nfet_01v8 W=232 L=1.5 ad=67.28 as=67.28 pd=464.58 ps=464.58 $ 29 cascode units at the array density
XMN0 n1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=232 L=3 ad=67.28 as=67.28 pd=464.58 ps=464.58 $ 29 source units, so a unit carries IBIAS/29

* cascode gate line, carries no DC current; the resistor keeps trim-switch kicks off the IBIAS pin
XRF IBIAS VCN VSS sky130_fd_pr__res_high_po_0p35 l=9.09 $ 10 kOhm, no DC current

* NMOS copy feeding the PMOS reference, cascoded from the always-biased stack: 28 units cut on PD
* and one unit that stays on, so VBP rests one unit's current from its working level in power-down
* and wakes in about 0.1 us instead of slewing down from VDD
XMNF0 nf1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=224 L=3 ad=64.96 as=64.96 pd=448.58 ps=448.58 $ 28 units, 9.7 uA
XMNFC nf2 VCN nf1 VSS sky130_fd_pr__nfet_01v8 W=224 L=1.5 ad=64.96 as=64.96 pd=448.58 ps=448.58 $ 28 units, 9.7 uA
* series cut on PD: 8 um keeps its drop at 10 uA under 20 mV
XMNFS VCP pdb nf2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.35: under 20 mV at 10 uA
XMNK0 nk1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, on in power-down too
XMNKC VCP VCN nk1 VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, on in power-down too

* PMOS reference stack, mirror image of the input stack
XRP VBP VCP VSS sky130_fd_pr__res_high_po_0p35 l=19.14 $ 20 kOhm, as XRN
XMPC0 VBP VCP p1 VDD sky130_fd_pr__pfet_01v8 W=232 L=1.5 ad=67.28 as=67.28 pd=464.58 ps=464.58 $ 29 units, as the NMOS stack
XMP0 p1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=232 L=3 ad=67.28 as=67.28 pd=464.58 ps=464.58 $ 29 units, as the NMOS stack

* comparator NMOS tail line: 14 PMOS units (4.8 uA), cut on PD, into an 8/1.5 diode
XMPB0 pb1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=112 L=3 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 14 units, 4.8 uA
XMPBC pb2 VCP pb1 VDD sky130_fd_pr__pfet_01v8 W=112 L=1.5 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 14 units, 4.8 uA
XMPBS VBNC PD pb2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PD cut, small drop at 4.8 uA
XMNBD VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode that the 8/1.5 tail copies mirror
XMNBP VBNC PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PD pull-down

* comparator PMOS tail line: 14 NMOS units from the input stack, cut on PD, into an 8/1.5 diode
XMNP0 nb1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=112 L=3 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 14 units, 4.8 uA
XMNPC nb2 VCN nb1 VSS sky130_fd_pr__nfet_01v8 W=112 L=1.5 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 14 units, 4.8 uA
XMNPS VBPC pdb nb2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PD cut, small drop at 4.8 uA
XMPPD VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode that the 8/1.5 tail copies mirror
XMPPU VBPC pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PD pull-up
.ends redramp_bias
