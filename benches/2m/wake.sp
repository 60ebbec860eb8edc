redramp wake: start after power-down, and a restart after a short PD pulse
.include benches/2m/dut.spice
.include benches/wake.spice
.end
