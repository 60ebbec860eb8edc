redramp_1m headroom: branch currents of both arrays against a forced RAMP
.include benches/1m/dut_core.spice
.include benches/headroom.spice
.end
