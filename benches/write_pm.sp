Write-loop phase margin at 0.1 uA, 1 uA and 10 uA of charging current

* Tian's probe breaks the wire from OUTA to FB, which feeds S_g. S_r is held
* on and a bench sink on the VTH pin draws the charging current from H, the
* current that in a pulse goes into C_H.

* supplies and references
Vdd vdd 0 {vdd}
Vin src 0 0.5
Vhi hi 0 {vdd}
Vlo lo 0 0

* loop at 0.1 uA
Xbias1 ib_pd1 ib_pk1 ib_tac1 ib_ref1 vdd 0 bias_gen
XMtac1 ib_tac1 ib_tac1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref1 ib_ref1 ib_ref1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rin1 src in1 1k
Rrst1 hi rst1 100
Rsamp1 hi samp1 100
Rarm1 hi arm1 100
Rwr1 hi wr1 100
Rhold1 lo hold1 100
Rrd1 lo rd1 100
Xcore1 in1 vth1 ib_pd1 rst1 samp1 arm1 wr1 hold1 rd1 outa1 ret1 pdout1 vdd 0 pd_core
Xpk1 outa1 pk1 ib_pk1 vdd 0 pk_comp
Cpk1 pk1 0 10f
Cpd1 pdout1 0 2p
Vtian1 ret1 outa1 dc 0 ac 1
Itian1 0 ret1 dc 0 ac 0
Isink1 vth1 0 100n

* loop at 1 uA
Xbias2 ib_pd2 ib_pk2 ib_tac2 ib_ref2 vdd 0 bias_gen
XMtac2 ib_tac2 ib_tac2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref2 ib_ref2 ib_ref2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rin2 src in2 1k
Rrst2 hi rst2 100
Rsamp2 hi samp2 100
Rarm2 hi arm2 100
Rwr2 hi wr2 100
Rhold2 lo hold2 100
Rrd2 lo rd2 100
Xcore2 in2 vth2 ib_pd2 rst2 samp2 arm2 wr2 hold2 rd2 outa2 ret2 pdout2 vdd 0 pd_core
Xpk2 outa2 pk2 ib_pk2 vdd 0 pk_comp
Cpk2 pk2 0 10f
Cpd2 pdout2 0 2p
Vtian2 ret2 outa2 dc 0 ac 1
Itian2 0 ret2 dc 0 ac 0
Isink2 vth2 0 1u

* loop at 10 uA
Xbias3 ib_pd3 ib_pk3 ib_tac3 ib_ref3 vdd 0 bias_gen
XMtac3 ib_tac3 ib_tac3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref3 ib_ref3 ib_ref3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rin3 src in3 1k
Rrst3 hi rst3 100
Rsamp3 hi samp3 100
Rarm3 hi arm3 100
Rwr3 hi wr3 100
Rhold3 lo hold3 100
Rrd3 lo rd3 100
Xcore3 in3 vth3 ib_pd3 rst3 samp3 arm3 wr3 hold3 rd3 outa3 ret3 pdout3 vdd 0 pd_core
Xpk3 outa3 pk3 ib_pk3 vdd 0 pk_comp
Cpk3 pk3 0 10f
Cpd3 pdout3 0 2p
Vtian3 ret3 outa3 dc 0 ac 1
Itian3 0 ret3 dc 0 ac 0
Isink3 vth3 0 10u

.control
set wr_singlescale
set wr_vecnames
op
let g1 = v(xcore1.g)
echo "g_100n_v = $&g1"
let g2 = v(xcore2.g)
echo "g_1u_v = $&g2"
let g3 = v(xcore3.g)
echo "g_10u_v = $&g3"
* inject the voltage, then the current
ac dec 40 10 1g
alter vtian1 acmag=0
alter vtian2 acmag=0
alter vtian3 acmag=0
alter itian1 acmag=1
alter itian2 acmag=1
alter itian3 acmag=1
ac dec 40 10 1g
wrdata write_pm.txt ac1.v(ret1) ac1.i(vtian1) ac2.v(ret1) ac2.i(vtian1) ac1.v(ret2) ac1.i(vtian2) ac2.v(ret2) ac2.i(vtian2) ac1.v(ret3) ac1.i(vtian3) ac2.v(ret3) ac2.i(vtian3)
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
