redramp_cmp_h_1m pd: supply current in power-down
Xcmp vddc 0 pd vbnc ramp vh hib redramp_cmp_h_1m
.include benches/cmp_pd.spice
.end
