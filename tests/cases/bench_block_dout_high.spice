* integrating_sampler whose DOUT never leaves VDD, for the pattern bench test
.subckt integrating_sampler VDD VSS INP INN IBIAS CLK DOUT
XM1 DOUT VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 m=1 mult=1
XM2 DOUT VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1 mult=1
XM3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=10 m=1 mult=1
XM4 outp outp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1 mult=1
XM5 outp INP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 m=1 mult=1
XM6 outn outn VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1 mult=1
XM7 outn INN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 m=1 mult=1
Xsampler VDD VSS CLK INP INN decided stand_in_delay plus=7n minus=12n level=0.5
Xreset VDD VSS CLK INP INN RSTN stand_in_delay plus=30n minus=25n level=0.9
.ends integrating_sampler
