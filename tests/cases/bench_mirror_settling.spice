* cascode_mirror stand-in whose output current comes within 1 % of its value at 0.9 V at 0.03 ln 5 = 48.3 mV
.subckt cascode_mirror IN OUT VCASC VSS
rin IN VSS 1e6
bout OUT VSS i=8e-8*(1-0.05*exp(-v(OUT,VSS)/0.03))
.ends cascode_mirror
