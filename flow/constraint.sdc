current_design komet_rx_seq

# clocks
create_clock -name clk -period 4.0 [get_ports clk]

# the registers hang on the kit cell of the static clock gate, whose output carries the
# gated clock, and its latency comes through the gate alone
create_generated_clock -name gated_clk -source [get_ports clk] -combinational \
  [get_pins clock_gate.gate/Y]

# ports
# the requests and the reset come from the chip's controller on the same 250 MHz clock,
# and the outputs drive the analog blocks through kit buffers, with a quarter of the period
# left outside the macro on each side. The earliest input allows for the controller's
# clock arriving as late as this tree, which keeps hold delay cells out of the start path
# from rx_req to the outputs.
set inputs [get_ports {rst_n rx_req tx_req}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 1.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_load 0.01 $outputs
set_output_delay -clock clk -max 1.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
