# ---------------------------------------------------------------------------
# constraint.sdc   timing constraints of the sinc-cubed decimator
# ---------------------------------------------------------------------------

current_design sinc3_decimator

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

set clk_name   clk
set clk_period 78.125
set io_share   0.2

create_clock -name $clk_name -period $clk_period [get_ports clk]

# Setup only. A hold uncertainty of 0.25 ns made the flow put hold buffers on
# nearly every register, for margin that the derated corner timing never uses.
set_clock_uncertainty -setup 0.25 [get_clocks $clk_name]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set inputs [delete_from_list [all_inputs] [get_ports clk]]

set_input_delay  [expr {$clk_period * $io_share}] -clock $clk_name $inputs
set_output_delay [expr {$clk_period * $io_share}] -clock $clk_name [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.02 [all_outputs]
