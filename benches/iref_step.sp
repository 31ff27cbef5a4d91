Reference loop load step and trim weights: the clock steps to 10.5 MHz, then the trim code and the half-LSB cell switch

* the reference starts from its operating point and settles for 3.5 us, the
* clock then steps from 10 to 10.5 MHz, and 2 us later the half-LSB cell
* switches on at code 0 for twelve fast periods before the code walks through
* each bit alone and all bits, five fast periods each
.param nup=35 tup={nup*100n} tfast=95.2n tcode={tup+21*tfast+25n} thalf={12*tfast} tdwell={5*tfast}
.param tbit={tcode+thalf} tstop={tbit+6*tdwell}

* supply and reference voltage
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vref vref_src 0 0.8
Rref vref_src vref 1k

* clock at 10 MHz, then at 10.5 MHz from tup on
* The switched capacitors are the loop's load, so the faster clock is a 5 %
* load step. A step of VREF is no use here, because it reaches the gate line
* through the OTA at once and first moves the ramp current by 40 to 50 times
* its final change.
Vclk_a clk_a 0 pulse(0 {vdd} 0 1n 1n 49n 100n {nup})
Vclk_b clk_src clk_a pulse(0 {vdd} {tup} 1n 1n {tfast/2-2n} {tfast} 1000)
Rclk clk_src clk 100

* bias generator, with its peak-detector outputs on diode loads
Xbias ib_pd ib_pk ib_tac ib_ref vdd 0 bias_gen
XMload_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload_pk ib_pk ib_pk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-LSB cell at code 0, then codes 1, 2, 4, 8, 16 and 31
Vhalf half_src 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd} {tbit} {vdd} {tbit+1n} 0)
Vtrim0 trim0_src 0 pwl(0 0 {tbit} 0 {tbit+1n} {vdd} {tbit+tdwell} {vdd} {tbit+tdwell+1n} 0
+ {tbit+5*tdwell} 0 {tbit+5*tdwell+1n} {vdd})
Vtrim1 trim1_src 0 pwl(0 0 {tbit+tdwell} 0 {tbit+tdwell+1n} {vdd} {tbit+2*tdwell} {vdd} {tbit+2*tdwell+1n} 0
+ {tbit+5*tdwell} 0 {tbit+5*tdwell+1n} {vdd})
Vtrim2 trim2_src 0 pwl(0 0 {tbit+2*tdwell} 0 {tbit+2*tdwell+1n} {vdd} {tbit+3*tdwell} {vdd} {tbit+3*tdwell+1n} 0
+ {tbit+5*tdwell} 0 {tbit+5*tdwell+1n} {vdd})
Vtrim3 trim3_src 0 pwl(0 0 {tbit+3*tdwell} 0 {tbit+3*tdwell+1n} {vdd} {tbit+4*tdwell} {vdd} {tbit+4*tdwell+1n} 0
+ {tbit+5*tdwell} 0 {tbit+5*tdwell+1n} {vdd})
Vtrim4 trim4_src 0 pwl(0 0 {tbit+4*tdwell} 0 {tbit+4*tdwell+1n} {vdd})

* logic inputs through 100 Ohm
Rtrim0 trim0_src trim0 100
Rtrim1 trim1_src trim1 100
Rtrim2 trim2_src trim2 100
Rtrim3 trim3_src trim3 100
Rtrim4 trim4_src trim4 100
Rhalf half_src half 100
Vrun run_src 0 {vdd}
Rrun run_src run 100
Vrst rst_src 0 0
Rrst rst_src rst 100

* reference and ramp
Xref vref clk ib_ref iref vdd 0 iref_sc
Xtac iref trim0 trim1 trim2 trim3 trim4 half run rst vref clk ib_tac tacout cmp vdd 0 tac

* the ramp output is held at mid range so that its current is measured directly
Vout tacout 0 0.6
Ccmp cmp 0 10f

.tran 1n {tstop} 0 5n
.save v(clk) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(half) i(vout)

.control
set wr_singlescale
set wr_vecnames
run
wrdata iref_step.dat v(clk) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(half) i(vout)
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
