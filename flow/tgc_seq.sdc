# ---------------------------------------------------------------------------
# tgc_seq.sdc  constraints of the time-gain sequencer, 50 MHz
# ---------------------------------------------------------------------------
current_design tgc_seq

set clk_period 20.0
set io_delay   [expr {$clk_period * 0.2}]

# ---- clock ----
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- ports ----
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]

# ---- derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05
