Model fit: ramp slope at fixed trim codes, with the reference as its source

* The reference starts from its operating point, which it holds. The
* ramp then runs for 1 us at code 31, at code 0, and at code 0 with the
* half-LSB cell, each after 0.2 us of reset.
.param tset=2u

* supply, reference and clock
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vref vref_src 0 0.8
Rref vref_src vref 1k
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk clk_src clk 100

* bias generator, with its peak-detector outputs on diode loads
Xbias ib_pd ib_pk ib_tac ib_ref vdd 0 bias_gen
XMload_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload_pk ib_pk ib_pk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim code, half-LSB cell, reset and run through 100 Ohm with 1 ns edges
Vtrim trim_src 0 pwl(0 {vdd} {tset+1.2u} {vdd} {tset+1.2u+1n} 0)
Rtrim0 trim_src trim0 100
Rtrim1 trim_src trim1 100
Rtrim2 trim_src trim2 100
Rtrim3 trim_src trim3 100
Rtrim4 trim_src trim4 100
Vhalf half_src 0 pwl(0 0 {tset+2.4u} 0 {tset+2.4u+1n} {vdd})
Rhalf half_src half 100
Vrst rst_src 0 pwl(0 {vdd} {tset+0.2u} {vdd} {tset+0.2u+1n} 0
+ {tset+1.2u} 0 {tset+1.2u+1n} {vdd} {tset+1.4u} {vdd} {tset+1.4u+1n} 0
+ {tset+2.4u} 0 {tset+2.4u+1n} {vdd} {tset+2.6u} {vdd} {tset+2.6u+1n} 0)
Rrst rst_src rst 100
Vrun run_src 0 pwl(0 0 {tset+0.2u} 0 {tset+0.2u+1n} {vdd} {tset+1.2u} {vdd} {tset+1.2u+1n} 0
+ {tset+1.4u} 0 {tset+1.4u+1n} {vdd} {tset+2.4u} {vdd} {tset+2.4u+1n} 0
+ {tset+2.6u} 0 {tset+2.6u+1n} {vdd} {tset+3.6u} {vdd} {tset+3.6u+1n} 0)
Rrun run_src run 100

* reference and ramp
Xref vref clk ib_ref iref vdd 0 iref_sc
Xtac iref trim0 trim1 trim2 trim3 trim4 half run rst vref clk ib_tac tacout cmp vdd 0 tac

* next stage on TACOUT
Ctacout tacout 0 0.2p

.tran 1n {tset+3.7u} 0 5n
.save v(tacout) v(run)

.control
set wr_singlescale
set wr_vecnames
run
wrdata model_ramp.dat v(tacout) v(run)
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
