# Encoder constraints

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_transition 0.15 [get_clocks clk]

set data_inputs [get_ports {code[*] rtc_en rst_n pd}]
set data_outputs [get_ports {unary[*] bin[*]}]

# Drive and load as in the benches
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.03 $data_outputs

# Inputs may change right at the rising edge at the CLK pin, so the encoder must
# hold them for its whole clock insertion. They settle 14 ns after that edge,
# which leaves a setup time of 6 ns at the pin.
set_input_delay -clock clk -min 0.0 $data_inputs
set_input_delay -clock clk -max 14.0 $data_inputs

# The drivers' latches are closed once CK has risen and CKB has fallen through half
# of AVDD. logic/flow/latch_closing.py measured that on dac8_core with the drawn
# switching row extracted and CLK through the power-down clock gate, at ss,
# AVDD 1.62 V, with CLK from a kit clkbuf_4 on DVDD: 0.504 ns after CLK at -20 C and
# 0.483 ns at 85 C (DVDD 1.62 V). The latch itself holds data that moves from
# 0.05 ns before CLK on, so the clock phases set the closing. The outputs must hold
# 0.2 ns beyond the latest closing.
set latch_closed 0.51
set output_hold [expr {$latch_closed + 0.2}]
set_output_delay -clock clk -min [expr {-$output_hold}] $data_outputs

# The latches open at the falling edge, so the outputs settle 1 ns ahead of it.
# Add this delay to the one above, which it would replace otherwise.
set_output_delay -clock clk -clock_fall -max 1.0 -add_delay $data_outputs

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
