# Includes two files, the second of which includes the first again
include = ["tests/cases/spec/include_part.toml", "tests/cases/spec/include_main.toml"]
