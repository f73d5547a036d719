kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, wscale = 1.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105
params = {rscale = 1.2, cscale = 1.2, wscale = 1.0}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.665
temp = 0
params = {rscale = 0.8, cscale = 0.8, wscale = 1.0}

[[spec]]
name = "range_low"
figure = "osc.fmin_ghz"
max = 3.5
unit = "GHz"
about = "lowest frequency reached over all bands (oscillator bench, schematic transistors)"

[[spec]]
name = "band_overlap"
figure = "osc.overlap_min_pct"
min = 10
unit = "%"
about = "least overlap of adjacent bands (oscillator bench, schematic transistors)"

[[spec]]
name = "bandwidth_low"
figure = "model.bw_min_mhz"
min = 10
unit = "MHz"
about = "least closed-loop bandwidth after trim (model)"

[[spec]]
name = "ripple_jitter"
figure = "model.ripple_jitter_ps"
unit = "ps"
stretch = true
about = "jitter from supply ripple (model estimate from the supply sensitivity)"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "failed cases of the logic bench (RTL simulation)"
