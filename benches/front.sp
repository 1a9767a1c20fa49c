* Edeon input register bench

* Supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Wire load scale, 1 unless the corner sets it
.param wire_scale=1

* Clock: 100 MHz, rising edges at 10, 20, ... 70 ns
Vclk clk_source 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)

* Reset until 3 ns
Vrst_n rst_n_source 0 pwl(0 0 3n 0 3.05n {vdd})

* Cycles: four writes, a read at address 6, an idle cycle at address 9 and a fifth write there
* The write data 0xAAAA, 0xCCCC, 0xF0F0, 0xFF00 and 0x0000 with the masks 10, 00, 11, 01
* and 11 give every bit its own sequence, so a swapped pin changes a printed word.
* The read and the idle cycle drive the mask 10, which wmask_q must not take.
Vce ce_source 0 pwl(0 0 5n 0 5.05n {vdd} 55n {vdd} 55.05n 0 65n 0 65.05n {vdd})
Vwmask0 wmask0_source 0 pwl(0 0 25n 0 25.05n {vdd} 45n {vdd} 45.05n 0 65n 0 65.05n {vdd})
Vwmask1 wmask1_source 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0 45n 0 45.05n {vdd})
Vwe we_source 0 pwl(0 0 5n 0 5.05n {vdd} 45n {vdd} 45.05n 0 55n 0 55.05n {vdd})
Vaddr0 addr0_source 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 55n 0 55.05n {vdd})
Vaddr1 addr1_source 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 45n 0 45.05n {vdd} 55n {vdd} 55.05n 0)
Vaddr2 addr2_source 0 pwl(0 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0 45n 0 45.05n {vdd} 55n {vdd} 55.05n 0)
Vaddr3 addr3_source 0 pwl(0 0 35n 0 35.05n {vdd} 45n {vdd} 45.05n 0 55n 0 55.05n {vdd})
Vdin0 din0_source 0 pwl(0 0 55n 0 55.05n {vdd} 65n {vdd} 65.05n 0)
Vdin1 din1_source 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 55n 0 55.05n {vdd} 65n {vdd} 65.05n 0)
Vdin2 din2_source 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 45n 0 45.05n {vdd} 65n {vdd} 65.05n 0)
Vdin3 din3_source 0 pwl(0 0 5n 0 5.05n {vdd} 25n {vdd} 25.05n 0 55n 0 55.05n {vdd} 65n {vdd} 65.05n 0)
Vdin4 din4_source 0 pwl(0 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0 45n 0 45.05n {vdd} 55n {vdd} 55.05n 0)
Vdin5 din5_source 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0 45n 0 45.05n {vdd} 55n {vdd} 55.05n 0)
Vdin6 din6_source 0 pwl(0 0 15n 0 15.05n {vdd} 35n {vdd} 35.05n 0)
Vdin7 din7_source 0 pwl(0 0 5n 0 5.05n {vdd} 35n {vdd} 35.05n 0)
Vdin8 din8_source 0 pwl(0 0 35n 0 35.05n {vdd} 45n {vdd} 45.05n 0 55n 0 55.05n {vdd} 65n {vdd} 65.05n 0)
Vdin9 din9_source 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 35n 0 35.05n {vdd} 65n {vdd} 65.05n 0)
Vdin10 din10_source 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd} 45n {vdd} 45.05n 0 55n 0 55.05n {vdd} 65n {vdd} 65.05n 0)
Vdin11 din11_source 0 pwl(0 0 5n 0 5.05n {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd} 45n {vdd} 45.05n 0 55n 0 55.05n {vdd} 65n {vdd} 65.05n 0)
Vdin12 din12_source 0 pwl(0 0 25n 0 25.05n {vdd} 55n {vdd} 55.05n 0)
Vdin13 din13_source 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 45n {vdd} 45.05n 0)
Vdin14 din14_source 0 pwl(0 0 15n 0 15.05n {vdd} 45n {vdd} 45.05n 0)
Vdin15 din15_source 0 pwl(0 0 5n 0 5.05n {vdd} 45n {vdd} 45.05n 0)

