redramp_1m osc: untrimmed oscillation of the whole circuit
.include benches/1m/dut.spice
.include benches/osc.spice
.end
