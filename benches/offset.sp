* latch sampler input offset, found by bisection
.param vcm_sampler=1.1
.param vdd=1.8

* upper is tried after a low decision and lower after a high one, force sets the latch before each
.param upper=0
.param lower=0
.param force=0.1

vsup vdd 0 {vdd}

* five rising edges 60 ns apart from 10 ns, each 20 ns high, then 38 ns of precharge
vphase phase 0 pwl(0 0 10n 0 11n 1 31n 1 32n 0 70n 0 71n 1 91n 1 92n 0 130n 0 131n 1 151n 1 152n 0
+ 190n 0 191n 1 211n 1 212n 0 250n 0 251n 1 271n 1 272n 0)
bclock clk 0 v=v(vdd)*v(phase)

* a latch whose load depends on its state has a threshold that depends on the last decision
* the operating point leaves that latch balanced, and a first decision from there can go either way,
* so a high decision comes first, then low, upper, high and lower
vdifference difference 0 pwl(0 {force} 45n {force} 46n {-force} 105n {-force} 106n {upper} 165n {upper}
+ 166n {force} 225n {force} 226n {lower})
binp inp 0 v=vcm_sampler+v(difference)/2
binn inn 0 v=vcm_sampler-v(difference)/2

xdut vdd 0 inp inn clk dout latch_sampler

.control
let range = 0.1
let steps = 12
let upper_low = -range
let upper_high = range
let lower_low = -range
let lower_high = range
let found = 1

* both searches at once, each transient tests one upper and one lower input
let run = 0
while run le steps + 1
  if run eq 0
    let upper_test = range
    let lower_test = -range
  else
    if run eq 1
      let upper_test = -range
      let lower_test = range
    else
      let upper_test = (upper_low + upper_high) / 2
      let lower_test = (lower_low + lower_high) / 2
    end
  end
  alterparam upper = $&upper_test
  alterparam lower = $&lower_test
  reset
  tran 100p 310n 0 200p

  * dout 40 ns to 58 ns after the second to fifth edges, so that a slow decision near a threshold counts
  * alike in both searches
  let level = v(vdd)[0] / 2
  let set_low = vecmax(v(dout) * (time gt 110n) * (time lt 128n)) lt level
  let upper_high_decision = vecmax(v(dout) * (time gt 170n) * (time lt 188n)) gt level
  let set_high = vecmax(v(dout) * (time gt 230n) * (time lt 248n)) gt level
  let lower_high_decision = vecmax(v(dout) * (time gt 290n) * (time lt 308n)) gt level

  * each search must start from the decision that it assumes
  if set_low eq 0
    echo "Error: the latch stays high at minus force, so the upper search has no low start"
    let found = 0
  end
  if set_high eq 0
    echo "Error: the latch stays low at plus force, so the lower search has no high start"
    let found = 0
  end

  * the ends of the range must decide each way, or there is no threshold inside it
  if run eq 0
    if upper_high_decision eq 0
      echo "Error: the latch stays low at plus $&range V after a low decision"
      let found = 0
    end
    if lower_high_decision eq 1
      echo "Error: the latch stays high at minus $&range V after a high decision"
      let found = 0
    end
  end
  if run eq 1
    if upper_high_decision eq 1
      echo "Error: the latch goes high at minus $&range V after a low decision"
      let found = 0
    end
    if lower_high_decision eq 0
      echo "Error: the latch goes low at plus $&range V after a high decision"
      let found = 0
    end
  end

  if run ge 2
    if upper_high_decision
      let upper_high = upper_test
    else
      let upper_low = upper_test
    end
    if lower_high_decision
      let lower_high = lower_test
    else
      let lower_low = lower_test
    end
  end
  let run = run + 1
end

* the centre of the two thresholds, and half their distance
if found
  let offset_mv = 1000 * (upper_low + upper_high + lower_low + lower_high) / 4
  let hysteresis_mv = 1000 * (upper_low + upper_high - lower_low - lower_high) / 4
  print offset_mv
  print hysteresis_mv
end
.endc
.end
