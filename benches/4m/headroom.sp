redramp_4m headroom: branch currents of both arrays against a forced RAMP
.include benches/4m/dut_core.spice
.include benches/headroom.spice
.end
