# The specification part of include_main.toml
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_m20"
process = "ss"
vdd = 1.2
temp = -20

[[spec]]
name = "part_row"
figure = "dc.part"
min = 1
