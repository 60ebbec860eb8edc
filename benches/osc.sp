redramp osc: untrimmed oscillation of the whole circuit
.param t0=0 t1=0 t2=1

* PD high at time zero, released at 0.2 us with a 1 ns edge, through 500 Ohm
Vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Rpd pd_src pd 500
.include benches/fixture.spice

.save v(ramp) v(clk) i(vddm)
.tran 0.4n 5.4u 0 0.5n
.control
run
write osc.raw v(ramp) v(clk) i(vddm)
.endc
.end
