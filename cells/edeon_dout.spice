* Edeon data output latch
.subckt edeon_dout sense_one_b sense_zero_b sae rst_n dout vdd vss

* The sense inputs sit at the bottom of each stack. Their channels are then on in
* either latch state, so both sense outputs carry the same gate load whatever bit
* is stored. With them at the top, the stored bit gave the amplifier 28 mV of offset.

* Once reset, the latch can be set only after sae has risen again. An amplifier
* output stays low for up to a nanosecond after sae falls, and a reset released
* in that time set the latch again.

* arming latch, armed = rst_n and (armed or sae)
* disarmed is static between resets, so only the two sae gates switch on a read.
Xdisarm_down_reset disarmed rst_n disarm_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71 ; minimum
Xdisarm_down_armed disarm_mid armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42 ; minimum
Xdisarm_down_sense disarm_mid sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42 ; minimum, light on sae
Xdisarm_up_reset disarmed rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
Xdisarm_up_armed disarm_pmid armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42 ; minimum
Xdisarm_up_sense disarmed sae disarm_pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71 ; minimum, light on sae
Xarm_up armed disarmed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
Xarm_down armed disarmed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* set side, q = not(q_b and (sense_one_b or disarmed))
Xset_up_enable set_up_mid disarmed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 ; twice minimum with set_up_sense: the drawn q wire took 510 ps to charge at ss_1v62_m40c through two minimum pfets
Xset_up_sense q sense_one_b set_up_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 ; same load on both sense outputs; sized with set_up_enable
Xset_up_hold q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xset_down_hold q q_b set_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xset_down_sense set_stack sense_one_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 ; same load on both sense outputs, as clear_up_sense
Xset_down_idle set_stack disarmed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; with q_b, holds q low until armed

* clear side, q_b = nand(sense_zero_b, rst_n, q)
Xclear_up_sense q_b sense_zero_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; same load on both sense outputs; raises the drawn q_b wire on a zero
Xclear_up_reset q_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; clears the drawn q_b wire and the driver's gates within a 0.6 ns reset at ss_1v62_m40c; rst_n does not switch on a read
Xclear_up_hold q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xclear_down_hold q_b q clear_stack_top vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 ; the three-high clear stack at twice minimum for the drawn q_b wire
Xclear_down_reset clear_stack_top rst_n clear_stack_bottom vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13 ; in the clear stack
Xclear_down_sense clear_stack_bottom sense_zero_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 ; same load on both sense outputs; in the clear stack

* output driver, dout = not(q_b)
Xdriver_up dout q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 fF and the drawn dout wire within 1.3 ns of sae at ss_1v62_m40c
Xdriver_down dout q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; sized with driver_up

.ends edeon_dout
