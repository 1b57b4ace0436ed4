# ---------------------------------------------------------------------------
# constraint.sdc  timing constraints of the rotpix sequencer
# ---------------------------------------------------------------------------

current_design rotpix_seq

# clock
set clk_period 100.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ports
set port_delay [expr {$clk_period * $clk_io_pct}]
set data_inputs [all_inputs -no_clocks]

set_input_delay  $port_delay -clock clk $data_inputs
set_output_delay $port_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
