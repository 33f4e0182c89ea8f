# Names a row that its included file also names
include = "tests/cases/spec/include_part.toml"

[[spec]]
name = "part_row"
figure = "dc.other"
