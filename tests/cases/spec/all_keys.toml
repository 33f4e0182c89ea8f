# Every key that signoff documents for a corner and for a row, each once
kind = "analog"
kit = "sky130"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125
lib = "models/ss_hot.lib"
res = "high"
cap = "high"
hbt = "typ"
params = {vddio = 3.0, bias = "low"}

[[spec]]
name = "gain"
about = "Gain of the follower"
figure = "ac.gain_db"
unit = "dB"
min = -0.5
max = 0.25
cell = "rl_pixel"
corners = ["ss_hot"]
reason = "the follower sees only the slow corner"
samples = 30
statistic = "3sigma"
stretch = false
at = {temp = [-40, 125], vdd = 1.0, cload = ["1p", "4p"]}
out_of_reach = [{attempt = 1, value = -0.6}, {attempt = 2, value = -0.55}, {attempt = 3, value = -0.52}]
