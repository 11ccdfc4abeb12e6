# cal_sar: 50 MHz, every port timed against the clock, 5% derate on every delay
current_design cal_sar

set clock_period 20.0
# a fifth of the period outside the block on each port
set port_budget [expr {$clock_period * 0.2}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# comparators latched on clk; en, bias_ok, cal_en, band and code_in are
# asynchronous but timed too, so that no path is left out
set_input_delay $port_budget -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $port_budget -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [delete_from_list [all_inputs] [get_ports clk]]
# logic-to-analog drivers (design/logic_driver.sp)
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
