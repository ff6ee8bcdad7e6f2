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
# One netlist serves the biquad and the cascade, so the ports carry the cascade's two sections.
# Each select line drives four 32 um x 1 um gates, one of them inverted in each section (about 0.37 pF each), and its route.
set_load 0.8 [get_ports {sel1 sel1_n sel2 sel2_n sel3 sel3_n}]
# The range lines drive the range switches of four VDBAs, about 60 fF of gates, and their route.
set_load 0.1 [get_ports {rng rng_n}]
# Each trim line drives the switch-gate keepers of four VDBAs and a route across both sections.
# A t_n line takes about 0.1 pF on an edge, from the channels of the 40 um keepers.
set_load 0.15 [get_ports {t[*] t_n[*]}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
