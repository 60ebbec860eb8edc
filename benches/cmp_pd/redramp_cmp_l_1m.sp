redramp_cmp_l_1m pd: supply current in power-down
Xcmp vddc 0 pd vbpc ramp vl lob redramp_cmp_l_1m
.include benches/cmp_pd.spice
.end
