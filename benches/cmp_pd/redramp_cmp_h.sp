redramp_cmp_h pd: supply current in power-down
Xcmp vddc 0 pd vbnc ramp vh hib redramp_cmp_h
.include benches/cmp_pd.spice
.end
