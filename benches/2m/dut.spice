* the 2 MHz part in the bench fixture
.include cells/redramp.spice
xdut vdd_ip 0 pd trim0 trim1 trim2 ibias vref ramp clk redramp
