# TOML forms that the reader must take: escapes, signs, exponents,
# arrays over several lines with comments and a trailing comma
kind = "analog"   # a comment after a value

[library]
cells = [
    "rl_pixel",   # first
    "rl_tile",
]

[[corner]]
name = "tt_cold"
process = "tt"
vdd = +1.2e0
temp = -4_0

[[corner]]
name = "ff_hot"
process = 'ff'
vdd = 1_320E-3
temp = 1.25e+2

[[spec]]
name = "quoted"
about = "a \"quoted\" word, a back\\slash and a # that is no comment"
figure = "dc.offset"
max = 5e-3
corners = [ "tt_cold" ,"ff_hot" ,
]
at = {}
