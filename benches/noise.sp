Noise of the held amplitude: read buffer and hold capacitor, by .noise
* H is tied to VTH through S_r, which gives H its reset switch's kT/C, and
* the op-amp buffers H to PDOUT as in the read phase. The noise at H is the
* hold's part, and the rest of the total at PDOUT is the read buffer's. VTH sits at 0.5 V, the
* middle of the input range, behind a 100 pF decoupling capacitor.

* supply, threshold and bias
Vdd vdd 0 {vdd}
Vth vth_src 0 0.5 ac 1
Rth vth_src vth 1k
Cth vth 0 100p
Xbias ib_pd ib_pk ib_tac ib_ref vdd 0 bias_gen
XMload_pk ib_pk ib_pk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload_tac ib_tac ib_tac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_ref ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input at its baseline through 1 kOhm
Vin src 0 0.2
Rsrc src in 1k

* read configuration, with S_r closed
Vrst rst 0 {vdd}
Vsamp samp 0 0
Varm arm 0 0
Vwr wr 0 0
Vhold hold 0 {vdd}
Vrd rd 0 {vdd}

* detector, read load and the peak comparator on OUTA
Xpd in vth ib_pd rst samp arm wr hold rd outa outa pdout vdd 0 pd_core
Xpk outa pk ib_pk vdd 0 pk_comp
Cpdout pdout 0 2p

.control
* total at PDOUT
noise v(pdout) Vth dec 20 1k 1g
let total_uv = 1e6 * noise2.onoise_total
print total_uv

* hold capacitor alone, at H
noise v(xpd.h) Vth dec 20 1k 1g
let hold_uv = 1e6 * noise4.onoise_total
print hold_uv

* read buffer, the rest of the total
let buffer_uv = sqrt(noise2.total_uv^2 - hold_uv^2)
print buffer_uv
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
