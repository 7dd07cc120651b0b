# Tias logic: ref at 204 MHz (4.90 ns), 5 % on-chip derate.
current_design tias_logic

set clk_period 4.90
set clk_io_pct 0.2

create_clock -name ref_clk -period $clk_period [get_ports ref_clk]
# fb: the feedback at up to 7.3 GHz / 30 = 243 MHz, its own domain (divided by 8 there)
create_clock -name fb -period 4.10 [get_ports fb]
set_clock_groups -asynchronous -group {ref_clk} -group {fb}

# register port: synchronous to ref
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock ref_clk [get_ports {addr[*] wdata[*] we}]
# analog flags and the reset: asynchronous, each through a two-flop synchroniser
set_false_path -from [get_ports {ph_ok lim_hi lim_lo cm_hi cm_lo rst_n}]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock ref_clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {addr[*] wdata[*] we ph_ok lim_hi lim_lo cm_hi cm_lo rst_n}]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