* done: 1 ns pulses 3 ns after each access edge
Vdone done_source 0 pwl(0 0 13n 0 13.05n {vdd} 14n {vdd} 14.05n 0 23n 0 23.05n {vdd} 24n {vdd} 24.05n 0
+ 33n 0 33.05n {vdd} 34n {vdd} 34.05n 0 43n 0 43.05n {vdd} 44n {vdd} 44.05n 0 53n 0 53.05n {vdd} 54n {vdd} 54.05n 0
+ 73n 0 73.05n {vdd} 74n {vdd} 74.05n 0)

* Input buffers
Xbuffer_clk clk_source vss vss vdd vdd clk sky130_fd_sc_hd__buf_4
Xbuffer_rst_n rst_n_source vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xbuffer_ce ce_source vss vss vdd vdd ce sky130_fd_sc_hd__buf_2
Xbuffer_we we_source vss vss vdd vdd we sky130_fd_sc_hd__buf_2
Xbuffer_wmask0 wmask0_source vss vss vdd vdd wmask0 sky130_fd_sc_hd__buf_2
Xbuffer_wmask1 wmask1_source vss vss vdd vdd wmask1 sky130_fd_sc_hd__buf_2
Xbuffer_done done_source vss vss vdd vdd done sky130_fd_sc_hd__buf_2
Xbuffer_addr0 addr0_source vss vss vdd vdd addr0 sky130_fd_sc_hd__buf_2
Xbuffer_addr1 addr1_source vss vss vdd vdd addr1 sky130_fd_sc_hd__buf_2
Xbuffer_addr2 addr2_source vss vss vdd vdd addr2 sky130_fd_sc_hd__buf_2
Xbuffer_addr3 addr3_source vss vss vdd vdd addr3 sky130_fd_sc_hd__buf_2
Xbuffer_din0 din0_source vss vss vdd vdd din0 sky130_fd_sc_hd__buf_2
Xbuffer_din1 din1_source vss vss vdd vdd din1 sky130_fd_sc_hd__buf_2
Xbuffer_din2 din2_source vss vss vdd vdd din2 sky130_fd_sc_hd__buf_2
Xbuffer_din3 din3_source vss vss vdd vdd din3 sky130_fd_sc_hd__buf_2
Xbuffer_din4 din4_source vss vss vdd vdd din4 sky130_fd_sc_hd__buf_2
Xbuffer_din5 din5_source vss vss vdd vdd din5 sky130_fd_sc_hd__buf_2
Xbuffer_din6 din6_source vss vss vdd vdd din6 sky130_fd_sc_hd__buf_2
Xbuffer_din7 din7_source vss vss vdd vdd din7 sky130_fd_sc_hd__buf_2
Xbuffer_din8 din8_source vss vss vdd vdd din8 sky130_fd_sc_hd__buf_2
Xbuffer_din9 din9_source vss vss vdd vdd din9 sky130_fd_sc_hd__buf_2
Xbuffer_din10 din10_source vss vss vdd vdd din10 sky130_fd_sc_hd__buf_2
Xbuffer_din11 din11_source vss vss vdd vdd din11 sky130_fd_sc_hd__buf_2
Xbuffer_din12 din12_source vss vss vdd vdd din12 sky130_fd_sc_hd__buf_2
Xbuffer_din13 din13_source vss vss vdd vdd din13 sky130_fd_sc_hd__buf_2
Xbuffer_din14 din14_source vss vss vdd vdd din14 sky130_fd_sc_hd__buf_2
Xbuffer_din15 din15_source vss vss vdd vdd din15 sky130_fd_sc_hd__buf_2

* Device under test
Xfront clk rst_n ce we wmask0 wmask1 addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5
+ din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 done acc_q we_q wmask_q0 wmask_q1
+ addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+ din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 vdd vss edeon_front

