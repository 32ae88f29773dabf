include = "signoff/turvane.limits.toml"

[[spec]]
name = "lock_range"
figure = "inj.lock_range_mhz"
min = 15
unit = "MHz"
about = "smaller lock range"

[[spec]]
name = "bias_current"
figure = "bias.bias_ua"
min = 15
max = 35
unit = "uA"
at = {temp = [-40, 125], vdd = [1.71, 1.89]}
about = "bias current"
