# Conversion logic: the two oscillator clocks at their fastest, slow and fast corners with a 5 % derate

# Clocks
# CKM is fastest at 10 kOhm and fast: 261 ns in the model bench's block runs; CKR at fast: 1.389 us.
# Both are taken about a quarter shorter, for the cold end and a sensor a little under 10 kOhm.
set clk_period 200
create_clock -name CKM -period $clk_period [get_ports CKM]
create_clock -name CKR -period 1000 [get_ports CKR]
# The counter's upper stages and the window events run on CKR through an AND gate with an enable from a
# falling-edge flop, so they are CKR itself, neither divided nor generated: the gates' clock-gating
# checks and the half-period paths to the enable flops are timed with the rest.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# The two clocks are unrelated. Every crossing passes a toggle synchroniser, or a settings word that
# stays still from a window's start to its end, so each keeps a bound of one CKM period and no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks CKM] -to [get_clocks CKR]
set_false_path -hold -from [get_clocks CKM] -to [get_clocks CKR]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks CKR] -to [get_clocks CKM]
set_false_path -hold -from [get_clocks CKR] -to [get_clocks CKM]

# START, RST_N, N, TM and SL are asynchronous: the logic samples them twice before use, and
# RST_N and EN clear registers directly. CKM only launches them here, so that the bound of one CKM
# period below holds on every path from them, EN included; they keep no hold check.
set async_inputs [get_ports {START RST_N N[*] TM SL[*]}]
set_input_delay 0 -clock CKM $async_inputs
set_output_delay 0 -clock CKM [get_ports EN]
set_max_delay $clk_period -from $async_inputs
set_false_path -hold -from $async_inputs

# Results are read on a DONE toggle, a reference period after they change
set_output_delay -clock CKR -max 200 [get_ports {COUNT[*] PREV[*] DIFF[*] NC[*] DONE OVF DVALID}]
set_output_delay -clock CKR -min 0 [get_ports {COUNT[*] PREV[*] DIFF[*] NC[*] DONE OVF DVALID}]
