* cascode_mirror stand-in whose output current settles, leaves 1 % again near 0.25 V and returns by 0.275 V
.subckt cascode_mirror IN OUT VCASC VSS
rin IN VSS 1e6
bout OUT VSS i=8e-8*(1-0.05*exp(-v(OUT,VSS)/0.03)-0.02*exp(-((v(OUT,VSS)-0.25)/0.03)^2))
.ends cascode_mirror
