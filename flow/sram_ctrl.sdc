# CLOCK
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# INPUTS
# The macro's cycle settles A, D, CS and WE 5 ns before the clock edge. RST_N is
# asynchronous and released with the clock stopped.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_input_delay 45 -clock clk [get_ports {cs we a[*] d[*]}]
set_false_path -from [get_ports rst_n]

# WINDOW ENABLES
# WLEN and SAE rise at the earliest 4.5 ns after the edge (t_WL), and the enables they gate
# must follow within 2 ns.
set_input_delay 4.5 -clock clk [get_ports {wlen sae}]
set_output_delay 43.5 -clock clk [get_ports {wl_en wen ren sa_en}]

# REGISTERED ADDRESS AND DATA
# The decoder needs 1.5 ns from a_q before WLEN rises at t_WL, and the write drivers take
# d_q when WEN rises.
set_load 0.02 [all_outputs]
set_output_delay 47 -clock clk [get_ports {a_q[*]}]
set_output_delay 45.5 -clock clk [get_ports {d_q[*]}]
