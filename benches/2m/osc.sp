redramp osc: untrimmed oscillation of the whole circuit
.include benches/2m/dut.spice
.include benches/osc.spice
.end
