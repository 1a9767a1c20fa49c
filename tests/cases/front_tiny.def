# Hand-written test case in the shape of a routed DEF
VERSION 5.8 ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 6 ;
    - _1_ sky130_fd_sc_hd__nand2_1 + PLACED ( 1380 2720 ) N ;
    - _2_ sky130_fd_sc_hd__inv_1 + PLACED ( 3220 2720 ) N ;
    - _3_ sky130_fd_sc_hd__buf_2 + PLACED ( 4600 2720 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 920 2720 ) N ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 6440 2720 ) N ;
    - FILLER_0_2 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 6900 2720 ) N ;
END COMPONENTS
END DESIGN
