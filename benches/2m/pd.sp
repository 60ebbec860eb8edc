redramp pd: supply current in power-down
.include benches/2m/dut.spice
.include benches/pd.spice
.end
