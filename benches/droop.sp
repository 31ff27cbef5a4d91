Droop bench: a held peak read for 10 us, and H in arm before the pulse
.include $ROOT/benches/crrc2_pulse.inc
.include $ROOT/benches/logic.inc

.param amp=0.5 tpk=200n
.param t0=1.5u tread={t0+tpk+0.5u} tstop={tread+10.6u}

* supply, threshold and bias
Vdd vdd 0 {vdd}
Vth vth_src 0 0.25
Rth vth_src vth 1k
Cth vth 0 1p
Xbias ib_pd ib_pk ib_tac ib_ref vdd 0 bias_gen
XMload_tac ib_tac ib_tac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_ref ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shaped pulse through 1 kOhm from a 0.2 V baseline
Vbase base 0 0.2
Xpulse src base crrc2_pulse height={amp-0.2} tpk={tpk} t0={t0}
Rsrc src in 1k

* logic inputs through 100 Ohm with 1 ns edges
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk clk_src clk 100
Vrst rst_src 0 pwl(0 0 0.3u 0 0.301u {vdd})
Rrst rst_src rst_n 100
Vrreq rreq_src 0 pwl(0 0 {tread} 0 {tread+1n} {vdd})
Rrreq rreq_src rreq 100
Rcal cal 0 100
Rcal_run cal_run 0 100
Rcal_rst cal_rst 0 100

* detector, peak comparator and phase control
Xpd in vth ib_pd rst samp arm wr hold rd outa outa pdout vdd 0 pd_core
Xpk outa pk ib_pk vdd 0 pk_comp
Xlogic clk rst_n cal pk read rreq armed vdd 0 sahel_ctrl_cosim
Xctl pk rreq armed cal cal_run cal_rst rst samp arm wr hold rd run trst found read vdd 0 chan_ctrl

* next stages
Cpdout pdout 0 2p
Crun run 0 5f
Ctrst trst 0 5f
Cfound found 0 10f

.tran 0.5n {tstop} 0 2n
.save v(src) v(pdout) v(rreq) v(xpd.h) v(xpd.d) v(vth)

.control
set wr_singlescale
set wr_vecnames
run
let h = v(xpd.h)
let d = v(xpd.d)
wrdata droop.dat v(pdout) v(rreq) h d v(vth) v(src)
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
