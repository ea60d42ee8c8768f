kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40

[library]
cells = ["benzol_array"]
schematic = "spice/{cell}.sp"
layout = "build/layout/benzol_array.gds"

[[spec]]
name = "time_constant"
figure = "array.tau_err_pct"
min = -0.5
max = 0.5
unit = "%"
about = "Test-mode time-constant error, SX pin load included"
