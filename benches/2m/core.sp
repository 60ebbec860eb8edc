redramp core: the step that a reversal leaves on RAMP
.include benches/2m/dut_core.spice
.include benches/core.spice
.end
