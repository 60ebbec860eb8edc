* redramp sizing sweeps: sky130 1.8 V MOS and res_high_po at one corner
* make_tables.py rewrites the .lib, .temp and vdd lines for each corner and adds
* the passive corner after the .lib line.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param iunit={10u/29}

* gm/ID devices
* The pfets sit at the mirror image of the nfet bias (source and bulk at 0, gate
* and drain negative), so one VG and one VD sweep both polarities.
VG g 0 0
VD d 0 0.2
EGP gp 0 g 0 -1
EDP dp 0 d 0 -1
XN0P15 d g 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN0P6 d g 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1P5 d g 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN3 d g 0 0 sky130_fd_pr__nfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN5 d g 0 0 sky130_fd_pr__nfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN0P15W1 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0P15 dp gp 0 0 sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP0P6 dp gp 0 0 sky130_fd_pr__pfet_01v8 W=8 L=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1P5 dp gp 0 0 sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP3 dp gp 0 0 sky130_fd_pr__pfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP5 dp gp 0 0 sky130_fd_pr__pfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP0P15W1 dp gp 0 0 sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Unit output curves
* Each output device takes its gate from a diode of its own size at the unit
* current, as in the arrays, and VK sweeps the drains.
VK k 0 0.6
EKP kp 0 k 0 -1
IKN1P5 0 kgn1p5 {iunit}
IKN3 0 kgn3 {iunit}
IKN5 0 kgn5 {iunit}
IKP1P5 kgp1p5 0 {iunit}
IKP3 kgp3 0 {iunit}
IKP5 kgp5 0 {iunit}
XKNREF1P5 kgn1p5 kgn1p5 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKNREF3 kgn3 kgn3 0 0 sky130_fd_pr__nfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKNREF5 kgn5 kgn5 0 0 sky130_fd_pr__nfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKN1P5 k kgn1p5 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKN3 k kgn3 0 0 sky130_fd_pr__nfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKN5 k kgn5 0 0 sky130_fd_pr__nfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKPREF1P5 kgp1p5 kgp1p5 0 0 sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKPREF3 kgp3 kgp3 0 0 sky130_fd_pr__pfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKPREF5 kgp5 kgp5 0 0 sky130_fd_pr__pfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKP1P5 kp kgp1p5 0 0 sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKP3 kp kgp3 0 0 sky130_fd_pr__pfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKP5 kp kgp5 0 0 sky130_fd_pr__pfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Diodes with the source raised
* The cascodes sit on the source devices' drains, so their gate-source voltage
* carries body effect. VB sweeps the source of a diode at the unit current.
VB bs 0 0
EBP bsp 0 bs 0 -1
IBN1P5 0 bgn1p5 {iunit}
IBN3 0 bgn3 {iunit}
IBN5 0 bgn5 {iunit}
IBP1P5 bgp1p5 0 {iunit}
IBP3 bgp3 0 {iunit}
IBP5 bgp5 0 {iunit}
XBN1P5 bgn1p5 bgn1p5 bs 0 sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBN3 bgn3 bgn3 bs 0 sky130_fd_pr__nfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBN5 bgn5 bgn5 bs 0 sky130_fd_pr__nfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBP1P5 bgp1p5 bgp1p5 bsp 0 sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBP3 bgp3 bgp3 bsp 0 sky130_fd_pr__pfet_01v8 W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBP5 bgp5 bgp5 bsp 0 sky130_fd_pr__pfet_01v8 W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Switches, 10 mV across
* Gates at the rails and bulks at their own rail, as in the core. VS sweeps
* the channel voltage.
VSUP sup 0 {vdd}
VS sl 0 0
VSDROP sh sl 0.01
XSN sh sup sl 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP sl 0 sh sup sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Switches at the full branch current
* A current source stands in for the array behind each switch, so the drop
* includes the switch's own saturation where its gate drive runs out.
VR ramp 0 0.4
ISN1 sn1 0 11.4u
XSWN1 ramp sup sn1 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ISN2 sn2 0 11.4u
XSWN2 ramp sup sn2 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ISN4 sn4 0 11.4u
XSWN4 ramp sup sn4 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
ISN8 sn8 0 11.4u
XSWN8 ramp sup sn8 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
ISP1 0 sp1 11.4u
XSWP1 ramp 0 sp1 sup sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ISP2 0 sp2 11.4u
XSWP2 ramp 0 sp2 sup sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ISP4 0 sp4 11.4u
XSWP4 ramp 0 sp4 sup sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
ISP8 0 sp8 11.4u
XSWP8 ramp 0 sp8 sup sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bias resistors at 10 uA
IR10 0 r10 10u
IR50 0 r50 10u
XR10 r10 0 0 sky130_fd_pr__res_high_po_0p35 L=10
XR50 r50 0 0 sky130_fd_pr__res_high_po_0p35 L=50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @m.xn0p15.msky130_fd_pr__nfet_01v8[id] @m.xn0p15.msky130_fd_pr__nfet_01v8[gm] @m.xn0p15.msky130_fd_pr__nfet_01v8[gds] @m.xn0p15.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn0p6.msky130_fd_pr__nfet_01v8[id] @m.xn0p6.msky130_fd_pr__nfet_01v8[gm] @m.xn0p6.msky130_fd_pr__nfet_01v8[gds] @m.xn0p6.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn1p5.msky130_fd_pr__nfet_01v8[id] @m.xn1p5.msky130_fd_pr__nfet_01v8[gm] @m.xn1p5.msky130_fd_pr__nfet_01v8[gds] @m.xn1p5.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn3.msky130_fd_pr__nfet_01v8[id] @m.xn3.msky130_fd_pr__nfet_01v8[gm] @m.xn3.msky130_fd_pr__nfet_01v8[gds] @m.xn3.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn5.msky130_fd_pr__nfet_01v8[id] @m.xn5.msky130_fd_pr__nfet_01v8[gm] @m.xn5.msky130_fd_pr__nfet_01v8[gds] @m.xn5.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn0p15w1.msky130_fd_pr__nfet_01v8[id] @m.xn0p15w1.msky130_fd_pr__nfet_01v8[gm] @m.xn0p15w1.msky130_fd_pr__nfet_01v8[gds] @m.xn0p15w1.msky130_fd_pr__nfet_01v8[cgg]
save @m.xp0p15.msky130_fd_pr__pfet_01v8[id] @m.xp0p15.msky130_fd_pr__pfet_01v8[gm] @m.xp0p15.msky130_fd_pr__pfet_01v8[gds] @m.xp0p15.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp0p6.msky130_fd_pr__pfet_01v8[id] @m.xp0p6.msky130_fd_pr__pfet_01v8[gm] @m.xp0p6.msky130_fd_pr__pfet_01v8[gds] @m.xp0p6.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp1p5.msky130_fd_pr__pfet_01v8[id] @m.xp1p5.msky130_fd_pr__pfet_01v8[gm] @m.xp1p5.msky130_fd_pr__pfet_01v8[gds] @m.xp1p5.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp3.msky130_fd_pr__pfet_01v8[id] @m.xp3.msky130_fd_pr__pfet_01v8[gm] @m.xp3.msky130_fd_pr__pfet_01v8[gds] @m.xp3.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp5.msky130_fd_pr__pfet_01v8[id] @m.xp5.msky130_fd_pr__pfet_01v8[gm] @m.xp5.msky130_fd_pr__pfet_01v8[gds] @m.xp5.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp0p15w1.msky130_fd_pr__pfet_01v8[id] @m.xp0p15w1.msky130_fd_pr__pfet_01v8[gm] @m.xp0p15w1.msky130_fd_pr__pfet_01v8[gds] @m.xp0p15w1.msky130_fd_pr__pfet_01v8[cgg]
save @m.xkn1p5.msky130_fd_pr__nfet_01v8[id] @m.xkn3.msky130_fd_pr__nfet_01v8[id] @m.xkn5.msky130_fd_pr__nfet_01v8[id]
save @m.xkp1p5.msky130_fd_pr__pfet_01v8[id] @m.xkp3.msky130_fd_pr__pfet_01v8[id] @m.xkp5.msky130_fd_pr__pfet_01v8[id]
save kgn1p5 kgn3 kgn5 kgp1p5 kgp3 kgp5 k bs bsp bgn1p5 bgn3 bgn5 bgp1p5 bgp3 bgp5 sl
save @m.xsn.msky130_fd_pr__nfet_01v8[id] @m.xsp.msky130_fd_pr__pfet_01v8[id] r10 r50
save ramp sn1 sn2 sn4 sn8 sp1 sp2 sp4 sp8

