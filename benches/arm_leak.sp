Arm leakage bench: net current into the hold node in arm, with H forced near VTH

* H is forced by a source and swept through VTH, so each operating point
* gives the current that reaches C_H in arm, less what the keeper sinks. A
* transient cannot see it, because 1 pA moves 2 pF by 0.25 uV in 0.5 us, far
* below the integration error at reltol = 1e-4.

* supply and bias
Vdd vdd 0 {vdd}
Xbias ib_pd ib_pk ib_tac ib_ref vdd 0 bias_gen
XMload_tac ib_tac ib_tac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_ref ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input at its baseline and VTH as in the droop deck
Vbase src 0 0.2
Rin src in 1k
Vth vth_src 0 0.25
Rth vth_src vth 1k

* arm configuration
Vhi hi 0 {vdd}
Vlo lo 0 0
Rrst lo rst 100
Rsamp hi samp 100
Rarm hi arm 100
Rwr hi wr 100
Rhold lo hold 100
Rrd lo rd 100

* core, peak comparator and read load
Xpd in vth ib_pd rst samp arm wr hold rd outa outa pdout vdd 0 pd_core
Xpk outa pk ib_pk vdd 0 pk_comp
Cpk pk 0 10f
Cpdout pdout 0 2p
Vh xpd.h 0 0.25

* Lower gmin for this deck alone. At the default 1e-12 S the conductance that
* ngspice puts across M1's drain junction feeds about 1.5 pA into H, more
* than the devices leak at ff_hot.
.option gmin=1e-15
.dc Vh 0.24 0.3 0.005

.control
set wr_singlescale
set wr_vecnames
run
let h = v(xpd.h)
wrdata arm_leak.dat i(vh) h v(vth)
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
