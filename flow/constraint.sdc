# sinc3 on DCLK
source /opt/signoff/sdc.tcl

current_design sinc3

set clk_period 195.3125

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port delays count from the mean clock arrival at the registers once the tree is built.
set outside [at_mean_arrival clk]

# The level shifter moves bit_in shortly after the falling edge of DCLK, so it changes about
# half a period before the rising edge that takes it. We allow 20 ns either side of that.
set_input_delay {*}$outside -max [expr {0.5 * $clk_period + 20.0}] [get_ports bit_in]
set_input_delay {*}$outside -min [expr {0.5 * $clk_period - 20.0}] [get_ports bit_in]

# The microcontroller takes data and valid on the next rising edge of DCLK. The -min of
# -0.5 ns leaves its registers 0.5 ns of hold.
set_output_delay {*}$outside -max 10.0 [get_ports {data[*] valid}]
set_output_delay {*}$outside -min -0.5 [get_ports {data[*] valid}]

# rst_n comes from the microcontroller with no fixed phase to DCLK. Its release is bounded
# so that every register leaves reset within 20 ns, and it has no removal check.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 20.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
