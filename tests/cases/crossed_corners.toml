include = "signoff/ragtrack.toml"

[[corner]]
name = "ss_cold_high_supply"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot_low_supply"
process = "ff"
vdd = 1.62
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "tt_passives_high"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "tt_passives_low"
process = "tt"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "ss_cold_passives_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_passives_high"
process = "ff"
vdd = 1.98
temp = 125
res = "high"
cap = "high"
