# CLOCK
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# INPUTS
# A, D, CS, WE and SAE_EXT settle 5 ns before the clock edge. RST_N is asynchronous and
# released with the clock stopped.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_input_delay 45 -clock clk [get_ports {cs we sae_ext a[*] d[*]}]
set_false_path -from [get_ports rst_n]

# DONE comes from the macro's own timing block and reaches only the cycle flops' reset pins.
# It bears no relation to CLK, and the datasheet requires it to fall before the next edge, so
# none of its paths is a clocked one.
set_false_path -from [get_ports done]

# EXTERNAL SENSE ENABLE
# SAE rises at the earliest 4.5 ns after the edge, and sa_ext must follow within 2 ns.
set_input_delay 4.5 -clock clk [get_ports sae]
set_output_delay 43.5 -clock clk [get_ports sa_ext]

# CYCLE START
# The timing block starts its matched decode delay on active, so the registered address must
# reach the decoder by then, and WEN turns the write drivers on at the same time, so d_q must
# be there too. Every flop sits behind the clock gate and the buffers that the flow puts after
# it, about 1.2 ns at the slow Liberty corner (-40 C), so the flops' outputs get 4 ns.
set_load 0.02 [all_outputs]
set_output_delay 46 -clock clk [get_ports {active ren wen a_q[*] d_q[*]}]

# SENSE SELECT
# One gate behind ren, and armed before the replica trips, which the decode delay, the row
# driver and the replica put 2.3 ns behind active.
set_output_delay 45 -clock clk [get_ports trip_en]
