* redramp_1m: top level of the 1 MHz part, the seven blocks and the estimated wire loads between them
.subckt redramp_1m VDD VSS PD TRIM0 TRIM1 TRIM2 IBIAS VREF RAMP CLK

* the blocks' PD pins take PARK, which the latch raises once RAMP has reached VL with PD high.
* HOLD keeps RAMP at VL and CLK low from then until the bias raises READY after PD falls.
xbias VDD VSS park IBIAS vbn vcn vbp vcp vbnc vbpc ready redramp_bias
xcontrol VDD VSS park hold TRIM0 TRIM1 TRIM2 chgb pdb chg spr sprb en0 en1 en2 enb0 enb1 enb2 redramp_control
xcore VDD VSS park pdb hold en0 en1 en2 enb0 enb1 enb2 chgb chg spr sprb vbn vcn vbp vcp vl VREF RAMP redramp_core_1m
xladder VREF VSS vh vl redramp_ladder
xcmph VDD VSS park vbnc RAMP vh hib redramp_cmp_h_1m
xcmpl VDD VSS park vbpc RAMP vl lob redramp_cmp_l_1m
xlatch VDD VSS PD hib lob ready chgb CLK park hold redramp_latch

* wire loads at 0.1 fF/um (met2 over substrate, both edges), each with its estimated length
Cw_ramp RAMP VSS 30f $ 300 um
Cw_vh vh VSS 15f $ 150 um
Cw_vl vl VSS 15f $ 150 um
Cw_chgb chgb VSS 10f $ 100 um
Cw_hib hib VSS 5f $ 50 um
Cw_lob lob VSS 5f $ 50 um
Cw_park park VSS 25f $ 250 um
Cw_hold hold VSS 15f $ 150 um
Cw_ready ready VSS 10f $ 100 um
Cw_vbn vbn VSS 10f $ 100 um
Cw_vcn vcn VSS 10f $ 100 um
Cw_vbp vbp VSS 10f $ 100 um
Cw_vcp vcp VSS 10f $ 100 um
Cw_vbnc vbnc VSS 10f $ 100 um
Cw_vbpc vbpc VSS 10f $ 100 um
Cw_clk CLK VSS 5f $ 50 um
.ends redramp_1m
