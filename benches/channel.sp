Channel bench: power-up, calibration, one 0.5 V pulse, read 1 us after its peak
.include $ROOT/circuits/sahel_channel.spice
.include $ROOT/benches/logic.inc
.include $ROOT/benches/crrc2_pulse.inc

* the supply ramps up, the clock starts once the supply is valid,
* and reset is released after the minimum settling time of the bias and reference
.param tramp=100n tsettle=3u trel={tramp+tsettle}
.param amp=0.5 tpk=200n t0={trel+9.8u} tread={t0+tpk+1u} tstop={tread+0.7u}

* supply and references
Vdd vdd_src 0 pwl(0 0 {tramp} {vdd})
Rdd vdd_src vdd 0.5
Vref vref_src 0 0.8
Rref vref_src vref 1k
Vth vth_src 0 0.25
Rth vth_src vth 1k
Cth vth 0 1p

* shaped pulse through 1 kOhm from a 0.2 V baseline
Vbase base 0 0.2
Xpulse src base crrc2_pulse height={amp-0.2} tpk={tpk} t0={t0}
Rsrc src in 1k

* logic inputs through 100 Ohm with 1 ns edges
Vclk clk_src 0 pulse(0 {vdd} {tramp} 1n 1n 49n 100n)
Rclk clk_src clk 100
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
Rrst rst_src rst_n 100
Vrreq rreq_src 0 pwl(0 0 {tread} 0 {tread+1n} {vdd} {tread+0.6u} {vdd} {tread+0.601u} 0)
Rrreq rreq_src rreq 100

* logic and the channel
Xlogic clk rst_n cmp pk read rreq trim0 trim1 trim2 trim3 trim4 cal cal_run cal_rst done armed
+ vdd 0 sahel_logic_cosim
Xchan in vth vref clk rst_n rreq pdout tacout found cmp pk read armed cal cal_run cal_rst done
+ trim0 trim1 trim2 trim3 trim4 vdd 0 sahel_channel

* next stages: read load, TACOUT input, FOUND and CAL_DONE inputs
Cpdout pdout 0 2p
Ctacout tacout 0 0.2p
Cfound found 0 10f

* a loose vntol keeps the long run affordable
.option vntol=1e-5
.tran 1n {tstop} 0 10n
.save v(clk) v(rst_n) v(done) v(cal_run) v(tacout) v(in) v(pdout) v(found) v(rreq) v(xchan.wr) i(vdd)

.control
set wr_singlescale
set wr_vecnames
run
wrdata channel.dat v(clk) v(rst_n) v(done) v(cal_run) v(tacout) v(in) v(pdout) v(found) v(rreq) v(xchan.wr) i(vdd)
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
