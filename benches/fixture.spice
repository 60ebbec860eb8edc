* redramp bench fixture: supply, bench inputs and the loads of the part.
* The deck drives nodes pd and trim0 to trim2 and adds the part as xdut.

* bench supply; the IP's own VDD pin is behind vddm, so its current excludes the bench inputs
VDD vdd 0 {vdd}
Vddm vdd vdd_ip 0

* 10 uA with 10 MOhm and 1 pF to VDD, VREF through 1 kOhm
Ibias vdd ibias {ibias}
Rbias vdd ibias 10Meg
Cbias vdd ibias 1p
Vref vref_src 0 {vref}
Rref vref_src vref 1k

* KLU for the whole circuit's transients; the .noise decks keep Sparse, which KLU breaks
.options klu

* the user's PWM comparator on RAMP and its CLK load
Cramp ramp 0 200f
Cclk clk 0 50f
