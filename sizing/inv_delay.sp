* redramp sizing: inverter delay and slew at one corner
* make_tables.py rewrites the .lib, .temp and vdd lines for each corner.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

* Driver, inverter under test and load
* A copy of the inverter drives the one under test, so its input edge is the
* edge of a fanout-of-one stage rather than the pulse source's.
.subckt stage a out vdd vss wn=1 cload=5f
XDRIVEN mid a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XDRIVEP mid a vdd vdd sky130_fd_pr__pfet_01v8 W={2*wn} L=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
XN out mid vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP out mid vdd vdd sky130_fd_pr__pfet_01v8 W={2*wn} L=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
CLOAD out vss {cload}
.ends stage

VDD vdd 0 {vdd}
VSS vss 0 0
VIN a 0 PULSE(0 {vdd} 1n 100p 100p 5n 10n)

XN0P42C5 a out_n0p42_c5 vdd vss stage wn=0.42 cload=5f
XN0P42C20 a out_n0p42_c20 vdd vss stage wn=0.42 cload=20f
XN0P42C50 a out_n0p42_c50 vdd vss stage wn=0.42 cload=50f
XN1C5 a out_n1_c5 vdd vss stage wn=1 cload=5f
XN1C20 a out_n1_c20 vdd vss stage wn=1 cload=20f
XN1C50 a out_n1_c50 vdd vss stage wn=1 cload=50f
XN2C5 a out_n2_c5 vdd vss stage wn=2 cload=5f
XN2C20 a out_n2_c20 vdd vss stage wn=2 cload=20f
XN2C50 a out_n2_c50 vdd vss stage wn=2 cload=50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xn0p42c5.mid out_n0p42_c5 xn0p42c20.mid out_n0p42_c20 xn0p42c50.mid out_n0p42_c50
save xn1c5.mid out_n1_c5 xn1c20.mid out_n1_c20 xn1c50.mid out_n1_c50
save xn2c5.mid out_n2_c5 xn2c20.mid out_n2_c20 xn2c50.mid out_n2_c50
tran 2p 11n 0 2p
wrdata inverter.txt v(xn0p42c5.mid) v(out_n0p42_c5) v(xn0p42c20.mid) v(out_n0p42_c20) v(xn0p42c50.mid) v(out_n0p42_c50) v(xn1c5.mid) v(out_n1_c5) v(xn1c20.mid) v(out_n1_c20) v(xn1c50.mid) v(out_n1_c50) v(xn2c5.mid) v(out_n2_c5) v(xn2c20.mid) v(out_n2_c20) v(xn2c50.mid) v(out_n2_c50)
quit
.endc
.end
