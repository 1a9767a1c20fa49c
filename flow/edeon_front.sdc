# Edeon input register constraints

# Clock: 100 MHz at the macro's clk pin
create_clock -name clk -period 10.0 [get_ports clk]

# Drivers and loads, as in the benches
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set inputs [get_ports {rst_n ce we wmask[*] addr[*] din[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports done]
# 5 fF of core input and 5 fF of wire
set_load 0.010 [all_outputs]

# Split rst_n into a buffer tree
# Its removal time at ss grows with its slew: 0.92 ns with one buf_2 on 22 registers.
set_max_fanout 6 [current_design]

# Inputs: setup 1 ns and hold 0.3 ns to the clk pin
# The delays count from the edge at the pin, not from the registers' clock, so the
# clock gate's delay on the din registers is repaired as a hold miss.
set_input_delay -clock clk -max 9.0 $inputs
set_input_delay -clock clk -min 0.3 $inputs

# done: released by the timer after the precharge
# It rises at the replica trip and falls once the bitlines are restored, at most 8 ns
# and no less than 1 ns after the edge; only its fall (recovery, removal) is timed.
set_input_delay -clock clk -max 8.0 [get_ports done]
set_input_delay -clock clk -min 1.0 [get_ports done]

# Outputs into the core: 1.1 ns from clk to acc_q, we_q and addr_q
set control [get_ports {acc_q we_q addr_q[*]}]
set_output_delay -clock clk -max 8.9 $control
set_output_delay -clock clk -min 0.0 $control

# din_q and wmask_q: 1.9 ns, needed only when the write enables rise
# They follow acc_q through the wl_en chain, which has 0.8 ns of the budget at ss.
set write_data [get_ports {din_q[*] wmask_q[*]}]
set_output_delay -clock clk -max 8.1 $write_data
set_output_delay -clock clk -min 0.0 $write_data

# Derate cells and nets by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
