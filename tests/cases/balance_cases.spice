* wiring capacitance cases for the balance check, values in the forms that Magic writes and a few others
.subckt on_limit DP DN GP GN S VSS
X0 DP GP S VSS sky130_fd_pr__nfet_01v8 w=2 l=3.5
X1 DN GN S VSS sky130_fd_pr__nfet_01v8 w=2 l=3.5
C0 GP VSS 9.5e-15
C1 GN VSS 1e-14
C2 DP S 2f
C3 DN S 1.7f
C4 DN VSS 0.3f
.ends on_limit
.subckt past_limit DP DN GP GN S VSS
C0 GP VSS 9.49e-15
C1 GN VSS 10f
C2 DP S 2.301e-15
C3 DN S 2e-15
.ends past_limit
.subckt past_limit_swapped DP DN GP GN S VSS
C0 GP VSS 10f
C1 GN VSS 9.49f
C2 DP S 2e-15
C3 DN S 2.301e-15
.ends past_limit_swapped
.subckt pieces P Q VSS
C0 P__1 VSS 1f
C1 P__2 VSS
+ 2f
C2 Q VSS 3f
R0 P__1 P__2 12.5
C3 P__1 P__2 5f
.ends pieces
.subckt garbled P Q VSS
C0 P VSS 1farad
.ends garbled
.subckt short_line P Q VSS
C0 P VSS
.ends short_line
.subckt empty P Q VSS
.ends empty
.subckt lower_case INP INN VDD VSS
Xlatch p inp tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=2
C0 p VSS 8.759f
C1 q vss 8.727f
C2 P__1 q 0.1f
.ends lower_case
.subckt wiring P Q OUTP OUTN VSS
C0 P VSS 3.1f
C1 P Q 0.42f
C2 P OUTN 1.7f
C3 Q VSS 2.9f
C4 Q OUTP 1.65f
C5 OUTP OUTN 0.8f
C6 OUTN__2 VSS 0.25f
.ends wiring
.subckt outputs_on_limit OUTP OUTN INP INN VSS
C0 OUTP VSS 60f
C1 OUTP OUTN 20f
C2 OUTN VSS 58f
C3 INP VSS 20f
C4 INN VSS 19f
.ends outputs_on_limit
.subckt outputs_past_limit OUTP OUTN INP INN VSS
C0 OUTP VSS 60.001f
C1 OUTP OUTN 20f
C2 OUTN VSS 58f
C3 INP VSS 20f
C4 INN VSS 18.98f
.ends outputs_past_limit
.subckt outputs_past_limit_swapped OUTP OUTN INP INN VSS
C0 OUTP VSS 58f
C1 OUTP OUTN 20f
C2 OUTN VSS 60.001f
C3 INP VSS 18.98f
C4 INN VSS 20f
.ends outputs_past_limit_swapped
