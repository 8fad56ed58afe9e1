# ==============================================================================
# ibric_r1.sdc  Clock and port budgets of the Release 1 block
# ==============================================================================

current_design ibric_r1

# Clock
set period 0.8
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.05 [get_clocks clk]

# Ports of the capture flip-flop
set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports RESET_B]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports Q]
set_load 0.01 [get_ports Q]
