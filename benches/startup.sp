Bias generator start-up from a supply ramp

.param vdd=1.8
.option method=gear

* Supply ramp
vramp ramp 0 pwl(0 0 10u {vdd})
rsupply ramp vdd 10
vidd vdd vdd_bias 0

xbias ib_pd ib_pk ib_tac ib_ref vdd_bias 0 bias_gen

* Diode-connected loads like the blocks' bias inputs
vm_pd ib_pd load_pd 0
vm_pk ib_pk load_pk 0
vm_tac ib_tac load_tac 0
vm_ref ib_ref load_ref 0
xload_pd load_pd load_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_pk load_pk load_pk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_tac load_tac load_tac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_ref load_ref load_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(ramp) i(vm_pd) i(vm_pk) i(vm_tac) i(vm_ref) i(vidd)
tran 10n 30u

* Write the supply and the currents for the figures
let ramp = v(ramp)
let ib_pd = i(vm_pd)
let ib_pk = i(vm_pk)
let ib_tac = i(vm_tac)
let ib_ref = i(vm_ref)
let idd = i(vidd)
set wr_singlescale
set wr_vecnames
wrdata startup.txt ramp ib_pd ib_pk ib_tac ib_ref idd
.endc

.end
