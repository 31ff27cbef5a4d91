Model fit: charging current of M1 against the drive, write configuration

* In the arm configuration, a source on H holds it while IN rises slowly
* past it, and takes the charging current of M1. The sweep is made at
* H = 0.3, 0.5 and 0.7 V. With IN 120 mV above H, H then rises from 0.3 to
* 0.85 V, which gives the most that M1 can carry against the level of H.
* The hold capacitance is then read at the same source, with IN below H and
* M1 off.

* supply and bias
Vdd vdd 0 {vdd}
Xbias ib_pd ib_pk ib_tac ib_ref vdd 0 bias_gen
XMload_tac ib_tac ib_tac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_ref ib_ref ib_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* H held, IN as an offset from it, and VTH as in the peak deck
Vh xpd.h 0 pwl(0 0.3 10u 0.3 10.1u 0.5 20u 0.5 20.1u 0.7 30u 0.7 30.1u 0.3 31u 0.3 39u 0.85 40u 0.85) ac 1
Vth vth_src 0 0.25
Rth vth_src vth 1k
Vin src xpd.h pwl(0 -0.01 1u -0.01 9u 0.12 10u 0.12 10.1u -0.01 11u -0.01 19u 0.12 20u 0.12
+ 20.1u -0.01 21u -0.01 29u 0.12 40u 0.12)
Rin src in 1k

* arm configuration
Vhi hi 0 {vdd}
Vlo lo 0 0
Rrst lo rst 100
Rsamp hi samp 100
Rarm hi arm 100
Rwr hi wr 100
Rhold lo hold 100
Rrd lo rd 100

* core and the peak comparator as its load
Xpd in vth ib_pd rst samp arm wr hold rd outa outa pdout vdd 0 pd_core
Xpk outa pk ib_pk vdd 0 pk_comp
Cpk pk 0 10f
Cpdout pdout 0 2p

.tran 10n 40u 0 20n
.save v(in) v(xpd.h) v(outa) i(vh)

.control
set wr_singlescale
set wr_vecnames
run
let m1 = i(vh)
let h = v(xpd.h)
wrdata model_drive.dat v(in) h v(outa) m1

* capacitance of H at 1 MHz, from the operating point at the start
ac lin 1 1meg 1meg
let ch = -imag(i(vh))/(2*pi*1e6)
print ch
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
