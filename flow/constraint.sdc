# cal_sar timing

current_design cal_sar

set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derate by 5% at the slow and fast corners alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads of the kit buffers in rx
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# comp comes late: its slowest 0.5 mV decision is settled 375 ps before the
# next rising edge of clk_buf (latch bench, ss_1v08_m20), and it holds 146 ps after it.
set_input_delay -clock clk -max [expr {$clk_period - 0.375}] [get_ports comp]
set_input_delay -clock clk -min 0.146 [get_ports comp]

# rst_n and cal_en come from registers on the unbuffered clk, ahead of clk_buf
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {rst_n cal_en}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n cal_en}]

# code and swap reach rx within half a clock, so that the code settles at
# bb_p - bb_n through the wait that follows each step
set_output_delay -clock clk -max [expr {$clk_period / 2}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
