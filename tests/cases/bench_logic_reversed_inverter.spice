* an inverter with a long nfet, which falls slower than it rises, and a 1 Gohm load on Y, which draws more with its input low
.subckt inverter_minimum VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 m=1 mult=1
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1 mult=1
R1 Y VSS 1e9
.ends inverter_minimum
