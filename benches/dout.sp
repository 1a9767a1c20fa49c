* Edeon data output bench

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* stimulus: reset, set, clear, set again, reset, then a sense output low before sae rises
* sae rises 0.2 ns before each sense output falls and drops while it is still low,
* as after a read.
Vrst_n rst_n_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 5n {vdd} 5.05n 0 5.6n 0 5.65n {vdd})
Vsense_one_b sense_one_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 1.5n 0 1.55n {vdd} 4n {vdd} 4.05n 0 4.5n 0 4.55n {vdd} 6n {vdd} 6.05n 0 6.5n 0 6.55n {vdd})
Vsense_zero_b sense_zero_source 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0 3n 0 3.05n {vdd})
Vsae sae_source 0 pwl(0 0 0.8n 0 0.85n {vdd} 1.3n {vdd} 1.35n 0 2.3n 0 2.35n {vdd} 2.8n {vdd} 2.85n 0 3.8n 0 3.85n {vdd} 4.3n {vdd} 4.35n 0)
Xbuffer_rst_n rst_n_source vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xbuffer_sae sae_source vss vss vdd vdd sae sky130_fd_sc_hd__buf_2

* sense outputs from buffers as weak as the amplifier's latch
Xbuffer_sense_one sense_one_source vss vss vdd vdd sense_one_b sky130_fd_sc_hd__buf_1
Xbuffer_sense_zero sense_zero_source vss vss vdd vdd sense_zero_b sky130_fd_sc_hd__buf_1

* device under test
Xoutput sense_one_b sense_zero_b sae rst_n dout vdd vss edeon_dout
Cdout dout vss 10f

.tran 2p 7n

* figures
.meas tran dout_after_reset find v(dout) at=0.9n
.meas tran rise trig v(dout) val={0.1*vdd} rise=1 targ v(dout) val={0.9*vdd} rise=1
.meas tran fall trig v(dout) val={0.9*vdd} fall=1 targ v(dout) val={0.1*vdd} fall=1
.meas tran set_delay trig v(sense_one_b) val={vdd/2} fall=1 targ v(dout) val={vdd/2} rise=1
.meas tran clear_delay trig v(sense_zero_b) val={vdd/2} fall=1 targ v(dout) val={vdd/2} fall=1
.meas tran set_settle trig v(sense_one_b) val={vdd/2} fall=1 targ v(dout) val={0.9*vdd} rise=1
.meas tran clear_settle trig v(sense_zero_b) val={vdd/2} fall=1 targ v(dout) val={0.1*vdd} fall=1
.meas tran rise_ps param='rise*1e12'
.meas tran fall_ps param='fall*1e12'
.meas tran set_delay_ps param='set_delay*1e12'
.meas tran clear_delay_ps param='clear_delay*1e12'
.meas tran set_settle_ps param='set_settle*1e12'
.meas tran clear_settle_ps param='clear_settle*1e12'
.meas tran dout_after_clear find v(dout) at=3.9n
.meas tran dout_set_again find v(dout) at=4.9n
.meas tran dout_after_second_reset find v(dout) at=5.9n
.meas tran dout_before_sae max v(dout) from=5.9n to=7n

.end
