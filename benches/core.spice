* core bench: the step that a reversal leaves on RAMP
* core, bias and ladder at code 4; CHGB is a bench square wave of one target period
.param t0=0 t1=0 t2=1

VDD vdd 0 {vdd}
Ibias vdd ibias {ibias}
Rbias vdd ibias 10Meg
Cbias vdd ibias 1p
Vref vref_src 0 {vref}
Rref vref_src vref 1k
Vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Rpd pd_src pd 500
Vt0 trim0 0 {t0*vdd}
Vt1 trim1 0 {t1*vdd}
Vt2 trim2 0 {t2*vdd}
* charge from 0.2 us, reversals every half period with 0.2 ns edges (the latch's driver)
Vchgb chgb_src 0 pulse(0 {vdd} {0.2u + 0.5/fclk} 0.2n 0.2n {0.5/fclk} {1/fclk})
Rchgb chgb_src chgb 500

xbias vdd 0 pd ibias vbn vcn vbp vcp vbnc vbpc ready redramp_bias
xcontrol vdd 0 pd pd trim0 trim1 trim2 chgb pdb chg spr sprb en0 en1 en2 enb0 enb1 enb2 redramp_control
xladder vref 0 vh vl redramp_ladder
Cvbnc vbnc 0 1p
Cvbpc vbpc 0 1p
* the user's comparator, the comparators' inputs and the wire
Cramp ramp 0 240f

.save v(ramp) v(chgb)
.tran 0.2n {0.2u + 4.6/fclk} 0 {1/(2000*fclk)}
.control
run
write core.raw v(ramp) v(chgb)
.endc
