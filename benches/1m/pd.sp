redramp_1m pd: supply current in power-down
.include benches/1m/dut.spice
.include benches/pd.spice
.end
