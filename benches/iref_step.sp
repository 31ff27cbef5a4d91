Reference load step: ramp mirror from trim code 0 to 31 with the ramp running

* the reference settles for 4 us, then all five trim bits switch together
.param tstep=4.05u tstop=7.5u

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

* logic inputs through 100 Ohm with 1 ns edges
Vtrim trim_src 0 pwl(0 0 {tstep} 0 {tstep+1n} {vdd})
Rtrim0 trim_src trim0 100
Rtrim1 trim_src trim1 100
Rtrim2 trim_src trim2 100
Rtrim3 trim_src trim3 100
Rtrim4 trim_src trim4 100
Vrun run_src 0 {vdd}
Rrun run_src run 100
Vrst rst_src 0 0
Rrst rst_src rst 100
Vhalf half_src 0 0
Rhalf half_src half 100

* reference and ramp, with an ammeter on the unit current
Xref vref clk ib_ref iref vdd 0 iref_sc
Viref iref iref_tac 0
Xtac iref_tac trim0 trim1 trim2 trim3 trim4 half run rst vref clk ib_tac tacout cmp vdd 0 tac

* the ramp output is held at mid range so that its current is measured directly
Vout tacout 0 0.6
Ccmp cmp 0 10f

.tran 1n {tstop} 0 5n
.save v(clk) v(trim0) i(vout) i(viref)

.control
set wr_singlescale
set wr_vecnames
run
wrdata iref_step.dat v(clk) v(trim0) i(vout) i(viref)
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
