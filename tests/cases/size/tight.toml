# The tile's configuration on a specification whose row 1 no candidate meets
include = "tests/cases/size/tight.limits.toml"

[[spec]]
name = "log_range_hot_low_supply"
about = "Largest deviation of the local slope from its mid-range value, 50 pA to 500 nA, hot corners at 1.08 V"
figure = "dc.slope_dev"
unit = "%"
corners = ["ff_85", "sf_85"]
at = {vdd = 1.08}
reason = "the crossing of the hot corners with the low supply"
max = 15
