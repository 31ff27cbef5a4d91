Bias generator and reference start-up from a slow and a fast supply ramp

.param vdd=1.8 tramp=10u
* The reference's clock-period average is judged to 0.1 %, and at reltol = 1e-4
* the solver's own error moves it by about 0.1 % from period to period.
.option method=gear reltol=1e-5

* supply ramp, then the clock once the supply is valid
vramp ramp 0 pwl(0 0 {tramp} {vdd})
rsupply ramp vdd 10
vidd vdd vdd_bias 0
Vclk clk_src 0 pulse(0 {vdd} {tramp} 1n 1n 49n 100n)
Rclk clk_src clk 100
Vref vref_src 0 0.8
Rref vref_src vref 1k

* bias generator, every output through an ammeter
xbias ib_pd ib_pk ib_tac ib_ref vdd_bias 0 bias_gen
vm_pd ib_pd load_pd 0
vm_pk ib_pk load_pk 0
vm_tac ib_tac load_tac 0
vm_ref ib_ref load_ref 0

* peak-detector and comparator bias inputs as diode loads
xload_pd load_pd load_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_pk load_pk load_pk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference and ramp mirror as in reset, but with the ramp running at mid code
* into a held TACOUT, so that the mirror's output current is measured directly
Rtrim4 vdd trim4 100
Rtrim3 trim3 0 100
Rtrim2 trim2 0 100
Rtrim1 trim1 0 100
Rtrim0 trim0 0 100
Rrun vdd run 100
Rrst rst 0 100
Rhalf half 0 100
xref vref clk load_ref iref vdd_bias 0 iref_sc
xtac iref trim0 trim1 trim2 trim3 trim4 half run rst vref clk load_tac tacout cmp vdd_bias 0 tac
vout tacout 0 0.6
Ccmp cmp 0 10f

.control
save v(ramp) v(clk) i(vm_pd) i(vm_pk) i(vm_tac) i(vm_ref) i(vidd) i(vout)
set wr_singlescale
set wr_vecnames

* 10 us ramp
tran 1n 17u 0 5n
let ramp = v(ramp)
let ib_pd = i(vm_pd)
let ib_pk = i(vm_pk)
let ib_tac = i(vm_tac)
let ib_ref = i(vm_ref)
let idd = i(vidd)
let clk = v(clk)
let iramp = i(vout)
wrdata startup.txt ramp ib_pd ib_pk ib_tac ib_ref idd clk iramp

* 100 ns ramp
alterparam tramp=100n
reset
tran 1n 7.1u 0 5n
let ramp = v(ramp)
let ib_pd = i(vm_pd)
let ib_pk = i(vm_pk)
let ib_tac = i(vm_tac)
let ib_ref = i(vm_ref)
let idd = i(vidd)
let clk = v(clk)
let iramp = i(vout)
wrdata startup_fast.txt ramp ib_pd ib_pk ib_tac ib_ref idd clk iramp
shell python3 $ROOT/tools/ngspice_cpu.py
.endc

.end
