# Edeon input registers, clock set-up before the tree

# Leave the clk net to the pin's driver
# It reaches six registers and the clock gate. A tree on it, with the delay buffers
# that balance it against the gated registers, took 1.3 ns at ss of the 1.1 ns budget
# from clk to acc_q and addr_q.
set block [ord::get_db_block]
set root [[$block findBTerm clk] getNet]
puts "edeon_front: no clock tree on net [$root getName]"
set_cts_config -skip_nets [$root getName]

# Drive the 16 din and 2 wmask registers from the clock gate itself
# A dlclkp_1 gave them a 0.8 ns clock edge at ss.
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getName] eq "sky130_fd_sc_hd__dlclkp_1"} {
        puts "edeon_front: clock gate [$instance getName] sized to dlclkp_4"
        replace_cell [$instance getName] sky130_fd_sc_hd__dlclkp_4
    }
}
