Logic bench: sahel_logic through d_cosim on the channel model
.include $ROOT/benches/crrc2_pulse.inc
.include $ROOT/benches/logic.inc

* scale of the untrimmed ramp current and the stop time, set for each case
.param scale=1 tstop=10u
.include $ROOT/benches/logic_bench_channel.inc

* pulses, reset and read requests of the case
.include stimulus.inc

* supply and references
Vdd vdd 0 {vdd}
Vref vref_src 0 0.8
Rref vref_src vref 1k
Vth vth_src 0 0.25
Rth vth_src vth 1k
Cth vth 0 1p

* pulses through 1 kOhm from a 0.2 V baseline
Vbase base 0 0.2
Rsrc src in 1k

* logic inputs through 100 Ohm with 1 ns edges
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk clk_src clk 100
Rrst rst_src rst_n 100
Rrreq rreq_src rreq 100

* logic and the channel model
Xlogic clk rst_n cmp pk read rreq trim0 trim1 trim2 trim3 trim4 cal cal_run cal_rst done armed
+ vdd 0 sahel_logic_cosim
Xchan in vth vref clk rst_n rreq pdout tacout found cmp pk read armed cal cal_run cal_rst done
+ trim0 trim1 trim2 trim3 trim4 vdd 0 sahel_channel_model

* next stages: read load, TACOUT input, FOUND input
Cpdout pdout 0 2p
Ctacout tacout 0 0.2p
Cfound found 0 10f

.tran 1n {tstop} 0 5n
.save v(clk) v(rst_n) v(src) v(in) v(pdout) v(pk) v(found) v(read) v(rreq) v(armed) v(cal) v(cal_run)
+ v(cal_rst) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(tacout) v(cmp)

.control
set wr_singlescale
set wr_vecnames
run
wrdata logic_bench.dat v(clk) v(rst_n) v(src) v(in) v(pdout) v(pk) v(found) v(read) v(rreq) v(armed) v(cal) v(cal_run) v(cal_rst) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(tacout) v(cmp)
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
