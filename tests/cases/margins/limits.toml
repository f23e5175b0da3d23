# Hand-written limits for the margin table tests
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { cscale = 1.0, rscale = 1.0, cwire = 0.15e-15 }

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125
params = { cscale = 1.15, rscale = 1.15, cwire = 0.1725e-15 }

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.735
temp = -40
params = { cscale = 0.85, rscale = 0.85, cwire = 0.1275e-15 }

[vars]
wires = "2"

[[spec]]
name = "dco_low"
figure = "blocks.dco_low_ghz"
max = 2.8
unit = "GHz"

[[spec]]
name = "band_overlap"
figure = "blocks.band_overlap_mhz"
min = 0
unit = "MHz"

[[spec]]
name = "jitter"
figure = "blocks.model_rj_ps"
max = 5.0
unit = "ps"

[[spec]]
name = "power"
figure = "loop.tran_power_mw"
max = 24
unit = "mW"
corners = ["tt"]
reason = "the specification gives power at the typical corner"

[[spec]]
name = "tie_stretch"
figure = "loop.tran_tie_pp_ps"
max = 15
unit = "ps"
stretch = true
