* Edeon 3-to-8 predecoder
.subckt edeon_predecoder3 a0 a1 a2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* Address complements
Xa0_bar_n a0_bar a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four NAND3 inputs, 6.7 um of gate; falls ahead of a deselect
Xa0_bar_p a0_bar a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 1.5 times the nfet, into the same load
Xa1_bar_n a1_bar a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four NAND3 inputs, 6.7 um of gate; falls ahead of a deselect
Xa1_bar_p a1_bar a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 1.5 times the nfet, into the same load
Xa2_bar_n a2_bar a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four NAND3 inputs, 6.7 um of gate; falls ahead of a deselect
Xa2_bar_p a2_bar a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 1.5 times the nfet, into the same load

* Line 0: a2_bar, a1_bar and a0_bar
Xn0_na n0_low a0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three, as in edeon_wordline_driver
Xn0_nb n0_mid a1_bar n0_low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn0_nc n0 a2_bar n0_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn0_pa n0 a0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls up alone into 3.8 um of inverter gate on a deselect
Xn0_pb n0 a1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xn0_pc n0 a2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xp0_n p0 n0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ eight NAND3 inputs and 18.6 fF of wire at 64 rows, 2.6 times the 2-to-4's load
Xp0_p p0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ twice the nfet for a balanced edge

* Line 1: a2_bar, a1_bar and a0
Xn1_na n1_low a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three, as in edeon_wordline_driver
Xn1_nb n1_mid a1_bar n1_low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn1_nc n1 a2_bar n1_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn1_pa n1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls up alone into 3.8 um of inverter gate on a deselect
Xn1_pb n1 a1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xn1_pc n1 a2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xp1_n p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ eight NAND3 inputs and 18.6 fF of wire at 64 rows, 2.6 times the 2-to-4's load
Xp1_p p1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ twice the nfet for a balanced edge

* Line 2: a2_bar, a1 and a0_bar
Xn2_na n2_low a0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three, as in edeon_wordline_driver
Xn2_nb n2_mid a1 n2_low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn2_nc n2 a2_bar n2_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn2_pa n2 a0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls up alone into 3.8 um of inverter gate on a deselect
Xn2_pb n2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xn2_pc n2 a2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xp2_n p2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ eight NAND3 inputs and 18.6 fF of wire at 64 rows, 2.6 times the 2-to-4's load
Xp2_p p2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ twice the nfet for a balanced edge

* Line 3: a2_bar, a1 and a0
Xn3_na n3_low a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three, as in edeon_wordline_driver
Xn3_nb n3_mid a1 n3_low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn3_nc n3 a2_bar n3_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn3_pa n3 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls up alone into 3.8 um of inverter gate on a deselect
Xn3_pb n3 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xn3_pc n3 a2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xp3_n p3 n3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ eight NAND3 inputs and 18.6 fF of wire at 64 rows, 2.6 times the 2-to-4's load
Xp3_p p3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ twice the nfet for a balanced edge

* Line 4: a2, a1_bar and a0_bar
Xn4_na n4_low a0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three, as in edeon_wordline_driver
Xn4_nb n4_mid a1_bar n4_low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn4_nc n4 a2 n4_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn4_pa n4 a0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls up alone into 3.8 um of inverter gate on a deselect
Xn4_pb n4 a1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xn4_pc n4 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xp4_n p4 n4 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ eight NAND3 inputs and 18.6 fF of wire at 64 rows, 2.6 times the 2-to-4's load
Xp4_p p4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ twice the nfet for a balanced edge

* Line 5: a2, a1_bar and a0
Xn5_na n5_low a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three, as in edeon_wordline_driver
Xn5_nb n5_mid a1_bar n5_low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn5_nc n5 a2 n5_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn5_pa n5 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls up alone into 3.8 um of inverter gate on a deselect
Xn5_pb n5 a1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xn5_pc n5 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xp5_n p5 n5 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ eight NAND3 inputs and 18.6 fF of wire at 64 rows, 2.6 times the 2-to-4's load
Xp5_p p5 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ twice the nfet for a balanced edge

* Line 6: a2, a1 and a0_bar
Xn6_na n6_low a0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three, as in edeon_wordline_driver
Xn6_nb n6_mid a1 n6_low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn6_nc n6 a2 n6_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn6_pa n6 a0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls up alone into 3.8 um of inverter gate on a deselect
Xn6_pb n6 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xn6_pc n6 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xp6_n p6 n6 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ eight NAND3 inputs and 18.6 fF of wire at 64 rows, 2.6 times the 2-to-4's load
Xp6_p p6 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ twice the nfet for a balanced edge

* Line 7: a2, a1 and a0
Xn7_na n7_low a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three, as in edeon_wordline_driver
Xn7_nb n7_mid a1 n7_low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn7_nc n7 a2 n7_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
Xn7_pa n7 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pulls up alone into 3.8 um of inverter gate on a deselect
Xn7_pb n7 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xn7_pc n7 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one pfet pulls up alone
Xp7_n p7 n7 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ eight NAND3 inputs and 18.6 fF of wire at 64 rows, 2.6 times the 2-to-4's load
Xp7_p p7 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ twice the nfet for a balanced edge

.ends edeon_predecoder3
