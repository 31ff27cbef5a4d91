Early read bench: a request before the peak, a request shorter than a clock period, then a normal read
.include $ROOT/benches/crrc2_pulse.inc
.include $ROOT/benches/logic.inc

* pulse A (0.7 V) is requested 50 ns before its peak and read later, pulse B
* (0.5 V) gets a 60 ns request, and pulse C (0.3 V) shows that the channel
* came back from the short read
.param tpk=200n ta=0.8u tb=2.9u tc=4.3u tstop=5.5u

* supply, threshold and bias
Vdd vdd 0 {vdd}
Vth vth_src 0 0.25
Rth vth_src vth 1k
Cth vth 0 1p
Xbias ib_pd ib_pk ib_tac ib_ref vdd 0 bias_gen
XMload_tac ib_tac ib_tac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_ref ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shaped pulses through 1 kOhm from a 0.2 V baseline
Vbase base 0 0.2
Xpulse_a pulse_a base crrc2_pulse height=0.5 tpk={tpk} t0={ta}
Xpulse_b pulse_b pulse_a crrc2_pulse height=0.3 tpk={tpk} t0={tb}
Xpulse_c src pulse_b crrc2_pulse height=0.1 tpk={tpk} t0={tc}
Rsrc src in 1k

* logic inputs through 100 Ohm with 1 ns edges
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk clk_src clk 100
Vrst rst_src 0 pwl(0 0 0.3u 0 0.301u {vdd})
Rrst rst_src rst_n 100
Vrreq rreq_src 0 pwl(0 0
+ {ta+tpk-50n} 0 {ta+tpk-49n} {vdd} {ta+tpk+250n} {vdd} {ta+tpk+251n} 0
+ {ta+tpk+600n} 0 {ta+tpk+601n} {vdd} {ta+tpk+1050n} {vdd} {ta+tpk+1051n} 0
+ {tb+tpk+300n} 0 {tb+tpk+301n} {vdd} {tb+tpk+360n} {vdd} {tb+tpk+361n} 0
+ {tc+tpk+300n} 0 {tc+tpk+301n} {vdd} {tc+tpk+750n} {vdd} {tc+tpk+751n} 0)
Rrreq rreq_src rreq 100
Rcal cal 0 100
Rcal_run cal_run 0 100
Rcal_rst cal_rst 0 100

* detector, peak comparator and phase control
Xpd in vth ib_pd rst samp arm wr hold rd outa outa pdout vdd 0 pd_core
Xpk outa pk ib_pk vdd 0 pk_comp
Xlogic clk rst_n cal pk read rreq armed vdd 0 sahel_ctrl_cosim
Xctl pk rreq armed cal cal_run cal_rst rst samp arm wr hold rd run trst found read vdd 0 chan_ctrl

* next stages: read load and the ramp's control inputs
Cpdout pdout 0 2p
Crun run 0 5f
Ctrst trst 0 5f
Cfound found 0 10f

.tran 0.5n {tstop} 0 1n
.save v(rst_n) v(src) v(in) v(pdout) v(found) v(read) v(rreq) v(wr)

.control
set wr_singlescale
set wr_vecnames
run
wrdata early_read.dat v(rst_n) v(src) v(in) v(pdout) v(found) v(read) v(rreq) v(wr)
.endc
.end
