Read-buffer phase margin and open-loop gain with H at 0.3 V

* The op-amp and the rest of pd_core are instantiated apart, so that Tian's
* probe sits in the wire from S_fb to the op-amp's inverting input. H is set
* to 0.3 V through 1 GOhm, so OUTA sits near 0.3 V.

* Supplies and references
Vdd vdd 0 {vdd}
Vth vth_src 0 0.25
Rth vth_src vth 1k
Cth vth 0 1p
Vin src 0 0.2
Vhset hset 0 0.3

* Controls at their hold levels, RD set per configuration
Vrst rst_src 0 0
Vsamp samp_src 0 0
Varm arm_src 0 0
Vwr wr_src 0 0
Vhold hold_src 0 {vdd}
Vrd_hold rd_off 0 0
Vrd_read rd_on 0 {vdd}

* Hold: S_out open, dummy load on OUTA
Xbias1 ib_pd1 ib_pk1 ib_tac1 ib_ref1 vdd 0 bias_gen
XMtac1 ib_tac1 ib_tac1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref1 ib_ref1 ib_ref1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rin1 src in1 1k
Rh1 hset h1 1g
Rrst1 rst_src rst1 100
Rsamp1 samp_src samp1 100
Rarm1 arm_src arm1 100
Rwr1 wr_src wr1 100
Rhold1 hold_src hold1 100
Rrd1 rd_off rd1 100
Xop1 h1 ret1 outa1 ib_pd1 vdd 0 pd_opamp
Xbody1 in1 vth ib_pd1 rst1 samp1 arm1 wr1 hold1 rd1 h1 inn1 outa1 g1 d1 pdout1 vdd 0 pd_core_body
Xpk1 outa1 pk1 ib_pk1 vdd 0 pk_comp
Cpk1 pk1 0 10f
Cpd1 pdout1 0 2p
Vtian1 ret1 inn1 dc 0 ac 1
Itian1 0 ret1 dc 0 ac 0

* Read: S_out closed into 2 pF
Xbias2 ib_pd2 ib_pk2 ib_tac2 ib_ref2 vdd 0 bias_gen
XMtac2 ib_tac2 ib_tac2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref2 ib_ref2 ib_ref2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rin2 src in2 1k
Rh2 hset h2 1g
Rrst2 rst_src rst2 100
Rsamp2 samp_src samp2 100
Rarm2 arm_src arm2 100
Rwr2 wr_src wr2 100
Rhold2 hold_src hold2 100
Rrd2 rd_on rd2 100
Xop2 h2 ret2 outa2 ib_pd2 vdd 0 pd_opamp
Xbody2 in2 vth ib_pd2 rst2 samp2 arm2 wr2 hold2 rd2 h2 inn2 outa2 g2 d2 pdout2 vdd 0 pd_core_body
Xpk2 outa2 pk2 ib_pk2 vdd 0 pk_comp
Cpk2 pk2 0 10f
Cpd2 pdout2 0 2p
Vtian2 ret2 inn2 dc 0 ac 1
Itian2 0 ret2 dc 0 ac 0

* Intact pd_core in reset beside the loops under test
* It carries the cell into the deck and shows OUTA at the rail in reset.
Xbias0 ib_pd0 ib_pk0 ib_tac0 ib_ref0 vdd 0 bias_gen
XMtac0 ib_tac0 ib_tac0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref0 ib_ref0 ib_ref0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vhi hi_src 0 {vdd}
Vlo lo_src 0 0
Rin0 src0 in0 1k
Vin0 src0 0 0.2
Rrst0 hi_src rst0 100
Rsamp0 hi_src samp0 100
Rarm0 lo_src arm0 100
Rwr0 hi_src wr0 100
Rhold0 lo_src hold0 100
Rrd0 lo_src rd0 100
Xcore0 in0 vth ib_pd0 rst0 samp0 arm0 wr0 hold0 rd0 outa0 pdout0 vdd 0 pd_core
Xpk0 outa0 pk0 ib_pk0 vdd 0 pk_comp
Cpk0 pk0 0 10f
Cpd0 pdout0 0 2p

.control
set wr_singlescale
set wr_vecnames
op
let outa_reset = v(outa0)
echo "outa_reset_v = $&outa_reset"
let outa_hold = v(outa1)
let outa_read = v(outa2)
echo "outa_hold_v = $&outa_hold"
echo "outa_read_v = $&outa_read"

* Inject the voltage, then the current
ac dec 40 10 1g
alter vtian1 acmag=0
alter vtian2 acmag=0
alter itian1 acmag=1
alter itian2 acmag=1
ac dec 40 10 1g
wrdata read_pm.txt ac1.v(ret1) ac1.i(vtian1) ac2.v(ret1) ac2.i(vtian1) ac1.v(ret2) ac1.i(vtian2) ac2.v(ret2) ac2.i(vtian2)
.endc
.end
