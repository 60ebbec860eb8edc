* pd bench: supply current in power-down
.param t0=0 t1=0 t2=1

Vpd pd_src 0 {vdd}
Rpd pd_src pd 500
.include benches/fixture.spice
.include benches/code.spice

.save v(ramp) v(clk) i(vddm)
.tran 1n 3u 0 2n
.control
run
meas tran idd avg i(vddm) from=2u to=3u
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
