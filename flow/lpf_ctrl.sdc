# ---------------------------------------------------------------------------
# lpf_ctrl.sdc   Clock, ports and derate of lpf_ctrl
# ---------------------------------------------------------------------------
current_design lpf_ctrl

# 128 kHz master clock, buffered by lpf_clkgen, whose edges the clock bench
# holds to 1.2 ns (row ctrl_slew), below the cells' 1.5 ns limit
set period 7812.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 1.0 [get_clocks clk]
set_input_transition 1.2 [get_ports clk]

# lpf_clkgen moves reset and chop_mode 20 ns to 100 ns after the rising edge.
set_input_delay -clock clk -max 200 [get_ports {reset chop_mode}]
set_input_delay -clock clk -min 0   [get_ports {reset chop_mode}]
set_input_transition 1.0 [get_ports {reset chop_mode}]

# chop_off is the test pin, buffered by lpf_clkgen, and reaches ready
# through gates alone.
set_input_delay -clock clk 0 [get_ports chop_off]
set_input_transition 1.2 [get_ports chop_off]

# ready is read by the next stage, 1 pF
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports ready]
set_output_delay -clock clk -min 0 [get_ports ready]
set_load 1.0 [get_ports ready]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
