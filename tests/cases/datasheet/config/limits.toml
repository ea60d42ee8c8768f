# A small lock for the datasheet's tests: two corners and a row of each kind
kind = "models"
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
res = "wcs"

[[spec]]
name = "period_ratio"
figure = "ratio.ratio"
min = 97
max = 103
about = "Period ratio T(2 MOhm)/T(20 kOhm), transistors"

[[spec]]
name = "testmode_mismatch"
figure = "testmode.code"
min = 125.44
max = 130.56
samples = 2
about = "N=5 test-mode code over 2 fixed-seed mismatch samples"

[[spec]]
name = "current_all_slices"
figure = "current.iq_all_ua"
max = 20
unit = "uA"
corners = ["typ"]
about = "Interface current at 1 MOhm, all slices on, sensor current excluded"

[[spec]]
name = "current_one_slice"
figure = "current.iq_one_ua"
max = 8
unit = "uA"
corners = ["typ"]
stretch = true
about = "Interface current at 1 MOhm, one slice on (stretch)"

[[spec]]
name = "model_linearity"
figure = "model.lin_err_pct"
max = 3
unit = "%"
about = "Worst code error against the ideal ratio, 10 kOhm to 10 MOhm"

[[spec]]
name = "model_50m"
figure = "model.err_50m_pct"
max = 5
unit = "%"
about = "Code error against the ideal ratio at 50 MOhm"

[[spec]]
name = "flow_violations"
figure = "flow.violations"
max = 0
corners = ["typ"]
about = "Routing violations of the stock OpenROAD flow"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["typ"]
about = "Self-checking logic bench around the model, failures"
