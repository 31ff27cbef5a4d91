Burst bench: calibration, then five pulses of 0.3 to 0.7 V at irregular times
.include $ROOT/circuits/sahel_channel.spice
.include $ROOT/benches/logic.inc
.include $ROOT/benches/crrc2_pulse.inc
.include $ROOT/benches/burst_stimulus.inc

* reset is released after the minimum settling time of the bias and reference
.param tsettle=3u trel={tsettle} tfirst={trel+9.8u} tstop={tfirst+tburst}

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
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
Rrst rst_src rst_n 100
Rrreq rreq_src rreq 100

* logic and the channel
Xlogic clk rst_n cmp pk read rreq trim0 trim1 trim2 trim3 trim4 cal cal_run cal_rst done armed
+ vdd 0 sahel_logic_cosim
Xchan in vth vref clk rst_n rreq pdout tacout found cmp pk read armed cal cal_run cal_rst done
+ trim0 trim1 trim2 trim3 trim4 vdd 0 sahel_channel

* next stages
Cpdout pdout 0 2p
Ctacout tacout 0 0.2p
Cfound found 0 10f

* a loose vntol keeps the long run affordable
.option vntol=1e-5
.tran 1n {tstop} 0 10n
.save v(src) v(in) v(pdout) v(tacout) v(found) v(rreq) v(done) v(xchan.wr)

.control
set wr_singlescale
set wr_vecnames
run
wrdata burst.dat v(src) v(in) v(pdout) v(tacout) v(found) v(rreq) v(done) v(xchan.wr)
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
