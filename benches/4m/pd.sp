redramp_4m pd: supply current in power-down
.include benches/4m/dut.spice
.include benches/pd.spice
.end
