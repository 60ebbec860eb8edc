redramp headroom: branch currents of both arrays against a forced RAMP
.include benches/2m/dut_core.spice
.include benches/headroom.spice
.end
