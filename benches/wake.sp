redramp wake: start after power-down, and a restart after a short PD pulse
.param t0=0 t1=0 t2=1
* tp is the second case's PD pulse; the first case keeps it after the end of its run
.param tp=20u

Vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 {tp} 0 {tp+1n} {vdd} {tp+0.5u} {vdd} {tp+0.501u} 0)
Rpd pd_src pd 500
.include benches/fixture.spice

.save v(ramp) v(clk) v(xdut.vl) v(xdut.ready) v(xdut.hold)
.tran 0.4n 7u 0 0.5n
.control
run
write wake1.raw v(ramp) v(clk) v(xdut.vl) v(xdut.ready) v(xdut.hold)

* second case: PD rises as RAMP turns at VH (CLK falling) after 5 us, for 0.5 us
meas tran tvh when v(clk)=0.9 fall=1 from=5u
let tvh_us = tvh * 1e6
echo "pulse_at_us = $&tvh_us"
alterparam tp = $&tvh
reset
tran 0.4n 8.2u 0 0.5n
write wake2.raw v(ramp) v(clk) v(xdut.vl)
.endc
.end
