# Edeon input registers, timing repair after the clock tree

# Read the SDC again with the tree in place
set ::clock_tree_built 1
puts "edeon_front: reading $::env(FRONT_SDC) after the tree"
read_sdc $::env(FRONT_SDC)
set_propagated_clock [all_clocks]

# Give the gated registers' reset a branch of its own, behind a delay cell
# The gate clocks them about 0.5 ns after the other registers at ss, so rst_n, 0.3 ns
# after the edge, came 0.45 ns inside their removal time. The resizer's hold repair
# does not pad removal paths. clkdlybuf4s25_1 puts rst_n about midway between removal
# and recovery at ss (0.28 and 0.42 ns of slack before routing).
set gate [lindex [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *] 0]
set resets {}
foreach pin [get_pins -of_objects [get_nets -of_objects [get_pins [get_full_name $gate]/GCLK]] \
        -filter "direction == input"] {
    lappend resets [get_pins [get_full_name [get_cells -of_objects $pin]]/RESET_B]
}
puts "edeon_front: [llength $resets] din resets behind reset_din_driver and reset_din_delay"
insert_buffer -buffer_cell sky130_fd_sc_hd__buf_8 -load_pins $resets -load_pins_on_diff_nets \
    -buffer_name reset_din_driver -net_name reset_din
set driver [get_full_name [get_cells reset_din_driver*]]
insert_buffer -buffer_cell sky130_fd_sc_hd__clkdlybuf4s25_1 -load_pins [get_pins $driver/A] \
    -buffer_name reset_din_delay -net_name reset_din_delayed

# Repair setup and hold at both corners, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
