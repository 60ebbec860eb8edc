redramp_1m core: the step that a reversal leaves on RAMP
.include benches/1m/dut_core.spice
.include benches/core.spice
.end
