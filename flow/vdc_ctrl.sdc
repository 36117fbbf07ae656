# vdc_ctrl timing, tester on TCK and TDI, level shifters on the outputs
current_design vdc_ctrl

# test clock
create_clock -name tck -period 100 [get_ports tck]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester pins
# Every input is driven through 50 ohm with 1 ns edges. The 50 ohm adds about a
# picosecond on a pin this small, so only the edge is set.
set_input_transition 1.0 [all_inputs]

# The tester changes TDI on the falling half of TCK. We allow 2 ns either side of
# that edge for the edges themselves and the skew between tester channels.
set_input_delay -clock tck -clock_fall -max 2.0 [get_ports tdi]
set_input_delay -clock tck -clock_fall -min -2.0 [get_ports tdi]

# asynchronous clears
# TEST_EN comes from the tester like TDI, so it gets the same delays and its
# release is timed for recovery and removal against TCK.
set_input_delay -clock tck -clock_fall -max 2.0 [get_ports test_en]
set_input_delay -clock tck -clock_fall -min -2.0 [get_ports test_en]

# EN only clears. TEST_EN must stay low until 50 us after EN is up, so EN's
# release never meets a TCK edge and it is left untimed.
set_false_path -from [get_ports en]

# level shifter inputs
# Each output drives one thick-oxide gate of vdc_ls and its wire. The shifters and
# the analog blocks behind them take microseconds, so the outputs are only asked
# to settle within half a TCK period.
set_load 0.01 [all_outputs]
set_output_delay -clock tck -max 50.0 [get_ports {sel buf_en sink_en}]
set_output_delay -clock tck -min 0.0 [get_ports {sel buf_en sink_en}]
