* Edeon 2-to-4 predecoder
.subckt edeon_predecoder a0 a1 p0 p1 p2 p3 vdd vss

* Address complements
Xa0_bar_n a0_bar a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two NAND2 inputs, off the wl_en path
Xa0_bar_p a0_bar a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum; the address settles long before wl_en
Xa1_bar_n a1_bar a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two NAND2 inputs, off the wl_en path
Xa1_bar_p a1_bar a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum; the address settles long before wl_en

* Line 0: a1_bar and a0_bar
Xn0_na n0_mid a0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two at minimum; the predecode settles before wl_en rises
Xn0_nb n0 a1_bar n0_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two
Xn0_pa n0 a0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one pfet pulls up alone
Xn0_pb n0 a1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one pfet pulls up alone
Xp0_n p0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NAND3 inputs and 4.6 fF of wire
Xp0_p p0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.243 as=0.243 pd=2.26 ps=2.26 $ twice the nfet for a balanced edge

* Line 1: a1_bar and a0
Xn1_na n1_mid a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two at minimum; the predecode settles before wl_en rises
Xn1_nb n1 a1_bar n1_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two
Xn1_pa n1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one pfet pulls up alone
Xn1_pb n1 a1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one pfet pulls up alone
Xp1_n p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NAND3 inputs and 4.6 fF of wire
Xp1_p p1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.243 as=0.243 pd=2.26 ps=2.26 $ twice the nfet for a balanced edge

* Line 2: a1 and a0_bar
Xn2_na n2_mid a0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two at minimum; the predecode settles before wl_en rises
Xn2_nb n2 a1 n2_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two
Xn2_pa n2 a0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one pfet pulls up alone
Xn2_pb n2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one pfet pulls up alone
Xp2_n p2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NAND3 inputs and 4.6 fF of wire
Xp2_p p2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.243 as=0.243 pd=2.26 ps=2.26 $ twice the nfet for a balanced edge

* Line 3: a1 and a0
Xn3_na n3_mid a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two at minimum; the predecode settles before wl_en rises
Xn3_nb n3 a1 n3_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack of two
Xn3_pa n3 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one pfet pulls up alone
Xn3_pb n3 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one pfet pulls up alone
Xp3_n p3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NAND3 inputs and 4.6 fF of wire
Xp3_p p3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.243 as=0.243 pd=2.26 ps=2.26 $ twice the nfet for a balanced edge

.ends edeon_predecoder