* gm/ID at both drain voltages
alter VD dc=0.2
dc VG 0 1.8 0.01
wrdata gmid_vds0p2.txt @m.xn0p15.msky130_fd_pr__nfet_01v8[id] @m.xn0p15.msky130_fd_pr__nfet_01v8[gm] @m.xn0p15.msky130_fd_pr__nfet_01v8[gds] @m.xn0p15.msky130_fd_pr__nfet_01v8[cgg] @m.xn0p6.msky130_fd_pr__nfet_01v8[id] @m.xn0p6.msky130_fd_pr__nfet_01v8[gm] @m.xn0p6.msky130_fd_pr__nfet_01v8[gds] @m.xn0p6.msky130_fd_pr__nfet_01v8[cgg] @m.xn1p5.msky130_fd_pr__nfet_01v8[id] @m.xn1p5.msky130_fd_pr__nfet_01v8[gm] @m.xn1p5.msky130_fd_pr__nfet_01v8[gds] @m.xn1p5.msky130_fd_pr__nfet_01v8[cgg] @m.xn3.msky130_fd_pr__nfet_01v8[id] @m.xn3.msky130_fd_pr__nfet_01v8[gm] @m.xn3.msky130_fd_pr__nfet_01v8[gds] @m.xn3.msky130_fd_pr__nfet_01v8[cgg] @m.xn5.msky130_fd_pr__nfet_01v8[id] @m.xn5.msky130_fd_pr__nfet_01v8[gm] @m.xn5.msky130_fd_pr__nfet_01v8[gds] @m.xn5.msky130_fd_pr__nfet_01v8[cgg] @m.xn0p15w1.msky130_fd_pr__nfet_01v8[id] @m.xn0p15w1.msky130_fd_pr__nfet_01v8[gm] @m.xn0p15w1.msky130_fd_pr__nfet_01v8[gds] @m.xn0p15w1.msky130_fd_pr__nfet_01v8[cgg] @m.xp0p15.msky130_fd_pr__pfet_01v8[id] @m.xp0p15.msky130_fd_pr__pfet_01v8[gm] @m.xp0p15.msky130_fd_pr__pfet_01v8[gds] @m.xp0p15.msky130_fd_pr__pfet_01v8[cgg] @m.xp0p6.msky130_fd_pr__pfet_01v8[id] @m.xp0p6.msky130_fd_pr__pfet_01v8[gm] @m.xp0p6.msky130_fd_pr__pfet_01v8[gds] @m.xp0p6.msky130_fd_pr__pfet_01v8[cgg] @m.xp1p5.msky130_fd_pr__pfet_01v8[id] @m.xp1p5.msky130_fd_pr__pfet_01v8[gm] @m.xp1p5.msky130_fd_pr__pfet_01v8[gds] @m.xp1p5.msky130_fd_pr__pfet_01v8[cgg] @m.xp3.msky130_fd_pr__pfet_01v8[id] @m.xp3.msky130_fd_pr__pfet_01v8[gm] @m.xp3.msky130_fd_pr__pfet_01v8[gds] @m.xp3.msky130_fd_pr__pfet_01v8[cgg] @m.xp5.msky130_fd_pr__pfet_01v8[id] @m.xp5.msky130_fd_pr__pfet_01v8[gm] @m.xp5.msky130_fd_pr__pfet_01v8[gds] @m.xp5.msky130_fd_pr__pfet_01v8[cgg] @m.xp0p15w1.msky130_fd_pr__pfet_01v8[id] @m.xp0p15w1.msky130_fd_pr__pfet_01v8[gm] @m.xp0p15w1.msky130_fd_pr__pfet_01v8[gds] @m.xp0p15w1.msky130_fd_pr__pfet_01v8[cgg]
alter VD dc=0.6
dc VG 0 1.8 0.01
wrdata gmid_vds0p6.txt @m.xn0p15.msky130_fd_pr__nfet_01v8[id] @m.xn0p15.msky130_fd_pr__nfet_01v8[gm] @m.xn0p15.msky130_fd_pr__nfet_01v8[gds] @m.xn0p15.msky130_fd_pr__nfet_01v8[cgg] @m.xn0p6.msky130_fd_pr__nfet_01v8[id] @m.xn0p6.msky130_fd_pr__nfet_01v8[gm] @m.xn0p6.msky130_fd_pr__nfet_01v8[gds] @m.xn0p6.msky130_fd_pr__nfet_01v8[cgg] @m.xn1p5.msky130_fd_pr__nfet_01v8[id] @m.xn1p5.msky130_fd_pr__nfet_01v8[gm] @m.xn1p5.msky130_fd_pr__nfet_01v8[gds] @m.xn1p5.msky130_fd_pr__nfet_01v8[cgg] @m.xn3.msky130_fd_pr__nfet_01v8[id] @m.xn3.msky130_fd_pr__nfet_01v8[gm] @m.xn3.msky130_fd_pr__nfet_01v8[gds] @m.xn3.msky130_fd_pr__nfet_01v8[cgg] @m.xn5.msky130_fd_pr__nfet_01v8[id] @m.xn5.msky130_fd_pr__nfet_01v8[gm] @m.xn5.msky130_fd_pr__nfet_01v8[gds] @m.xn5.msky130_fd_pr__nfet_01v8[cgg] @m.xn0p15w1.msky130_fd_pr__nfet_01v8[id] @m.xn0p15w1.msky130_fd_pr__nfet_01v8[gm] @m.xn0p15w1.msky130_fd_pr__nfet_01v8[gds] @m.xn0p15w1.msky130_fd_pr__nfet_01v8[cgg] @m.xp0p15.msky130_fd_pr__pfet_01v8[id] @m.xp0p15.msky130_fd_pr__pfet_01v8[gm] @m.xp0p15.msky130_fd_pr__pfet_01v8[gds] @m.xp0p15.msky130_fd_pr__pfet_01v8[cgg] @m.xp0p6.msky130_fd_pr__pfet_01v8[id] @m.xp0p6.msky130_fd_pr__pfet_01v8[gm] @m.xp0p6.msky130_fd_pr__pfet_01v8[gds] @m.xp0p6.msky130_fd_pr__pfet_01v8[cgg] @m.xp1p5.msky130_fd_pr__pfet_01v8[id] @m.xp1p5.msky130_fd_pr__pfet_01v8[gm] @m.xp1p5.msky130_fd_pr__pfet_01v8[gds] @m.xp1p5.msky130_fd_pr__pfet_01v8[cgg] @m.xp3.msky130_fd_pr__pfet_01v8[id] @m.xp3.msky130_fd_pr__pfet_01v8[gm] @m.xp3.msky130_fd_pr__pfet_01v8[gds] @m.xp3.msky130_fd_pr__pfet_01v8[cgg] @m.xp5.msky130_fd_pr__pfet_01v8[id] @m.xp5.msky130_fd_pr__pfet_01v8[gm] @m.xp5.msky130_fd_pr__pfet_01v8[gds] @m.xp5.msky130_fd_pr__pfet_01v8[cgg] @m.xp0p15w1.msky130_fd_pr__pfet_01v8[id] @m.xp0p15w1.msky130_fd_pr__pfet_01v8[gm] @m.xp0p15w1.msky130_fd_pr__pfet_01v8[gds] @m.xp0p15w1.msky130_fd_pr__pfet_01v8[cgg]

