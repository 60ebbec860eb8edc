* redramp array fixture: bias and control with static controls for the part's core.
* The deck sets t0, t1, t2 (the trim code's bits) and chgb (1 to discharge), adds the core as xcore
* and drives node ramp.

VDD vdd 0 {vdd}
Ibias vdd ibias {ibias}
Rbias vdd ibias 10Meg
Vl vl 0 {vref/3}
Vref vref 0 {vref}
Vpd pd 0 0
Vt0 t0_src 0 {t0*vdd}
Vt1 t1_src 0 {t1*vdd}
Vt2 t2_src 0 {t2*vdd}
Rt0 t0_src trim0 500
Rt1 t1_src trim1 500
Rt2 t2_src trim2 500
Vchgb chgb 0 {chgb*vdd}

xbias vdd 0 pd ibias vbn vcn vbp vcp vbnc vbpc ready redramp_bias
xcontrol vdd 0 pd pd trim0 trim1 trim2 chgb pdb chg spr sprb en0 en1 en2 enb0 enb1 enb2 redramp_control
* the comparators' tail gates
Cvbnc vbnc 0 1p
Cvbpc vbpc 0 1p
