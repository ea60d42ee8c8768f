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

[[spec]]
name = "model_linearity_one"
figure = "model.lin_err_one_pct"
max = 3
unit = "%"
about = "Worst code error against the ideal ratio, 10 kOhm to 10 MOhm, one slice (SL = 000)"

[[spec]]
name = "model_50m_one"
figure = "model.err_50m_one_pct"
max = 5
unit = "%"
about = "Code error against the ideal ratio at 50 MOhm, one slice (SL = 000)"

[[spec]]
name = "flow_unclocked"
figure = "flow.unclocked_endpoints"
max = 0
corners = ["typ"]
reason = "the flow script times its own slow and fast corners"
about = "Register and latch pins without a clock, slow and fast corners"

[[spec]]
name = "logic_current"
figure = "flow.logic_current_ua"
max = 0.5
unit = "uA"
corners = ["typ"]
reason = "the interface current is set at the typical corner"
about = "Conversion logic's current at 1 MOhm, routed, typical"

[[goal]]
figure = "ip_current_ua"
value = "spec.current_all_slices + spec.logic_current"
max = 20
