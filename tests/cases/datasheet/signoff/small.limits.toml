kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 110
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -20
res = "bcs"
cap = "bcs"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 18
unit = "dB"
about = "Amplifier gain"

[[spec]]
name = "peaking"
figure = "ac.peaking_db"
max = 1.5
unit = "dB"
about = "Amplifier peaking"

[[spec]]
name = "bandwidth_stretch"
figure = "ac.bw_ghz"
min = 2.0
stretch = true
unit = "GHz"
about = "Stretch: bandwidth"

[[spec]]
name = "offset"
figure = "mismatch.offset_mv"
max = 12
samples = 3
unit = "mV"
about = "Offset after trim"

[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "an RTL simulation"
unit = "checks"
about = "Logic bench failed checks"