* Unit output curves
dc VK 0 0.8 0.002
wrdata knee.txt @m.xkn1p5.msky130_fd_pr__nfet_01v8[id] @m.xkn3.msky130_fd_pr__nfet_01v8[id] @m.xkn5.msky130_fd_pr__nfet_01v8[id] @m.xkp1p5.msky130_fd_pr__pfet_01v8[id] @m.xkp3.msky130_fd_pr__pfet_01v8[id] @m.xkp5.msky130_fd_pr__pfet_01v8[id] v(kgn1p5) v(kgn3) v(kgn5) v(kgp1p5) v(kgp3) v(kgp5)

* Raised-source diodes
dc VB 0 0.4 0.01
wrdata body.txt v(bgn1p5)-v(bs) v(bgn3)-v(bs) v(bgn5)-v(bs) v(bsp)-v(bgp1p5) v(bsp)-v(bgp3) v(bsp)-v(bgp5)

* Switch channel sweep
dc VS 0 1.5 0.01
wrdata switch.txt @m.xsn.msky130_fd_pr__nfet_01v8[id] @m.xsp.msky130_fd_pr__pfet_01v8[id]

* Switch drop at the branch current
dc VR 0 1.5 0.01
wrdata switch_current.txt v(ramp)-v(sn1) v(ramp)-v(sn2) v(ramp)-v(sn4) v(ramp)-v(sn8) v(sp1)-v(ramp) v(sp2)-v(ramp) v(sp4)-v(ramp) v(sp8)-v(ramp)

* Resistors
op
wrdata resistor.txt v(r10) v(r50)
quit
.endc
.end
