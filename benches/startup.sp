Bias generator and reference start-up after a supply ramp

.param vdd=1.8 tramp=10u

* set the record length and the step
* The record holds 60 clock periods (6 us) after VDD valid, longer than the
* 5 us of the start-up row, so an output that never reaches its band fails
* it. It runs 50 ns longer so that the edge ending the last period is in it.
* The clock edges bound the step once the clock runs, so the maximum step
* matters only during the ramp, where a thousandth of a 1 ms ramp keeps that
* run short.
.param tstop={tramp + 6.05u}
.param tmax={max(50n, tramp / 1000)}
.tran 1n {tstop} 0 {tmax}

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
run
let ramp = v(ramp)
let ib_pd = i(vm_pd)
let ib_pk = i(vm_pk)
let ib_tac = i(vm_tac)
let ib_ref = i(vm_ref)
let idd = i(vidd)
let clk = v(clk)
let iramp = i(vout)
wrdata startup.txt ramp ib_pd ib_pk ib_tac ib_ref idd clk iramp
shell python3 $ROOT/tools/ngspice_cpu.py
.endc

.end
