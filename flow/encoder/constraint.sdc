# Encoder timing inside the stage, one conversion every 200 ns

# phi2 clocks the code register
set period 200.0
create_clock -name phi2 -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks phi2]
set_clock_transition 0.2 [get_clocks phi2]

# Comparator outputs
# The comparators decide about 1.5 ns after the sampling instant at 93 ns, which is 5.5 ns
# before phi2 rises at 100 ns, and hold their outputs until the next decision.
set_input_delay [expr {$period - 5.5}] -clock phi2 [get_ports {t[*]}]
set_input_transition 0.2 [get_ports {t[*]}]

# Reset from the bench, released well away from the clock edge
set_input_delay 50.0 -clock phi2 [get_ports rst_n]
set_input_transition 0.2 [get_ports rst_n]

# Selects must be settled at the DAC switches 1 ns before phi2 rises, at 99 ns
set_output_delay 1.0 -clock phi2 [get_ports {sel[*]}]
set_load 0.02 [get_ports {sel[*]}]

# The back end registers the code late in the next conversion
set_output_delay 20.0 -clock phi2 [get_ports {code[*]}]
set_load 0.02 [get_ports {code[*]}]

# 5% on every delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
