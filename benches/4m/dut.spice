* the 4 MHz part in the bench fixture
.include cells/redramp_4m.spice
xdut vdd_ip 0 pd trim0 trim1 trim2 ibias vref ramp clk redramp_4m
