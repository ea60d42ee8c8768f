include = "tests/cases/datasheet/config/limits.toml"

[[cell]]
name = "benzol_array"
layout = "build/layout/benzol_array.gds"

[[spec]]
name = "ratio_one_slice"
figure = "ratio.ratio_one_slice"
min = 97
max = 103
about = "Period ratio T(2 MOhm)/T(20 kOhm) with one slice (SL = 000), transistors"
