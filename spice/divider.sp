* Durix feedback divider

.subckt divider CLK P0 P1 P2 S0 S1 S2 RST FB VDD VSS
xprescaler CLK mc RST out VDD VSS prescaler
xcounters out P0 P1 P2 S0 S1 S2 RST mc FB VDD VSS counters
cw_mc mc VSS {wire}
cw_out out VSS {wire}
.ends divider
