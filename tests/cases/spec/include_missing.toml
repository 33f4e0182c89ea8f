# Includes a file that is not there
include = "tests/cases/spec/no_such.toml"

[[spec]]
name = "lone_row"
figure = "dc.lone"
