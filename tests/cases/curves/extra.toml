include = "tests/cases/curves/base.toml"

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.62
temp = 85
