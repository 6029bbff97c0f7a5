include = ["limits.toml"]
name = "block-crossings"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.98
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.62
temp = 125
