Model fit: leakage of the hold node in hold

* H is forced by a source, so the operating point gives the net current that
* the hold configuration draws from it.

* supply and bias
Vdd vdd 0 {vdd}
Xbias ib_pd ib_pk ib_tac ib_ref vdd 0 bias_gen
XMload_tac ib_tac ib_tac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_ref ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input at its baseline and VTH as in the peak deck
Vbase src 0 0.2
Rin src in 1k
Vth vth_src 0 0.25
Rth vth_src vth 1k

* hold configuration
Vhi hi 0 {vdd}
Vlo lo 0 0
Rrst lo rst 100
Rsamp lo samp 100
Rarm lo arm 100
Rwr lo wr 100
Rhold hi hold 100
Rrd lo rd 100

* core, peak comparator and read load
Xpd in vth ib_pd rst samp arm wr hold rd outa outa pdout vdd 0 pd_core
Xpk outa pk ib_pk vdd 0 pk_comp
Cpk pk 0 10f
Cpdout pdout 0 2p
Vh xpd.h 0 0.7

.control
op
let leak = i(vh)
print leak
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
