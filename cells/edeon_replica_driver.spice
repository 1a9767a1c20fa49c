* Edeon replica wordline driver
.subckt edeon_replica_driver wl_en rwl vdd vss

* edeon_wordline_driver at about half size, always selected
* rwl carries four replica cells and the row wire, about half a data wordline's
* load, so the driver and the NAND3 pull-ups are half the data driver's. The
* NAND3 keeps the data driver's stack of three, with both select inputs tied to
* vdd, so its delay follows the data drivers' over the corners.

* NAND3, wl_en nearest the output as in the data driver
* The stack is 0.64 um, not 0.42 um: three minimum devices pulled select_b down
* 23 ps later at ss_1v62_m40c, and rwl rose 39 ps after the data wordline
* instead of 27 ps ahead of it (decoder). At 0.64 um it leads by 28 ps there and
* by 21 to 35 ps at the other corners, against 18 to 26 ps for the full-size driver.
Xselect_na select_low vdd vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stack of three into 3.35 um of driver gate
Xselect_nb select_mid vdd select_low vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stack of three
Xselect_nc select_b wl_en select_mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stack of three
Xselect_pa select_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always off, as the data driver's select_b load
Xselect_pb select_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always off, as the data driver's select_b load
Xselect_pc select_b wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ ends rwl with or just after the data wordlines

* Replica wordline driver
Xdriver_n rwl select_b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ half the data driver's
Xdriver_p rwl select_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ half the data driver's, for about half its load

.ends edeon_replica_driver
