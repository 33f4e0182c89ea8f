# Includes itself
include = "tests/cases/spec/include_self.toml"