* Stand-in loads: 5 fF for a predecoder, timer or write driver input, and 5 fF for 50 um of wire
Cacc_q acc_q vss 5f
Cwe_q we_q vss 5f
Cwmask_q0 wmask_q0 vss 5f
Cwmask_q1 wmask_q1 vss 5f
Caddr_q0 addr_q0 vss 5f
Caddr_q1 addr_q1 vss 5f
Caddr_q2 addr_q2 vss 5f
Caddr_q3 addr_q3 vss 5f
Cdin_q0 din_q0 vss 5f
Cdin_q1 din_q1 vss 5f
Cdin_q2 din_q2 vss 5f
Cdin_q3 din_q3 vss 5f
Cdin_q4 din_q4 vss 5f
Cdin_q5 din_q5 vss 5f
Cdin_q6 din_q6 vss 5f
Cdin_q7 din_q7 vss 5f
Cdin_q8 din_q8 vss 5f
Cdin_q9 din_q9 vss 5f
Cdin_q10 din_q10 vss 5f
Cdin_q11 din_q11 vss 5f
Cdin_q12 din_q12 vss 5f
Cdin_q13 din_q13 vss 5f
Cdin_q14 din_q14 vss 5f
Cdin_q15 din_q15 vss 5f
Cwire_acc_q acc_q vss {5f*wire_scale}
Cwire_we_q we_q vss {5f*wire_scale}
Cwire_wmask_q0 wmask_q0 vss {5f*wire_scale}
Cwire_wmask_q1 wmask_q1 vss {5f*wire_scale}
Cwire_addr_q0 addr_q0 vss {5f*wire_scale}
Cwire_addr_q1 addr_q1 vss {5f*wire_scale}
Cwire_addr_q2 addr_q2 vss {5f*wire_scale}
Cwire_addr_q3 addr_q3 vss {5f*wire_scale}
Cwire_din_q0 din_q0 vss {5f*wire_scale}
Cwire_din_q1 din_q1 vss {5f*wire_scale}
Cwire_din_q2 din_q2 vss {5f*wire_scale}
Cwire_din_q3 din_q3 vss {5f*wire_scale}
Cwire_din_q4 din_q4 vss {5f*wire_scale}
Cwire_din_q5 din_q5 vss {5f*wire_scale}
Cwire_din_q6 din_q6 vss {5f*wire_scale}
Cwire_din_q7 din_q7 vss {5f*wire_scale}
Cwire_din_q8 din_q8 vss {5f*wire_scale}
Cwire_din_q9 din_q9 vss {5f*wire_scale}
Cwire_din_q10 din_q10 vss {5f*wire_scale}
Cwire_din_q11 din_q11 vss {5f*wire_scale}
Cwire_din_q12 din_q12 vss {5f*wire_scale}
Cwire_din_q13 din_q13 vss {5f*wire_scale}
Cwire_din_q14 din_q14 vss {5f*wire_scale}
Cwire_din_q15 din_q15 vss {5f*wire_scale}

* Observers: register words as numbers, outside the circuit
Baddr_word addr_word 0 v = u(v(addr_q0)-{vdd/2}) + 2*u(v(addr_q1)-{vdd/2}) + 4*u(v(addr_q2)-{vdd/2}) + 8*u(v(addr_q3)-{vdd/2})
Bdin_word din_word 0 v = u(v(din_q0)-{vdd/2}) + 2*u(v(din_q1)-{vdd/2}) + 4*u(v(din_q2)-{vdd/2}) + 8*u(v(din_q3)-{vdd/2})
+ + 16*u(v(din_q4)-{vdd/2}) + 32*u(v(din_q5)-{vdd/2}) + 64*u(v(din_q6)-{vdd/2}) + 128*u(v(din_q7)-{vdd/2})
+ + 256*u(v(din_q8)-{vdd/2}) + 512*u(v(din_q9)-{vdd/2}) + 1024*u(v(din_q10)-{vdd/2}) + 2048*u(v(din_q11)-{vdd/2})
+ + 4096*u(v(din_q12)-{vdd/2}) + 8192*u(v(din_q13)-{vdd/2}) + 16384*u(v(din_q14)-{vdd/2}) + 32768*u(v(din_q15)-{vdd/2})
Bcontrol_word control_word 0 v = u(v(acc_q)-{vdd/2}) + 2*u(v(we_q)-{vdd/2})
Bwmask_word wmask_word 0 v = u(v(wmask_q0)-{vdd/2}) + 2*u(v(wmask_q1)-{vdd/2})

.tran 10p 76n

