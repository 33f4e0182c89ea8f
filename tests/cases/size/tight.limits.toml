# The specification with row 1 raised to 60 mV/dec, which no pixel at -20 C reaches
# Corners and rows only. Cells, benches, faults and settings live in the project's own signoff/logpixel.toml.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "tt_m20"
process = "tt"
vdd = 1.2
temp = -20

[[corner]]
name = "tt_85"
process = "tt"
vdd = 1.2
temp = 85

[[corner]]
name = "ss_27"
process = "ss"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_m20"
process = "ss"
vdd = 1.2
temp = -20

[[corner]]
name = "ss_85"
process = "ss"
vdd = 1.2
temp = 85

[[corner]]
name = "ff_27"
process = "ff"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_m20"
process = "ff"
vdd = 1.2
temp = -20

[[corner]]
name = "ff_85"
process = "ff"
vdd = 1.2
temp = 85

[[corner]]
name = "sf_27"
process = "sf"
vdd = 1.2
temp = 27

[[corner]]
name = "sf_m20"
process = "sf"
vdd = 1.2
temp = -20

[[corner]]
name = "sf_85"
process = "sf"
vdd = 1.2
temp = 85

[[corner]]
name = "fs_27"
process = "fs"
vdd = 1.2
temp = 27

[[corner]]
name = "fs_m20"
process = "fs"
vdd = 1.2
temp = -20

[[corner]]
name = "fs_85"
process = "fs"
vdd = 1.2
temp = 85
# Row 1
[[spec]]
name = "slope_mid"
about = "Output slope at mid-range (secant over the decade centred on 5 nA)"
figure = "dc.slope_mid"
unit = "mV/dec"
min = 60

# Row 2
[[spec]]
name = "log_range"
about = "Largest deviation of the local slope from its mid-range value, 50 pA to 500 nA"
figure = "dc.slope_dev"
unit = "%"
max = 15

# Row 3: the signal-to-offset ratio of at least 8, held as its reciprocal. offset_dec_1n is the
# offset of pixel R0C0 at 1 nA in decades (its output less its tile's mean output, over the tile's
# mean slope, times sqrt(16/15)), so a sigma of 0.125 decade is a ratio of exactly 8.
[[spec]]
name = "sor_1n"
about = "Offset at 1 nA in decades, one over the signal-to-offset ratio"
figure = "mc.offset_dec_1n"
unit = "dec"
samples = 40
statistic = "sigma"
corners = ["tt_27"]
max = 0.125

[[spec]]
name = "dev_100p"
about = "Spread of the pixel's deviation from its tile's mean output at 100 pA"
figure = "mc.dev_100p"
unit = "mV"
samples = 40
statistic = "sigma"
corners = ["tt_27"]
stretch = true

[[spec]]
name = "dev_1n"
about = "Spread of the pixel's deviation from its tile's mean output at 1 nA"
figure = "mc.dev_1n"
unit = "mV"
samples = 40
statistic = "sigma"
corners = ["tt_27"]
stretch = true

[[spec]]
name = "dev_100n"
about = "Spread of the pixel's deviation from its tile's mean output at 100 nA"
figure = "mc.dev_100n"
unit = "mV"
samples = 40
statistic = "sigma"
corners = ["tt_27"]
stretch = true

# Row 4: a sample keeps rows 1 and 2 when it prints keeps = 1
[[spec]]
name = "yield_low_supply"
about = "Share of samples at 1.08 V, ss, -20 C that keep rows 1 and 2"
figure = "mc_low.keeps"
unit = ""
samples = 40
statistic = "mean"
corners = ["ss_m20"]
at = {vdd = 1.08}
min = 0.95

# Row 5
[[spec]]
name = "settle"
about = "Settling of the output to 2 mV after a 1 nA to 10 nA step"
figure = "step.settle_us"
unit = "us"
max = 20

# Row 6
[[spec]]
name = "pitch_x"
about = "Pixel pitch, horizontal"
figure = "rl_pixel.width_um"
unit = "um"
max = 15

[[spec]]
name = "pitch_y"
about = "Pixel pitch, vertical"
figure = "rl_pixel.height_um"
unit = "um"
max = 15

# Stretch rows
[[spec]]
name = "fill_factor"
about = "Photodiode area over pixel area"
figure = "fill.fill_pct"
unit = "%"
min = 30
stretch = true

[[spec]]
name = "temporal_noise"
about = "Output temporal noise, transient with trnoise sources sized by .noise, at 1 nA"
figure = "noise.vout_rms"
unit = "uV"
corners = ["tt_27"]
reason = "stretch row, measured at the typical corner only"
stretch = true

# Stretch: the signal-to-offset ratio at 1 nA of at least 12
[[spec]]
name = "sor_1n_stretch"
about = "Offset at 1 nA in decades, against a signal-to-offset ratio of 12"
figure = "mc.offset_dec_1n"
unit = "dec"
samples = 40
statistic = "sigma"
corners = ["tt_27"]
max = 0.08333
stretch = true
