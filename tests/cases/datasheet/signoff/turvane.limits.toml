# Rows for the datasheet tables' tests, in the form of the locked limits
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "range_low"
figure = "osc.f_min_ghz"
max = 3.92
unit = "GHz"
about = "lowest frequency"

[[spec]]
name = "fine_monotonic"
figure = "osc_mono.monotonic"
min = 1
samples = 3
about = "fine steps monotonic"

[[spec]]
name = "ref_spur"
figure = "spur.ref_spur_dbc"
max = -40
unit = "dBc"
about = "reference spur"

[[spec]]
name = "jitter"
figure = "noise.jitter_ps"
max = 1.5
unit = "ps"
about = "integrated jitter"

[[spec]]
name = "jitter_stretch"
figure = "noise.jitter_ps"
max = 1.0
unit = "ps"
stretch = true
about = "integrated jitter"

[[spec]]
name = "cold_start"
figure = "model.coldstart_us"
max = 20
unit = "us"
about = "cold start"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "no analog corner"
about = "failed checks"
