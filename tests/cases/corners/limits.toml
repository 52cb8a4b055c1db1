kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "la_ac.gain_db"
min = 18
unit = "dB"

[[spec]]
name = "peaking"
figure = "la_ac.peaking_db"
max = 1.5
unit = "dB"
