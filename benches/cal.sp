Ramp calibration: reference, ramp, bias generator and search logic, then one ramp at the final code
.include $ROOT/benches/logic.inc

* the supply ramps up and the clock starts once it is valid, reset is released
* after the reset minimum, the search ends within 95 cycles, and the bench then
* runs one more ramp with the half-LSB cell on
.param tramp=100n tsettle=3u trel={tramp+tsettle} tfinal={trel+9.3u} tstop={tfinal+2.4u}

* supply, reference and clock
Vdd vdd_src 0 pwl(0 0 {tramp} {vdd})
Rdd vdd_src vdd 0.5
Vref vref_src 0 0.8
Rref vref_src vref 1k
Vclk clk_src 0 pulse(0 {vdd} {tramp} 1n 1n 49n 100n)
Rclk clk_src clk 100

* reset release
Vrst_n rst_n_src 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
Rrst_n rst_n_src rst_n 100

* bias generator, with its peak-detector outputs on diode loads
Xbias ib_pd ib_pk ib_tac ib_ref vdd 0 bias_gen
XMload_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload_pk ib_pk ib_pk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* calibration logic, with the phase control's inputs held low
Rpk pk 0 100
Rread read 0 100
Rrreq rreq 0 100
Xcal clk rst_n cmp pk read rreq trim0 trim1 trim2 trim3 trim4 cal cal_run cal_rst done armed
+ vdd 0 sahel_logic_cosim

* final ramp after calibration
* The logic leaves the ramp idle once DONE is high, so the bench adds its own
* reset and run pulses through OR gates, the same role that the channel
* controller plays in the channel.
Vrst_b rst_b_src 0 pwl(0 0 {tfinal} 0 {tfinal+1n} {vdd} {tfinal+0.2u} {vdd} {tfinal+0.2u+1n} 0)
Rrst_b rst_b_src rst_b 100
Vrun_b run_b_src 0 pwl(0 0 {tfinal+0.3u} 0 {tfinal+0.3u+1n} {vdd} {tfinal+2.3u} {vdd} {tfinal+2.3u+1n} 0)
Rrun_b run_b_src run_b 100
Xor_run cal_run run_b 0 0 vdd vdd run sky130_fd_sc_hd__or2_1
Xor_rst cal_rst rst_b 0 0 vdd vdd rst sky130_fd_sc_hd__or2_1

* reference and ramp, with DONE switching the half-LSB cell on
Xref vref clk ib_ref iref vdd 0 iref_sc
Xtac iref trim0 trim1 trim2 trim3 trim4 done run rst vref clk ib_tac tacout cmp vdd 0 tac

* next stage on TACOUT
Ctacout tacout 0 0.2p

.tran 1n {tstop} 0 5n
.save v(clk) v(rst_n) v(done) v(cal_run) v(run) v(tacout) v(cmp) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xtac.la) v(xtac.lb)

.control
set wr_singlescale
set wr_vecnames
run
wrdata cal.dat v(clk) v(rst_n) v(done) v(cal_run) v(run) v(tacout) v(cmp) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xtac.la) v(xtac.lb)
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
