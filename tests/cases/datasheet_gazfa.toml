kind = "models"
kit = "asap7"

[[corner]]
name = "typical"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0, cwire = 0.15e-15, vtsigma = 0.030 }

[[corner]]
name = "slow"
process = "ss"
vdd = 0.665
temp = 110
params = { rscale = 1.15, cscale = 1.10, cwire = 0.15e-15, vtsigma = 0.030 }

[[corner]]
name = "fast"
process = "ff"
vdd = 0.735
temp = -20
params = { rscale = 0.85, cscale = 0.90, cwire = 0.15e-15, vtsigma = 0.030 }

[[spec]]
name = "band_overlap"
figure = "ring.band_overlap_pct"
min = 0
unit = "%"
about = "2.5 GHz inside two adjacent bands: least distance to an edge of either band, of 2.5 GHz"

[[spec]]
name = "phase_spacing"
figure = "spacing.error_ps"
max = 4
unit = "ps"
corners = ["typical"]
reason = "fixed-seed mismatch runs at the typical corner"
about = "worst adjacent-phase spacing error at the buffer outputs, untrimmed, over the mismatch seeds"

[[spec]]
name = "cold_start"
figure = "model.lock_us"
max = 3
unit = "us"
about = "cold-start lock with band search, behavioural model fitted at the corner"

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 2.5
max = 10
unit = "MHz"
about = "open-loop unity-gain frequency"

[[spec]]
name = "fractional_spur"
figure = "model.frac_spur_dbc"
max = -35
unit = "dBc"
stretch = true
about = "FREQ 10.1 with a uniform dither of +-0.1 added to the fraction each cycle"

[[spec]]
name = "logic_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["typical"]
reason = "the flow script times the slow and fast libraries itself, with a 5% derate"
about = "worst setup slack of the routed logic over the slow and fast corners"
