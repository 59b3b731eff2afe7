* cascode_mirror stand-in whose output current settles within 1 % and leaves it again at the top of the sweep
.subckt cascode_mirror IN OUT VCASC VSS
rin IN VSS 1e6
bout OUT VSS i=8e-8*(1-0.05*exp(-v(OUT,VSS)/0.03)-0.02*exp(-((v(OUT,VSS)-0.29)/0.03)^2))
.ends cascode_mirror
