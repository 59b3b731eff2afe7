* one defect in each subckt
.subckt width_word VDD VSS INP INN CLK
XM1 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 W=wide L=2
.ends width_word

.subckt no_length VDD VSS INP INN CLK
XM1 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42
.ends no_length

.subckt stray_token VDD VSS INP INN CLK
XM1 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 fast
.ends stray_token

.subckt three_nets VDD VSS INP INN CLK
XM1 tail CLK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2
.ends three_nets

.subckt m_and_mult VDD VSS INP INN CLK
XM1 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 m=2 mult=1
.ends m_and_mult

.subckt half_finger VDD VSS INP INN CLK
XM1 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 m=1.5
.ends half_finger

.subckt hierarchical VDD VSS INP INN CLK OUTP OUTN
Xlatch VDD VSS INP INN CLK OUTP OUTN strongarm
.ends hierarchical

.subckt diode VDD VSS INP INN CLK
D1 VSS INP sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends diode

.subckt twice VDD VSS INP INN CLK
XM1 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2
XM1 P INP tail VSS sky130_fd_pr__nfet_01v8 W=2.5 L=2
.ends twice

.subckt out_of_range VDD VSS INP INN CLK
XM1 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.1
.ends out_of_range

.subckt no_clock VDD VSS INP INN
XM1 tail INP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2
.ends no_clock

.subckt no_ends VDD VSS INP INN CLK
XM1 tail CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2
