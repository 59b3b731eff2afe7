* logic cell delays and leakage
.param vdd=1.8
.param cload=5f

.options gmin=1e-15 abstol=1e-14

* input edges of 1 ns, rising at 2 ns and falling at 22 ns
vin in 0 pulse(0 {vdd} 2n 1n 1n 19n 100n)
vhigh high 0 {vdd}

* switching copies, each second input at its non-controlling level
vs1 s1 0 {vdd}
x1 s1 0 in y1 inverter_minimum
c1 y1 0 {cload}
vs2 s2 0 {vdd}
x2 s2 0 in y2 inverter_long
c2 y2 0 {cload}
vs3 s3 0 {vdd}
x3 s3 0 in high y3 nand2_minimum
c3 y3 0 {cload}
vs4 s4 0 {vdd}
x4 s4 0 in high y4 nand2_wide
c4 y4 0 {cload}
vs5 s5 0 {vdd}
x5 s5 0 in 0 y5 nor2_minimum
c5 y5 0 {cload}
vs6 s6 0 {vdd}
x6 s6 0 in 0 y6 nor2_long
c6 y6 0 {cload}

* static copies with every input low
vl1 l1 0 {vdd}
xl1 l1 0 0 ol1 inverter_minimum
vl2 l2 0 {vdd}
xl2 l2 0 0 ol2 inverter_long
vl3 l3 0 {vdd}
xl3 l3 0 0 0 ol3 nand2_minimum
vl4 l4 0 {vdd}
xl4 l4 0 0 0 ol4 nand2_wide
vl5 l5 0 {vdd}
xl5 l5 0 0 0 ol5 nor2_minimum
vl6 l6 0 {vdd}
xl6 l6 0 0 0 ol6 nor2_long

* static copies with every input high
vh1 h1 0 {vdd}
xh1 h1 0 high oh1 inverter_minimum
vh2 h2 0 {vdd}
xh2 h2 0 high oh2 inverter_long
vh3 h3 0 {vdd}
xh3 h3 0 high high oh3 nand2_minimum
vh4 h4 0 {vdd}
xh4 h4 0 high high oh4 nand2_wide
vh5 h5 0 {vdd}
xh5 h5 0 high high oh5 nor2_minimum
vh6 h6 0 {vdd}
xh6 h6 0 high high oh6 nor2_long

.control
tran 1p 42n 0 20p
let level = v(high)[0] / 2
define larger(first, second) (first + second + abs(first - second)) / 2

* single edges and currents are measured into /dev/null, so that each cell prints only its slower edge
* and its larger leakage

* delays from the input at half the supply to the output at half the supply
meas tran inverter_minimum_fall trig v(in) val=$&level rise=1 targ v(y1) val=$&level fall=1 > /dev/null
meas tran inverter_minimum_rise trig v(in) val=$&level fall=1 targ v(y1) val=$&level rise=1 > /dev/null
meas tran inverter_long_fall trig v(in) val=$&level rise=1 targ v(y2) val=$&level fall=1 > /dev/null
meas tran inverter_long_rise trig v(in) val=$&level fall=1 targ v(y2) val=$&level rise=1 > /dev/null
meas tran nand2_minimum_fall trig v(in) val=$&level rise=1 targ v(y3) val=$&level fall=1 > /dev/null
meas tran nand2_minimum_rise trig v(in) val=$&level fall=1 targ v(y3) val=$&level rise=1 > /dev/null
meas tran nand2_wide_fall trig v(in) val=$&level rise=1 targ v(y4) val=$&level fall=1 > /dev/null
meas tran nand2_wide_rise trig v(in) val=$&level fall=1 targ v(y4) val=$&level rise=1 > /dev/null
meas tran nor2_minimum_fall trig v(in) val=$&level rise=1 targ v(y5) val=$&level fall=1 > /dev/null
meas tran nor2_minimum_rise trig v(in) val=$&level fall=1 targ v(y5) val=$&level rise=1 > /dev/null
meas tran nor2_long_fall trig v(in) val=$&level rise=1 targ v(y6) val=$&level fall=1 > /dev/null
meas tran nor2_long_rise trig v(in) val=$&level fall=1 targ v(y6) val=$&level rise=1 > /dev/null

* supply currents of the static copies
meas tran inverter_minimum_low find i(vl1) at=1n > /dev/null
meas tran inverter_minimum_high find i(vh1) at=1n > /dev/null
meas tran inverter_long_low find i(vl2) at=1n > /dev/null
meas tran inverter_long_high find i(vh2) at=1n > /dev/null
meas tran nand2_minimum_low find i(vl3) at=1n > /dev/null
meas tran nand2_minimum_high find i(vh3) at=1n > /dev/null
meas tran nand2_wide_low find i(vl4) at=1n > /dev/null
meas tran nand2_wide_high find i(vh4) at=1n > /dev/null
meas tran nor2_minimum_low find i(vl5) at=1n > /dev/null
meas tran nor2_minimum_high find i(vh5) at=1n > /dev/null
meas tran nor2_long_low find i(vl6) at=1n > /dev/null
meas tran nor2_long_high find i(vh6) at=1n > /dev/null

* figures in ps and in pA, currents printed positive
let inverter_minimum_delay_ps = 1e12 * larger(inverter_minimum_fall, inverter_minimum_rise)
let inverter_minimum_leak_pa = 1e12 * larger(-inverter_minimum_low, -inverter_minimum_high)
let inverter_long_delay_ps = 1e12 * larger(inverter_long_fall, inverter_long_rise)
let inverter_long_leak_pa = 1e12 * larger(-inverter_long_low, -inverter_long_high)
let nand2_minimum_delay_ps = 1e12 * larger(nand2_minimum_fall, nand2_minimum_rise)
let nand2_minimum_leak_pa = 1e12 * larger(-nand2_minimum_low, -nand2_minimum_high)
let nand2_wide_delay_ps = 1e12 * larger(nand2_wide_fall, nand2_wide_rise)
let nand2_wide_leak_pa = 1e12 * larger(-nand2_wide_low, -nand2_wide_high)
let nor2_minimum_delay_ps = 1e12 * larger(nor2_minimum_fall, nor2_minimum_rise)
let nor2_minimum_leak_pa = 1e12 * larger(-nor2_minimum_low, -nor2_minimum_high)
let nor2_long_delay_ps = 1e12 * larger(nor2_long_fall, nor2_long_rise)
let nor2_long_leak_pa = 1e12 * larger(-nor2_long_low, -nor2_long_high)
print inverter_minimum_delay_ps inverter_minimum_leak_pa
print inverter_long_delay_ps inverter_long_leak_pa
print nand2_minimum_delay_ps nand2_minimum_leak_pa
print nand2_wide_delay_ps nand2_wide_leak_pa
print nor2_minimum_delay_ps nor2_minimum_leak_pa
print nor2_long_delay_ps nor2_long_leak_pa
.endc
.end
