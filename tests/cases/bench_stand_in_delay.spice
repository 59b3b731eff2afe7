* OUT falls through level times VDD a delay after each rising clock edge, OUTN follows it and OUTP stays high
.subckt stand_in_delay VDD VSS CLK INP INN OUT plus=7n minus=12n level=0.5
rplus CLK plus_delayed 1k
cplus plus_delayed VSS {plus/(1k*ln(2))}
rminus CLK minus_delayed 1k
cminus minus_delayed VSS {minus/(1k*ln(2))}
bdelayed delayed VSS v=(v(INP)>v(INN)) ? v(plus_delayed) : v(minus_delayed)
bout settling VSS v=v(VDD)*(1-1/(1+exp(-(v(delayed)-v(VDD)/2)/0.05+ln(1/(1-level)-1))))
* a 0.1 ns filter, so that the time step follows the edge
rout settling OUT 100
cout OUT VSS 1p
boutn OUTN VSS v=v(OUT)
boutp OUTP VSS v=v(VDD)
.ends stand_in_delay

* both outputs fall to 0.8 V after the first delay and part after the second, as a latch near its threshold
.subckt stand_in_parting VDD VSS CLK INP INN first=7n second=15n
xfirst VDD VSS CLK INP INN common stand_in_delay plus={first} minus={first} level=0.5
xsecond VDD VSS CLK INP INN parted stand_in_delay plus={second} minus={second} level=0.5
boutp OUTP VSS v=v(VDD)-(v(VDD)-0.8)*(1-v(common)/v(VDD))*v(parted)/v(VDD)
boutn OUTN VSS v=v(VDD)-(v(VDD)-0.8)*(1-v(common)/v(VDD))-0.8*(1-v(parted)/v(VDD))
.ends stand_in_parting
