Read-buffer phase margin of the drawn core alone, in hold and read

.include $ROOT/circuits/pk_comp.spice

* Tian's probe breaks the wire from OUTA to FB, as in the channel's read_pm
* bench. The bias currents come from kit resistors off VDD, since bias_gen is
* not part of this configuration.

* supplies and references
Vdd vdd 0 {vdd}
Vth vth_src 0 0.3
Rth vth_src vth 1k
Cth vth 0 1p
Vin src 0 0.2
Vhi hi 0 {vdd}
Vlo lo 0 0

* hold: S_out open, the dummy load on OUTA
Vipd1 vdd vpd1 0
XRpd1 vpd1 ib_pd1 0 sky130_fd_pr__res_high_po_0p35 l=616
Vipk1 vdd vpk1 0
XRpk1 vpk1 ib_pk1 0 sky130_fd_pr__res_high_po_0p35 l=1180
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
Vipd2 vdd vpd2 0
XRpd2 vpd2 ib_pd2 0 sky130_fd_pr__res_high_po_0p35 l=616
Vipk2 vdd vpk2 0
XRpk2 vpk2 ib_pk2 0 sky130_fd_pr__res_high_po_0p35 l=1180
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
let ibias_pd_ua = 1e6 * i(vipd1)
let ibias_pk_ua = 1e6 * i(vipk1)
echo "ibias_pd_ua = $&ibias_pd_ua"
echo "ibias_pk_ua = $&ibias_pk_ua"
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
.endc
.end
