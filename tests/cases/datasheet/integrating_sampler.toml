include = "signoff/integrating_sampler.limits.toml"

[[bench]]
name = "pattern"
deck = "benches/pattern.sp"

[[spec]]
name = "reset_margin_6mv"
figure = "pattern.reset_margin_ns"
min = 20
unit = "ns"
about = "earliest reset start after a rising edge less the latest decision, on the 6 mV pattern"
at = {vid = 0.006, vcm = 0.9, tbit = 1e-4}

# three samples, where the configuration of the block has 30
[[spec]]
name = "block_reset_margin_mismatch"
figure = "block_offset.reset_margin_ns"
min = 20
unit = "ns"
about = "the reset margin over the offset search in every Monte Carlo sample"
samples = 3
at = {vcm = 0.9, tbit = 1e-4}
