redramp_4m core: the step that a reversal leaves on RAMP
.include benches/4m/dut_core.spice
.include benches/core.spice
.end
