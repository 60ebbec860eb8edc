redramp_bias pd: supply current of the bias alone in power-down

* the bias's own VDD pin behind vddm, so the bench inputs are excluded
VDD vdd 0 {vdd}
Vddm vdd vdd_ip 0

* IBIAS as the bench fixture feeds it, PD high through 500 Ohm
Ibias vdd ibias {ibias}
Rbias vdd ibias 10Meg
Cbias vdd ibias 1p
Vpd pd_src 0 {vdd}
Rpd pd_src pd 500

xbias vdd_ip 0 pd ibias vbn vcn vbp vcp vbnc vbpc ready redramp_bias
Cvbnc vbnc 0 1p
Cvbpc vbpc 0 1p

.save i(vddm)
.tran 1n 3u 0 2n
.control
run
meas tran idd avg i(vddm) from=2u to=3u
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
