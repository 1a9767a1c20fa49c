# Edeon routed netlist to Yosys JSON

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set routed build/front/flow/results/sky130hd/edeon_front/base/6_final.v
set output build/front/edeon_front_routed.json

# Read the kit cells as black boxes and the routed netlist
puts "edeon_front_routed: reading $routed"
read_liberty -lib $liberty
read_verilog $routed
hierarchy -check -top edeon_front

# Write it unchanged, as JSON for flow/front_netlist.py
puts "edeon_front_routed: writing $output"
check -assert
select edeon_front
write_json -noscopeinfo -selected $output
