Read-buffer phase margin in hold and read, and open-loop gain with OUTA at 0.3 V

* Tian's probe breaks the wire from OUTA to FB, which feeds S_fb. S_r is held
* on with VTH at 0.3 V, so H, and with it OUTA, sits at 0.3 V.

* supplies and references
Vdd vdd 0 {vdd}
Vth vth_src 0 0.3
Rth vth_src vth 1k
Cth vth 0 1p
Vin src 0 0.2
Vhi hi 0 {vdd}
Vlo lo 0 0

* hold: S_out open, the dummy load on OUTA
Xbias1 ib_pd1 ib_pk1 ib_tac1 ib_ref1 vdd 0 bias_gen
XMtac1 ib_tac1 ib_tac1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref1 ib_ref1 ib_ref1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rin1 src in1 1k
Rrst1 hi rst1 100
Rsamp1 lo samp1 100
Rarm1 lo arm1 100
Rwr1 lo wr1 100
Rhold1 hi hold1 100
Rrd1 lo rd1 100
Xcore1 in1 vth ib_pd1 rst1 samp1 arm1 wr1 hold1 rd1 outa1 ret1 pdout1 vdd 0 pd_core
Xpk1 outa1 pk1 ib_pk1 vdd 0 pk_comp
Cpk1 pk1 0 10f
Cpd1 pdout1 0 2p
Vtian1 ret1 outa1 dc 0 ac 1
Itian1 0 ret1 dc 0 ac 0

* read: S_out closed into 2 pF
Xbias2 ib_pd2 ib_pk2 ib_tac2 ib_ref2 vdd 0 bias_gen
XMtac2 ib_tac2 ib_tac2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref2 ib_ref2 ib_ref2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rin2 src in2 1k
Rrst2 hi rst2 100
Rsamp2 lo samp2 100
Rarm2 lo arm2 100
Rwr2 lo wr2 100
Rhold2 hi hold2 100
Rrd2 hi rd2 100
Xcore2 in2 vth ib_pd2 rst2 samp2 arm2 wr2 hold2 rd2 outa2 ret2 pdout2 vdd 0 pd_core
Xpk2 outa2 pk2 ib_pk2 vdd 0 pk_comp
Cpk2 pk2 0 10f
Cpd2 pdout2 0 2p
Vtian2 ret2 outa2 dc 0 ac 1
Itian2 0 ret2 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let outa_hold = v(outa1)
let outa_read = v(outa2)
echo "outa_hold_v = $&outa_hold"
echo "outa_read_v = $&outa_read"
* inject the voltage, then the current
ac dec 40 10 1g
alter vtian1 acmag=0
alter vtian2 acmag=0
alter itian1 acmag=1
alter itian2 acmag=1
ac dec 40 10 1g
wrdata read_pm.txt ac1.v(ret1) ac1.i(vtian1) ac2.v(ret1) ac2.i(vtian1) ac1.v(ret2) ac1.i(vtian2) ac2.v(ret2) ac2.i(vtian2)
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
