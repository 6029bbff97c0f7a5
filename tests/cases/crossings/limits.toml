[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[bench]]
name = "transfer"
deck = "benches/transfer.sp"

[[spec]]
name = "full_scale"
figure = "transfer.full_scale_ua"
min = 60.0
max = 68.0
unit = "uA"

[[spec]]
name = "dnl"
figure = "transfer.dnl_lsb"
max = 0.5
unit = "LSB"

[[spec]]
name = "saturation"
figure = "transfer.headroom_mv"
min = 100.0
unit = "mV"

[[spec]]
name = "glitch"
figure = "transfer.glitch_lsb_ns"
max = 5.0
unit = "LSB ns"
stretch = true

[[spec]]
name = "dnl_mc"
figure = "transfer.dnl_lsb"
max = 0.5
samples = 40
