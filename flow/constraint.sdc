current_design decoder

# VIRTUAL CLOCK
set clk_period 20
create_clock -name vclk -period $clk_period

# PORT BUDGETS
# The mode, range, enable and trim pins come from kit buffers in the system, so each input is driven by sg13g2_buf_1.
# The early budgets are zero, so that hold is judged on the decoder's own shortest path.
set io_delay [expr {0.2 * $clk_period}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_input_delay -max $io_delay -clock vclk [all_inputs]
set_input_delay -min 0 -clock vclk [all_inputs]
set_output_delay -max $io_delay -clock vclk [all_outputs]
set_output_delay -min 0 -clock vclk [all_outputs]

# LOADS
# Each select line drives the gates of two transmission gates (2 x 32 um x 1 um, about 0.37 pF) and its wire.
# The range lines drive the small range switches of both VDBAs.
set_load 0.4 [get_ports {sel1 sel1_n sel2 sel2_n sel3 sel3_n}]
set_load 0.05 [get_ports {rng rng_n}]
# Each trim line drives the plate-switch keepers of both VDBAs (a few fF each) and a route across both cells.
set_load 0.05 [get_ports {t[*] t_n[*]}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
