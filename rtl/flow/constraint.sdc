# nosto_logic timing

current_design nosto_logic

# Ring clock at the top of its tuning range
# The loop starts from any vctl, and the ring reaches 55.7 MHz at ff with vctl near the rail,
# so the block is timed at 62.5 MHz rather than at the locked 32 MHz.
set period 16.0
create_clock -name clk32 -period $period [get_ports clk32]
set_clock_uncertainty 0.25 [get_clocks clk32]

# Derate every path by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Trim codes are static and reset is synchronised on chip
set_false_path -from [get_ports {code_hp[*] code_gp[*]}]
set_false_path -from [get_ports rst_n]

# Outputs feed the nonoverlap and driver cells beside the block
set_output_delay [expr {0.2 * $period}] -clock clk32 [get_ports {clk_sc clk_chop pwm_hp pwm_gp}]
set_load 0.01 [get_ports {clk_sc clk_chop pwm_hp pwm_gp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports clk32]
