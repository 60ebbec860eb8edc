redramp headroom: branch currents of both arrays against a forced RAMP
* codes 0, 1, 2 and 4 in both directions; RAMP swept from 0 V to VDD
.param t0=0 t1=0 t2=0 chgb=0

VDD vdd 0 {vdd}
Ibias vdd ibias {ibias}
Rbias vdd ibias 10Meg
Vref vl 0 {vref/3}
Vpd pd 0 0
Vt0 t0_src 0 {t0*vdd}
Vt1 t1_src 0 {t1*vdd}
Vt2 t2_src 0 {t2*vdd}
Rt0 t0_src trim0 500
Rt1 t1_src trim1 500
Rt2 t2_src trim2 500
Vchgb chgb 0 {chgb*vdd}

xbias vdd 0 pd ibias vbn vcn vbp vcp vbnc vbpc redramp_bias
xcore vdd 0 pd trim0 trim1 trim2 chgb vbn vcn vbp vcp vl ramp redramp_core
Cvbnc vbnc 0 1p
Cvbpc vbpc 0 1p

* RAMP forced as a fraction x of VDD; i(vramp) is the current into the core
Vx x 0 0
Eramp rforce 0 x 0 {vdd}
Vramp rforce ramp 0

.control
set wr_singlescale
set wr_vecnames
foreach dir 0 1
  foreach code 0 1 2 4
    if $code = 1
      alterparam t0 = 1
    else
      alterparam t0 = 0
    end
    if $code = 2
      alterparam t1 = 1
    else
      alterparam t1 = 0
    end
    if $code = 4
      alterparam t2 = 1
    else
      alterparam t2 = 0
    end
    alterparam chgb = $dir
    reset
    dc vx 0 1 0.002
    let vr = v(ramp)
    let ir = i(vramp)
    set name = headroom{$dir}x{$code}
    wrdata $name vr ir
  end
end
.endc
.end