* Read the registers 2 ns after each edge, and acc_q again after done
.meas tran din_reset find v(din_word) at=2.5n
.meas tran wmask_reset find v(wmask_word) at=2.5n
.meas tran addr_reset find v(addr_word) at=2.5n
.meas tran control_reset find v(control_word) at=2.5n
.meas tran din_write1 find v(din_word) at=12n
.meas tran wmask_write1 find v(wmask_word) at=12n
.meas tran addr_write1 find v(addr_word) at=12n
.meas tran control_write1 find v(control_word) at=12n
.meas tran control_done1 find v(control_word) at=16n
.meas tran din_write2 find v(din_word) at=22n
.meas tran wmask_write2 find v(wmask_word) at=22n
.meas tran addr_write2 find v(addr_word) at=22n
.meas tran control_write2 find v(control_word) at=22n
.meas tran din_write3 find v(din_word) at=32n
.meas tran wmask_write3 find v(wmask_word) at=32n
.meas tran addr_write3 find v(addr_word) at=32n
.meas tran control_write3 find v(control_word) at=32n
.meas tran din_write4 find v(din_word) at=42n
.meas tran wmask_write4 find v(wmask_word) at=42n
.meas tran addr_write4 find v(addr_word) at=42n
.meas tran control_write4 find v(control_word) at=42n
.meas tran din_read find v(din_word) at=52n
.meas tran wmask_read find v(wmask_word) at=52n
.meas tran addr_read find v(addr_word) at=52n
.meas tran control_read find v(control_word) at=52n
.meas tran control_done_read find v(control_word) at=56n
.meas tran din_idle find v(din_word) at=62n
.meas tran wmask_idle find v(wmask_word) at=62n
.meas tran addr_idle find v(addr_word) at=62n
.meas tran control_idle find v(control_word) at=62n
.meas tran din_write5 find v(din_word) at=72n
.meas tran wmask_write5 find v(wmask_word) at=72n
.meas tran addr_write5 find v(addr_word) at=72n
.meas tran control_write5 find v(control_word) at=72n

* Clock to output at the first write edge; din_q and wmask_q run through the clock gate
.meas tran delay_acc_q trig v(clk) val={vdd/2} rise=1 targ v(acc_q) val={vdd/2} rise=1
.meas tran delay_addr_q trig v(clk) val={vdd/2} rise=1 targ v(addr_q0) val={vdd/2} rise=1
.meas tran delay_din_q trig v(clk) val={vdd/2} rise=1 targ v(din_q1) val={vdd/2} rise=1
.meas tran delay_wmask_q trig v(clk) val={vdd/2} rise=1 targ v(wmask_q1) val={vdd/2} rise=1
.meas tran clock_to_acc_q_ps param='delay_acc_q*1e12'
.meas tran clock_to_addr_q_ps param='delay_addr_q*1e12'
.meas tran clock_to_din_q_ps param='delay_din_q*1e12'
.meas tran clock_to_wmask_q_ps param='delay_wmask_q*1e12'

* Count the words that differ from the expected ones (control: acc_q + 2 we_q)
.meas tran errors param='(abs(din_reset)>0.5) + (abs(wmask_reset)>0.5) + (abs(addr_reset)>0.5) + (abs(control_reset)>0.5)
+ + (abs(din_write1-43690)>0.5) + (abs(wmask_write1-2)>0.5) + (abs(addr_write1-1)>0.5) + (abs(control_write1-3)>0.5)
+ + (abs(control_done1-2)>0.5)
+ + (abs(din_write2-52428)>0.5) + (abs(wmask_write2)>0.5) + (abs(addr_write2-2)>0.5) + (abs(control_write2-3)>0.5)
+ + (abs(din_write3-61680)>0.5) + (abs(wmask_write3-3)>0.5) + (abs(addr_write3-4)>0.5) + (abs(control_write3-3)>0.5)
+ + (abs(din_write4-65280)>0.5) + (abs(wmask_write4-1)>0.5) + (abs(addr_write4-8)>0.5) + (abs(control_write4-3)>0.5)
+ + (abs(din_read-65280)>0.5) + (abs(wmask_read-1)>0.5) + (abs(addr_read-6)>0.5) + (abs(control_read-1)>0.5)
+ + (abs(control_done_read)>0.5)
+ + (abs(din_idle-65280)>0.5) + (abs(wmask_idle-1)>0.5) + (abs(addr_idle-9)>0.5) + (abs(control_idle)>0.5)
+ + (abs(din_write5)>0.5) + (abs(wmask_write5-3)>0.5) + (abs(addr_write5-9)>0.5) + (abs(control_write5-3)>0.5)'

.end
