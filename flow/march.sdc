current_design march

create_clock -name clk -period 10.0 [get_ports clk]

# on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# requester
# rst_n is released in step with clk, so it carries the same delays as start and its recovery
# and removal at the flops are checked. Its assertion needs no timing.
set requester_inputs [get_ports {start rst_n}]
set_input_delay -clock clk -max 2.0 $requester_inputs
set_input_delay -clock clk -min 0.0 $requester_inputs
set status_outputs [get_ports {busy done pass fail_addr[*] fail_bits[*]}]
set_output_delay -clock clk -max 2.0 $status_outputs
set_output_delay -clock clk -min 0.0 $status_outputs

# macro
# The outputs to the macro leave falling-edge flops and are checked against the macro's own
# setup (0.5 ns) and hold (0.3 ns) at the next rising edge. Q is valid 5 ns after the rising
# edge and changes no earlier than 1 ns after it, the fastest access being 1.3 ns.
set macro_outputs [get_ports {mem_en mem_wen mem_a[*] mem_d[*]}]
set_output_delay -clock clk -max 0.5 $macro_outputs
set_output_delay -clock clk -min -0.3 $macro_outputs
set_input_delay -clock clk -max 5.0 [get_ports {mem_q[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {mem_q[*]}]
