* whole block input offset, found by bisection over successive bits of one transient
.param vcm=0.9
.param tbit=1e-4
.param ibias_scale=1
.param vdd=1.8

vsup vdd 0 {vdd}

* bias current drawn from the supply
ibias vdd ibias {ibias_scale*2e-8}

* clock high for the first half of each bit, a logic level on the supply
* a point 1 us after each rising edge, so that DOUT is read at a breakpoint
vphase phase 0 pwl(
+ 0 1 {0.5*tbit} 1 {0.5*tbit+1n} 0 {1*tbit} 0
+ {1*tbit+1n} 1 {1*tbit+1u} 1 {1.5*tbit} 1 {1.5*tbit+1n} 0 {2*tbit} 0
+ {2*tbit+1n} 1 {2*tbit+1u} 1 {2.5*tbit} 1 {2.5*tbit+1n} 0 {3*tbit} 0
+ {3*tbit+1n} 1 {3*tbit+1u} 1 {3.5*tbit} 1 {3.5*tbit+1n} 0 {4*tbit} 0
+ {4*tbit+1n} 1 {4*tbit+1u} 1 {4.5*tbit} 1 {4.5*tbit+1n} 0 {5*tbit} 0
+ {5*tbit+1n} 1 {5*tbit+1u} 1 {5.5*tbit} 1 {5.5*tbit+1n} 0 {6*tbit} 0
+ {6*tbit+1n} 1 {6*tbit+1u} 1 {6.5*tbit} 1 {6.5*tbit+1n} 0 {7*tbit} 0
+ {7*tbit+1n} 1 {7*tbit+1u} 1 {7.5*tbit} 1 {7.5*tbit+1n} 0 {8*tbit} 0
+ {8*tbit+1n} 1 {8*tbit+1u} 1 {8.5*tbit} 1 {8.5*tbit+1n} 0 {9*tbit} 0
+ {9*tbit+1n} 1 {9*tbit+1u} 1 {9.5*tbit} 1 {9.5*tbit+1n} 0 {10*tbit} 0
+ {10*tbit+1n} 1 {10*tbit+1u} 1 {10.5*tbit} 1 {10.5*tbit+1n} 0 {11*tbit} 0
+ {11*tbit+1n} 1 {11*tbit+1u} 1 {11.5*tbit} 1 {11.5*tbit+1n} 0 {12*tbit} 0
+ {12*tbit+1n} 1 {12*tbit+1u} 1 {12.5*tbit} 1 {12.5*tbit+1n} 0 {13*tbit} 0
+ {13*tbit+1n} 1 {13*tbit+1u} 1 {13.5*tbit} 1 {13.5*tbit+1n} 0 {14*tbit} 0
+ {14*tbit+1n} 1 {14*tbit+1u} 1
+ )
bclock clk 0 v=v(vdd)*v(phase)

* differential input, set by the search while CLK is high
vdifference difference 0 dc 0
binp inp 0 v=vcm+v(difference)/2
binn inn 0 v=vcm-v(difference)/2

xdut vdd 0 inp inn ibias clk dout integrating_sampler

* the strongarm has decided once its outputs stand half the supply apart, because near the threshold
* both fall together before they part
bdecision decision 0 v=abs(v(xdut.xsampler.outp)-v(xdut.xsampler.outn))

* gear and a reltol of 1e-4, because at the default the RSTN crossing comes up to 1.5 ns early
* and differs from edge to edge
.options method=gear reltol=1e-4
.csparam bit_time={tbit}

.control
* search range and bits
let range = 0.01
let bisections = 12
let bits = bisections + 2
let read_delay = 1e-6
let found = 1

* the read and the next input must fall inside the reset half of the bit
if bit_time le 2 * read_delay
  echo "Error: tbit is $&bit_time s, too short for a read $&read_delay s after each rising edge"
  let found = 0
  let bits = 0
end

* one transient, stopped at each read, and the source altered there steps when the run resumes
if found
  let low = -range
  let high = range
  let test_input = range
  alter vdifference dc = $&test_input
  let read_time = bit_time + read_delay
  let end_time = bits * bit_time + 2 * read_delay
  stop when time ge $&read_time
  tran 1u $&end_time 0 1u
end

let bit = 0
while bit lt bits
  let dout_level = v(vdd)[0] / 2
  let high_decision = v(dout)[length(time) - 1] gt dout_level

  * ends of the range
  if bit eq 0
    if high_decision eq 0
      echo "Error: DOUT stays low at plus $&range V, so the offset is not inside the search range"
      let found = 0
    end
    let test_input = -range
  end
  if bit eq 1
    if high_decision eq 1
      echo "Error: DOUT stays high at minus $&range V, so the offset is not inside the search range"
      let found = 0
    end
  end

  * bisection
  if bit ge 2
    if high_decision
      let high = test_input
    else
      let low = test_input
    end
  end
  if bit ge 1
    let test_input = (low + high) / 2
  end

  * next bit
  let bit = bit + 1
  delete all
  if found eq 0
    break
  end
  if bit lt bits
    alter vdifference dc = $&test_input
    let read_time = (bit + 1) * bit_time + read_delay
    stop when time ge $&read_time
  end
  resume
end

* latest decision and earliest reset start
* each edge is taken where the clock phase leaves zero, and each crossing is searched from a quarter bit
* before it, where both signals are high, because a time written into a command keeps only six digits
if found
  let decision_level = v(vdd)[0] / 2
  let reset_level = 0.9 * v(vdd)[0]
  let latest = 0
  let earliest = bit_time
  let edge = 1
  while edge le bits
    let search_start = (edge - 0.25) * bit_time
    let decision_delay = 0
    let reset_delay = 0
    meas tran decision_delay trig v(phase) val=1e-6 rise=$&edge targ v(decision) val=$&decision_level rise=1 td=$&search_start
    meas tran reset_delay trig v(phase) val=1e-6 rise=$&edge targ v(xdut.rstn) val=$&reset_level fall=1 td=$&search_start
    if decision_delay le 0
      echo "Error: the StrongARM outputs do not part by half the supply after rising edge $&edge"
      let found = 0
    end
    if reset_delay le 0
      echo "Error: RSTN does not fall to 0.9 of the supply after rising edge $&edge"
      let found = 0
    end
    if decision_delay gt latest
      let latest = decision_delay
    end
    if reset_delay lt earliest
      let earliest = reset_delay
    end
    let edge = edge + 1
  end
end

* figures
if found
  let offset_mv = 1000 * (low + high) / 2
  let decision_ns = 1e9 * latest
  let reset_margin_ns = 1e9 * (earliest - latest)
  print offset_mv
  print decision_ns
  print reset_margin_ns
end
.endc
.end
