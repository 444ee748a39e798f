# Study corners besides the corners of the sign-off configuration
# Supply range 1.14 V to 1.26 V, temperature range -40 C to 85 C.

kit = "sky130"

# Temperature crossings, cold with the high supply and hot with the low supply
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.26
temp = -40

[[corner]]
name = "tt_cold"
process = "tt"
vdd = 1.26
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.14
temp = 85

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.14
temp = 85

# Slow and fast devices of one kind, low supply
[[corner]]
name = "sf_low"
process = "sf"
vdd = 1.14
temp = 27

[[corner]]
name = "fs_low"
process = "fs"
vdd = 1.14
temp = 27

# Passives crossed against the process
[[corner]]
name = "ss_hot_low_passives"
process = "ss"
vdd = 1.14
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_cold_high_passives"
process = "ff"
vdd = 1.26
temp = -40
res = "high"
cap = "high"

# Least headroom, slow devices cold on the low supply
[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.14
temp = -40

# Poly at its coldest with both passives high, where the poly's temperature coefficient
# lengthens the peaking time most
[[corner]]
name = "ss_cold_high_passives"
process = "ss"
vdd = 1.14
temp = -40
res = "high"
cap = "high"
