* Edeon wordline driver
.subckt edeon_wordline_driver pa pb wl_en wl vdd vss

* NAND3, wl_en nearest the output since it arrives last
Xselect_na select_low pa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.243 as=0.243 pd=2.26 ps=2.26 $ stack of three into 6.7 um of driver gate
Xselect_nb select_mid pb select_low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.243 as=0.243 pd=2.26 ps=2.26 $ stack of three
Xselect_nc select_b wl_en select_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.243 as=0.243 pd=2.26 ps=2.26 $ stack of three
Xselect_pa select_b pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ off the timing path
Xselect_pb select_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ off the timing path
Xselect_pc select_b wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ ends the wordline, so sized up

* Wordline driver
Xdriver_n wl select_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse and the bitline swing; 2.5 um cost more in the decoder than it saved in the array
Xdriver_p wl select_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ rise under 150 ps into 17 cells of 5.53 um at sf and -40 C

.ends edeon_wordline_driver
