kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {ibias_scale = 1.0}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 85
res = "high"
cap = "high"
params = {ibias_scale = 0.7}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.8
temp = 85
res = "low"
cap = "low"
params = {ibias_scale = 1.3}

[[spec]]
name = "supply_current"
figure = "pattern.supply_ua"
max = 1.0
unit = "uA"
about = "mean supply current over the 32-bit pattern, bias current included"
at = {vid = 0.006, vcm = 0.9, tbit = 1e-4}

[[spec]]
name = "sampler_offset"
figure = "offset.offset_mv"
max = 5.0
unit = "mV"
about = "offset of the latch sampler at its own inputs, one sigma over fixed-seed Monte Carlo"
samples = 30
statistic = "sigma"
at = {vcm_sampler = [1.1, 1.6]}

[[spec]]
name = "sampler_systematic_offset"
figure = "offset.offset_mv"
min = -5.0
max = 5.0
unit = "mV"
about = "offset of the latch sampler at its own inputs without mismatch, at every corner, so that a layout imbalance shows"
at = {vcm_sampler = [1.1, 1.6]}

[[spec]]
name = "sine_rejection"
figure = "sine.rejection_db"
min = 30
unit = "dB"
about = "a sinusoid integrated over a whole number of periods, against a DC input of the same amplitude"
stretch = true
corners = ["tt", "ss_hot"]
at = {vsin = 0.006, cycles = [1, 4], vcm = 0.9, tbit = 1e-4}

[[spec]]
name = "area"
figure = "integrating_sampler.area_um2"
max = 5000
unit = "um2"
about = "bounding box of the block"
stretch = true
