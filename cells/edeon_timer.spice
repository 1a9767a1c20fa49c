* Edeon replica timer
.subckt edeon_timer acc_q we_q wmask_q0 wmask_q1 rst_n rbl rwl sense_one_b sense_zero_b wl_en sae isolate we_en0 we_en1 pre_b done vdd vss

* Trip inverter on the replica bitline
* Ratio 2 puts the threshold just under vdd/2, so the split grows a little.
Xtripn trip rbl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores trip; half the pfet, threshold near vdd/2
Xtripp trip rbl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ raises trip into 20 fF of wl_en pull-down, sae and latch gates

* Trip latch, set by trip
* tripped_b = nor(trip, tripped); fans out to three gates
Xlsetn tripped_b trip vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast set from trip
Xlsetm tripped_b tripped vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the set state
Xlsetp1 lset_mid trip vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, rises only at release
Xlsetp2 tripped_b tripped lset_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair
* tripped = nor(release, tripped_b); feedback only
Xlresn tripped release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, feedback only
Xlresm tripped tripped_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, feedback only
Xlresp1 lres_mid release vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ series pair
Xlresp2 tripped tripped_b lres_mid vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ series pair

* Replica bitline keeper
* Hold rbl at ground from the trip until the precharge starts. Without it rbl
* floats there, and the falling rwl pulls it about 0.13 V below ground through
* the access devices of the replica cells. The gate is done, which is trip or
* the latch, since reset releases the latch while rbl is still low, and it
* keeps the load off trip.
Xkeep_done rbl done keep_mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.072 pd=1.58 ps=0.79 $ off until the trip, only its drain loads rbl
Xkeep_pre keep_mid pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.072 as=0.145 pd=0.79 ps=1.58 $ lets go as pre_b falls, so it never fights the precharge

* Latch release
* release = !((acc_q | trip) & rst_n): the access has ended and rbl is restored, or reset
Xreln1 release acc_q rel_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, off the fast path
Xreln2 release trip rel_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, off the fast path
Xreln3 rel_mid rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset foot
Xrelp1 rel_pmid acc_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair
Xrelp2 release trip rel_pmid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair
Xrelp3 release rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset pulls release high

* Wordline enable chain
* Two NAND2, an inverter and the NOR2 make four gates from acc_q, one more than the predecoder.
* acc_b = nand(acc_q, rst_n), so reset drops wl_en without waiting for the register
Xacc1n1 acc_b acc_q acc1_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ series pair at minimum, off the fast path
Xacc1n2 acc1_mid rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 $ series pair
Xacc1p1 acc_b acc_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, adds delay only
Xacc1p2 acc_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ends the wordline on reset
Xacc2n acc_delayed acc_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives one NAND2 input
Xacc2p acc_delayed acc_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ drives one NAND2 input
* hold_b = nand(acc_delayed, tripped_b)
Xholdn1 hold_b acc_delayed hold_mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair
Xholdn2 hold_mid tripped_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair
Xholdp1 hold_b acc_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the wl_en NOR2 pfet
Xholdp2 hold_b tripped_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the wl_en NOR2 pfet
* wl_en = nor(hold_b, trip): trip drops it one gate after rbl crosses, before the latch settles
Xwlenn1 wl_en hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ pulls wl_en down at the end of an access
Xwlenn2 wl_en trip vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ fast fall from trip into 17 NAND3 inputs, ends the wordline
Xwlenp1 wlen_mid hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6 $ series pair into about 60 fF, rises before the wordline
Xwlenp2 wl_en trip wlen_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6 $ series pair into about 60 fF, rises before the wordline

* Write enable
* write_go = nor(hold_b, trip, we_b) is a lightly loaded copy of wl_en, so the
* write enables rise ahead of the wordline (after pre_b) and the bitline is low
* when the cell opens. we_b is static during an access, so write_go stays low on
* reads and carries we_q into both enables.
Xwgon1 write_go hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ light load, two NAND2 inputs
Xwgon2 write_go trip vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends the write with wl_en
Xwgon3 write_go we_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds write_go low on reads
Xwgop1 wgo_mid2 we_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three, static during an access
Xwgop2 wgo_mid hold_b wgo_mid2 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three, fast rise into 6 fF
Xwgop3 write_go trip wgo_mid vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three
* we_en0 = write_go & wmask_q0, for bits 0 to 7
Xwen0n1 we_en0_b write_go wen0_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, fan-out about 5 into the 10.5 um driver
Xwen0n2 wen0_mid wmask_q0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, static during an access
Xwen0p1 we_en0_b write_go vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops we_en0 as write_go falls at the trip
Xwen0p2 we_en0_b wmask_q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds we_en0 low when byte 0 is masked
Xwe0dn we_en0 we_en0_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 write drivers and 4.4 fF of wire, about 85 fF
Xwe0dp we_en0 we_en0_b vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 10-90% rise of 183 ps at fs_1v62_125c, ahead of the wordline
* we_en1 = write_go & wmask_q1, for bits 8 to 15
Xwen1n1 we_en1_b write_go wen1_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as we_en0
Xwen1n2 wen1_mid wmask_q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as we_en0
Xwen1p1 we_en1_b write_go vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as we_en0
Xwen1p2 we_en1_b wmask_q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as we_en0
Xwe1dn we_en1 we_en1_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as we_en0
Xwe1dp we_en1 we_en1_b vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as we_en0

