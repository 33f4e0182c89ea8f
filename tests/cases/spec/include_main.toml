# A project file that includes its specification
include = "tests/cases/spec/include_part.toml"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[spec]]
name = "own_row"
figure = "dc.own"
max = 2
