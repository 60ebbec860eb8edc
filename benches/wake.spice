* wake bench: start after power-down, and a restart after a short PD pulse.
* The windows are those of redramp.windows: the first case runs to the end of its final window,
* the second looks for the turn at VH from the final window's first period on and pulses PD for
* one target period there.
.param t0=0 t1=0 t2=1
.param final_end={2.5u + 9/fclk} pulse={1/fclk} tmax={1/(500*fclk)}
.csparam final_end={final_end}
.csparam search={2.5u + 5/fclk}
.csparam restart_end={2.5u + 11.4/fclk}
.csparam tmax={tmax}
* tp is the second case's PD pulse; the first case keeps it after the end of its run
.param tp=1

Vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 {tp} 0 {tp+1n} {vdd} {tp+pulse} {vdd} {tp+pulse+1n} 0)
Rpd pd_src pd 500
.include benches/fixture.spice
.include benches/code.spice

.save v(ramp) v(clk) v(xdut.vl) v(xdut.ready) v(xdut.hold)
.control
tran 0.4n $&final_end 0 $&tmax
write wake1.raw v(ramp) v(clk) v(xdut.vl) v(xdut.ready) v(xdut.hold)

* second case: PD rises as RAMP turns at VH (CLK falling)
meas tran tvh when v(clk)=0.9 fall=1 from=$&search
let tvh_us = tvh * 1e6
echo "pulse_at_us = $&tvh_us"
alterparam tp = $&tvh
reset
tran 0.4n $&restart_end 0 $&tmax
write wake2.raw v(ramp) v(clk) v(xdut.vl)
.endc
