* inverter_minimum without its pfet, so its output never rises, for the logic bench test
.subckt inverter_minimum VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1 mult=1
XM3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2 mult=2
XM4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=2 mult=2
.ends inverter_minimum
