* latch_sampler whose strongarm has three fingers on INP against two on INN, for the offset bench test
.subckt strongarm VDD VSS INP INN CLK OUTP OUTN
XM1 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 m=1 mult=1
XM2 P INP tail VSS sky130_fd_pr__nfet_01v8 W=2.5 L=2 m=3 mult=3
XM3 Q INN tail VSS sky130_fd_pr__nfet_01v8 W=2.5 L=2 m=2 mult=2
XM4 OUTN OUTP P VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=1 mult=1
XM5 OUTP OUTN Q VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=1 mult=1
XM6 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 m=1 mult=1
XM7 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 m=1 mult=1
XM8 OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1 mult=1
XM9 OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1 mult=1
XM10 P CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1 mult=1
XM11 Q CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1 mult=1
.ends strongarm
.subckt nand2 VDD VSS A B Y
XM1 Y A stack VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 m=1 mult=1
XM2 stack B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 m=1 mult=1
XM3 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1 mult=1
XM4 Y B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1 mult=1
.ends nand2
.subckt inverter VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 m=1 mult=1
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1 mult=1
.ends inverter
.subckt latch_sampler VDD VSS INP INN CLK DOUT
Xlatch VDD VSS INP INN CLK OUTP OUTN strongarm
Xset VDD VSS OUTN state_n state nand2
Xreset VDD VSS OUTP state state_n nand2
Xbuffer VDD VSS state_n DOUT inverter
.ends latch_sampler
