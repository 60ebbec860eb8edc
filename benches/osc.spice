* osc bench: the part untrimmed, released from power-down at 0.2 us and run for four target periods
* before 6.4 periods of measurement (redramp.windows); the time step follows the period
.param t0=0 t1=0 t2=1

* PD high at time zero, released at 0.2 us with a 1 ns edge, through 500 Ohm
Vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Rpd pd_src pd 500
.include benches/fixture.spice
.include benches/code.spice

.save v(ramp) v(clk) i(vddm)
.tran 0.4n {0.2u + 10.4/fclk} 0 {1/(500*fclk)}
.control
run
write osc.raw v(ramp) v(clk) i(vddm)
.endc
