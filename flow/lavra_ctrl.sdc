current_design lavra_ctrl

# CLOCK
# Every register acts on the falling edge at period / 2. The bench's STA sets
# ::lavra_period to time the same layout at another clock.
set period 5.0
if {[info exists ::lavra_period]} {
  set period $::lavra_period
}
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2.0}]] [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LIMITS
set_max_fanout 8 [current_design]

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {decision rst_n mode}]

# The comparator decides on the rising edge and its output latch holds the
# decision through the reset, so it arrives 1.2 ns after that edge and stays.
set_input_delay 1.2 -clock clk [get_ports decision]

# rst_n and mode are asynchronous bench pins into two-flop synchronisers. They
# are timed as ordinary inputs, 0.5 ns after the falling edge.
set_input_delay 0.5 -clock clk -clock_fall [get_ports {rst_n mode}]

# ARRAY DRIVERS
# Each output drives one sg13g2_buf_2 of the array drivers. It must settle 1.0 ns
# before the rising edge at which the comparator decides, so that the plates and
# gates have moved, which leaves 1.5 ns after the falling launch edge at 200 MHz.
set drivers [get_ports {pa_n[*] pb_n[*] sample_a sample_b mux_a mux_b ref_b vref_on}]
set_load 0.005 $drivers
set_output_delay 1.0 -clock clk $drivers

# CODE
set code [get_ports {code[*] valid half}]
set_load 0.010 $code
set_output_delay 1.0 -clock clk -clock_fall $code
