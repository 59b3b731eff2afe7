* cascode mirror ratio
.param iref=2e-8
.param vout=0.9
.param vdd=1.8

.options gmin=1e-15 abstol=1e-15 reltol=1e-5 vntol=1e-7 itl1=500

vsup vdd 0 {vdd}
iin vdd in {iref}

* output swept from 0 V to 0.288 V in 12 mV steps, then held at vout
* the last point of the sweep falls just short of 1, so vout holds from 0.995
vstep step 0 0
eout out 0 table {v(step)} = (0, 0) (0.99, 0.297) (0.995, {vout}) (2, {vout})

* cascode bias about 0.1 V to 0.17 V above the cascode gate-source voltage over the corners
ibias vdd vcasc {3*iref}
xbias vcasc vcasc 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 m=1 mult=1

xdut in out vcasc 0 cascode_mirror

* figures at the end of the sweep, where the output sits at vout
biout iout_na 0 v=-1e9*i(eout)
bdeviation deviation 0 v=100*(-i(eout)/(4*iref)-1)
berror error 0 v=abs(v(deviation))
.meas dc ratio_error_pct find v(error) at=1
.meas dc ratio_deviation_pct find v(deviation) at=1
.meas dc iout_na find v(iout_na) at=1

.control
dc vstep 0 1 0.04

* error against the sample's own current at vout, the last point of the sweep
let last = length(v(out)) - 1
let own_error = 100*abs(i(eout)/i(eout)[last] - 1)

* the held point is always within 1 %, so it is the answer when the last swept point is not
let compliance_v = v(out)[last]
if own_error[last - 1] < 1
  meas dc crossing_v find v(out) when own_error=1 fall=last from=0 to=0.99
  let compliance_v = crossing_v
end
echo compliance_v = $&compliance_v
.endc
.end
