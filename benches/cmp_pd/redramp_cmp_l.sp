redramp_cmp_l pd: supply current in power-down
Xcmp vddc 0 pd vbpc ramp vl lob redramp_cmp_l
.include benches/cmp_pd.spice
.end
