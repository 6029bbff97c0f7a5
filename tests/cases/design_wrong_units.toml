name = "dac6"
kit = "sky130"
bits = 6
unit_current_a = 1e-6
vdd_v = 1.8

[unit_source]
w_um = 2.2
l_um = 4.0

[dummy]
w_um = 2.2
l_um = 4.0

[bias_diode]
w_um = 2.2
l_um = 4.0

[switch_pair]
w_um = 1.0
l_um = 0.5

[driver]
nfet_w_um = 0.42
nfet_l_um = 0.15
pfet_w_um = 1.0
pfet_l_um = 0.15

[reference]
units = 1
unit_w_um = 2.2
unit_l_um = 4.0

[[bit]]
index = 0
units = 1
unit_w_um = 2.2
unit_l_um = 4.0

[[bit]]
index = 1
units = 2
unit_w_um = 2.2
unit_l_um = 4.0

[[bit]]
index = 2
units = 4
unit_w_um = 2.2
unit_l_um = 4.0

[[bit]]
index = 3
units = 8
unit_w_um = 2.2
unit_l_um = 4.0

[[bit]]
index = 4
units = 16
unit_w_um = 2.2
unit_l_um = 4.0

[[bit]]
index = 5
units = 31
unit_w_um = 2.2
unit_l_um = 4.0
