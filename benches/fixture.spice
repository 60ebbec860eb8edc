* redramp bench fixture: supply, bench inputs, the IP and its loads.
* The deck sets t0, t1, t2 (the trim code's bits) and drives node pd.

* bench supply; the IP's own VDD pin is behind vddm, so its current excludes the bench inputs
VDD vdd 0 {vdd}
Vddm vdd vdd_ip 0

* 10 uA with 10 MOhm and 1 pF to VDD, VREF through 1 kOhm
Ibias vdd ibias {ibias}
Rbias vdd ibias 10Meg
Cbias vdd ibias 1p
Vref vref_src 0 {vref}
Rref vref_src vref 1k

* static trim code through 500 Ohm
Vt0 t0_src 0 {t0*vdd}
Vt1 t1_src 0 {t1*vdd}
Vt2 t2_src 0 {t2*vdd}
Rt0 t0_src trim0 500
Rt1 t1_src trim1 500
Rt2 t2_src trim2 500

.include cells/redramp.spice
xdut vdd_ip 0 pd trim0 trim1 trim2 ibias vref ramp clk redramp

* the user's PWM comparator on RAMP and its CLK load
Cramp ramp 0 200f
Cclk clk 0 50f
