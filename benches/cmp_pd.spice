* comparator pd bench: supply current of one comparator in power-down
* The deck adds the comparator on vddc, pd, vbnc or vbpc, ramp and vh or vl.

VDD vdd 0 {vdd}
Vsupply vdd vddc 0

Vpd pd_src 0 {vdd}
Rpd pd_src pd 500

* tail lines as the bias holds them in power-down
Vbnc vbnc 0 0
Vbpc vbpc 0 {vdd}

* RAMP parked at VL, the taps at their levels
Vramp ramp 0 {vref*2/6}
Vvh vh 0 {vref*5/6}
Vvl vl 0 {vref*2/6}

.save i(vsupply)
.tran 1n 3u 0 2n
.control
run
meas tran idd avg i(vsupply) from=2u to=3u
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
