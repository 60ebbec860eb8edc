redramp_4m osc: untrimmed oscillation of the whole circuit
.include benches/4m/dut.spice
.include benches/osc.spice
.end
