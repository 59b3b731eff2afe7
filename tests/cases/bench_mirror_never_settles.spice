* cascode_mirror stand-in whose output current is still 4 % short of its value at 0.9 V at 0.288 V
.subckt cascode_mirror IN OUT VCASC VSS
rin IN VSS 1e6
bout OUT VSS i=8e-8*(1-0.1*exp(-v(OUT,VSS)/0.5))
.ends cascode_mirror
