* behavioural latch whose outputs fall together before they part, and a reset 30 ns after each rising edge
.subckt integrating_sampler VDD VSS INP INN IBIAS CLK DOUT
Xsampler VDD VSS CLK INP INN stand_in_parting first=7n second=15n
Xreset VDD VSS CLK INP INN RSTN stand_in_delay plus=30n minus=30n level=0.9
rbias IBIAS VSS 1meg
routp outp VDD 1k
routn outn VDD 1k
bdout DOUT VSS v=0
.ends integrating_sampler