* Sense enable, reads only
* Take sae from trip itself, not from the latch, to save two gates. trip holds
* until rbl is restored, which waits for an amplifier output to fall.
Xsaebn1 sae_b trip sae_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair into the driver gate
Xsaebn2 sae_mid we_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
Xsaebp1 sae_b trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ releases sae, off the fast path
Xsaebp2 sae_b we_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds sae low on writes, drops it fast on reset; sized with the sae driver, whose gate it charges
* driver for 16 amplifier tails
Xsaen sae sae_b vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ sized with saep
Xsaep sae sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 16 amplifiers and output latches, about 70 fF of gates and 100 fF of drawn slice wire

* Amplifier isolation
* isolate = nand(rbl, sae_b): rises with the trip, one gate ahead of sae, and
* falls only once rbl is restored and sae is down again. Taken from the trip
* latch it rose after sae at typical; rising and falling with rbl alone, it
* joined the inputs to the bitlines while the latch was still on.
Xisolatep isolate rbl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 32 isolation gates, about 45 fF, and wire; threshold above vdd/2
Xisolatep2 isolate sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds isolate while sae is up, rbl already low
Xisolaten1 isolate rbl isolate_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13 $ series pair, falls during the precharge only
Xisolaten2 isolate_mid sae_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.13 ps=2.26 $ series pair

* Done, to the access register
Xdonen done tripped_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one register reset gate, the abort latch, the rbl keeper and wire
Xdonep done tripped_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as the nfet

* Abort latch
* abort = reset or (done and abort): set by reset and held until rbl is restored,
* so that sae cannot fire again on a half-precharged column once reset ends.
* done stands for trip here, since reset has released the trip latch.
Xresetn reset rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xresetp reset rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xabortn1 abort_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets the latch
Xabortn2 abort_b done abort_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xabortn3 abort_mid abort vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds
Xabortp1 abort_pmid reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series with the two below
Xabortp2 abort_b done abort_pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, releases the latch
Xabortp3 abort_b abort abort_pmid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds abort_b high between resets
Xabortin abort abort_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the we_b NOR2
Xabortip abort abort_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ drives the we_b NOR2

* Read enable
* we_b = nor(we_q, abort): an abort drops sae, and lets the precharge start once
* rwl is down without waiting for an amplifier, as on a write.
Xwebn1 we_b we_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xwebn2 we_b abort vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drops sae on reset, into 3 um of gate
Xwebp1 web_mid abort vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair, static during an access
Xwebp2 we_b we_q web_mid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair

* Precharge release conditions
* settled = nand(we_b, sense_one_b, sense_zero_b): a write or an abort, or one amplifier output down
Xsetn1 settled we_b set_mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off the access path
Xsetn2 set_mid1 sense_one_b set_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off the access path
Xsetn3 set_mid2 sense_zero_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off the access path
Xsetp1 settled we_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off the access path
Xsetp2 settled sense_one_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off the access path
Xsetp3 settled sense_zero_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off the access path
Xunsn unsettled settled vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xunsp unsettled settled vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* ready = nor(rwl, unsettled): the far end of rwl is down and the column may be precharged
Xrdyn1 ready rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xrdyn2 ready unsettled vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xrdyp1 rdy_mid unsettled vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair
Xrdyp2 ready rwl rdy_mid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair
* waiting = nor(tripped_b, ready): tripped and not yet ready
Xwaitn1 waiting tripped_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xwaitn2 waiting ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xwaitp1 wait_mid ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair
Xwaitp2 waiting tripped_b wait_mid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair

* Precharge
* precharge = nor(acc_q, waiting): two gates from acc_q to pre_b, so precharge ends before wl_en rises
Xpren1 precharge acc_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the pre_b inverter
Xpren2 precharge waiting vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the pre_b inverter
Xprep1 pre_mid waiting vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair, drives 2.75 um of gate
Xprep2 precharge acc_q pre_mid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series pair, drives 2.75 um of gate
* driver for 17 precharge blocks
Xpredn pre_b precharge vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 17 precharge blocks and wire; halved with its load, 33 charge devices of 0.42 um, 13.9 um of gate instead of 35.7 um
Xpredp pre_b precharge vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases the bitlines fast; halved with its load
.ends edeon_timer
