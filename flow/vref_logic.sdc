# ----------------------------------------------------------------------
# vref_logic.sdc    Timing constraints of the test logic
# ----------------------------------------------------------------------

current_design vref_logic

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------
set period 100.0

create_clock -name test_clk -period $period [get_ports test_clk]
set_clock_uncertainty 0.25 [get_clocks test_clk]

# ----------------------------------------------------------------------
# Pin conditions
# ----------------------------------------------------------------------
# Every input arrives through about 1 kOhm with 1 ns edges, inside the
# 1.5 ns max_transition of the cells. Only the edge is set on the ports,
# because set_drive would replace it with R*C in OpenSTA. R*C into at
# most 10 fF of pin and wire is added to the serial inputs' late arrival
# instead.
set source_res  1.0
set source_load 0.01

set_input_transition 1.0 [all_inputs]

# Each output drives a few analog switch gates and a short wire
set_load 0.02 [all_outputs]

# The cells' Liberty sets no fanout limit, so the design sets one
set_max_fanout 10 [current_design]

# ----------------------------------------------------------------------
# Serial interface
# ----------------------------------------------------------------------
# test_data and the release of rst_n must be stable from 20 ns before to
# 10 ns after each rising edge of test_clk at the tester.
set serial_inputs [get_ports {test_data rst_n}]
set source_delay  [expr {$source_res * $source_load}]

set_input_delay -max [expr {$period - 20.0 + $source_delay}] \
    -clock test_clk $serial_inputs
set_input_delay -min 10.0 -clock test_clk $serial_inputs

# ----------------------------------------------------------------------
# Static inputs and analog outputs
# ----------------------------------------------------------------------
# trim and fast_settle are set before use, and no output is sampled by a
# clock. Each path to an output only has to settle within one test clock
# period, so it gets a bound and no hold check.
set static_inputs [get_ports {trim[*] fast_settle}]

set_max_delay $period -from $static_inputs -to [all_outputs]
set_max_delay $period -from [all_registers -clock_pins] -to [all_outputs]
set_false_path -hold -to [all_outputs]
