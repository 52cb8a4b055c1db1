include = "signoff/small.limits.toml"
name = "small"

[library]
cells = ["amp", "pad"]
schematic = "circuits/{cell}.sp"

[[cell]]
name = "amp"
layout = "build/layout/amp.gds"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "mismatch"
deck = "benches/mismatch.sp"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "an RTL simulation"

[[spec]]
name = "reach"
figure = "mismatch.reach_mv"
min = 60
samples = 3
corners = ["tt", "slow"]
reason = "the same mismatch runs"
unit = "mV"
about = "Trim reach"

[[spec]]
name = "spacing"
figure = "ac.spacing_ps"
min = 490
max = 510
unit = "ps"
about = "Clock spacing"

[[spec]]
name = "spacing_cold"
figure = "ac.spacing_ps"
min = 490
max = 510
corners = ["slow"]
at = {temp = -20}
reason = "the cold end"
unit = "ps"
about = "Clock spacing, slow process at -20 C"

[[spec]]
name = "sigma"
figure = "mismatch.offset_signed_mv"
statistic = "sigma"
samples = 3
corners = ["tt", "slow", "fast"]
stretch = true
reason = "the same mismatch runs"
unit = "mV"
about = "Offset sigma"
