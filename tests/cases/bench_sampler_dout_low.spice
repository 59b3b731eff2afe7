* latch_sampler whose DOUT never leaves VSS, for the offset bench test
.subckt latch_sampler VDD VSS INP INN CLK DOUT
XM1 DOUT VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 m=1 mult=1
XM2 DOUT VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1 mult=1
XM3 VSS INP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 m=1 mult=1
XM4 VSS INN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 m=1 mult=1
XM5 VSS CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 m=1 mult=1
.ends latch_sampler
