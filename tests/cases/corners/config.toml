include = "limits.toml"

[[spec]]
name = "vote"
figure = "la_ac.vote"
min = 1
max = 1
unit = "votes"

[[spec]]
name = "bandwidth_stretch"
figure = "la_ac.bw_ghz"
min = 2.0
stretch = true
unit = "GHz"

[[spec]]
name = "other_bench"
figure = "pi.inl_deg"
max = 15

[[spec]]
name = "spacing"
figure = "la_ac.spacing_ps"
min = 490
max = 510
unit = "ps"
