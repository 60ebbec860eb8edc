redramp_1m cmp_delay: active-edge delay, supply current, offset, kickback and input capacitance
Xcmp_h vdd_h 0 pd vbnc ramp vh hib redramp_cmp_h_1m
Xcmp_l vdd_l 0 pd vbpc ramp vl lob redramp_cmp_l_1m
Xstatic_h vdd 0 pd_on vbnc2 ramp_h2 vh2 hib2 redramp_cmp_h_1m
Xstatic_l vdd 0 pd_on vbpc2 ramp_l2 vl2 lob2 redramp_cmp_l_1m
.include benches/cmp_delay.spice
.end
