* two subckts, the first of which is never read
.subckt other VDD VSS
XM1 VDD VSS sky130_fd_pr__nfet_01v8 W=1
.ends other

.subckt pair_sampler VDD VSS INP INN CLK OUTP OUTN
XM1 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 m=1 mult=1
XM2 P INP tail VSS sky130_fd_pr__nfet_01v8 W=2.5 L=2 m=2 mult=2
XM3 Q INN tail VSS sky130_fd_pr__nfet_01v8 W = 2.5 L = 2 m=3
XM4 OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 mult=1
XM5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=2 m=4 mult=4
.ends pair_sampler
