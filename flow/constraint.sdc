# Encoder clock and ports, times in ns

# earliest thermometer change after the strobe, the fastest transistor decision
set thermometer_min_ns 0.10
# latest thermometer change after the strobe, the specification's limit of decision time
set thermometer_max_ns 0.70

# The platform's synthesis reads its clock target from this name.
set clk_period 2.0

# reset release and code budgets
# These are our own until the converter's top level sets them.
set reset_min_ns 0.10
set reset_max_ns 1.00
set code_setup_ns 0.50
set code_hold_ns 0.0

# port drive and load
set port_driver sg13g2_buf_4
set port_load_pf 0.010

create_clock -name clk -period $clk_period [get_ports clk]

# The thermometer changes after the comparators decide on a strobe edge and is
# captured at the next rising edge, so both bounds count from clk at the port.
set thermometer [get_ports {thermometer[*]}]
set_input_delay -clock clk -min $thermometer_min_ns $thermometer
set_input_delay -clock clk -max $thermometer_max_ns $thermometer

# The reset is asynchronous at the register, but its release is timed against
# clk by the recovery and removal checks.
set_input_delay -clock clk -min $reset_min_ns [get_ports rst_n]
set_input_delay -clock clk -max $reset_max_ns [get_ports rst_n]

set code [get_ports {code[*]}]
set_output_delay -clock clk -min [expr {-$code_hold_ns}] $code
set_output_delay -clock clk -max $code_setup_ns $code

set_driving_cell -lib_cell $port_driver -pin X [all_inputs]
set_load $port_load_pf [all_outputs]

# 5 % derate on cells and nets
# It stands here so that the flow's repair and the slack reported at the end
# both see it.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
