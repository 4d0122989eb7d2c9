# ROTAC control logic constraints

# 50 MHz is a common peripheral bus clock on a motor-control microcontroller.
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate every delay by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Bus side
set bus_inputs [get_ports {rst_n trim_we trim_d[*] pd_req capture}]
set_driving_cell -lib_cell sg13g2_buf_4 $bus_inputs
set_input_delay -clock clk [expr {0.3 * $period}] $bus_inputs
set_output_delay -clock clk [expr {0.3 * $period}] [all_outputs]
set_load 0.01 [all_outputs]

# Converter code
# d changes at any time, so its path to the first stage keeps only a bound on wire and buffer delay.
# The zero input delay only ties the ports to clk, and the bound replaces its setup check.
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {d[*]}]
set_input_delay -clock clk 0.0 [get_ports {d[*]}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {d[*]}]
set_false_path -hold -from [get_ports {d[*]}]
