* behavioural decision and reset for the pattern bench's timing measures, each delay chosen by the sign of the input
.subckt integrating_sampler VDD VSS INP INN IBIAS CLK DOUT
Xsampler VDD VSS CLK INP INN decided stand_in_delay plus=7n minus=12n level=0.5
Xreset VDD VSS CLK INP INN RSTN stand_in_delay plus=30n minus=25n level=0.9
rbias IBIAS VSS 1meg
routp outp VDD 1k
routn outn VDD 1k
bdout DOUT VSS v=0
.ends integrating_sampler

