# Edeon input register synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/front/edeon_front.json
set verilog build/front/edeon_front.v

# Read the kit cells and the design
puts "edeon_front: reading $liberty"
read_liberty -lib $liberty
read_slang logic/edeon_front.sv
hierarchy -check -top edeon_front

# Map the registers, gating the write data clock
puts "edeon_front: synthesising"
synth -flatten -top edeon_front
clockgate -pos sky130_fd_sc_hd__dlclkp_1 GATE:CLK:GCLK -min_net_size 2
dfflibmap -liberty $liberty
# Keep the low-power flow cells out of ordinary logic
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# Tie any constant to a kit cell
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Report and write the netlist, as JSON and as Verilog for the flow
puts "edeon_front: checking and writing $output and $verilog"
check -assert
stat -liberty $liberty
select edeon_front
write_json -noscopeinfo -selected $output
write_verilog -noattr -noexpr -nohex -nodec -selected $verilog
