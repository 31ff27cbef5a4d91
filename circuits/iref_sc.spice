* Switched-capacitor current reference

.subckt iref_sc VREF CLK IBIAS IREF VDD VSS

* bias input, 1 uA in from the bias generator
XMNB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 1 uA bias
XMNT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA OTA tail

* OTA comparing X with VREF
* The resistor load gives a gain near 7 with no pole of its own below a few
* MHz, so X carries the only slow pole of the loop. The finite gain leaves X
* between 5 mV below and 45 mV above VREF, depending on the corner. Calibration
* trims it out at the temperature of calibration only.
XMNA DA X TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate size, offset only moves the untrimmed slope
XMNR G VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA DA DA VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, so the flags follow X quickly
XRG VDD G VSS sky130_fd_pr__res_high_po_0p35 l=1100 $ 1.1 MOhm, G near 1.3 V at tt

* follower driving the ramp's gate line
* IREF is the gate line of the TAC mirror, about 8 pF. The follower holds it
* at a low impedance (pole near 3 MHz), so the line no longer settles with the
* diode's own C/gm. Body tied to the source in an isolated p-well (deep n-well),
* because with its body at VSS it needed G near 1.4 V at tt, which left X 50 mV
* above VREF.
XMSF VDD G IREF IREF sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS IREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ 6 uA, the diode takes 1 uA and the follower the rest

* replica of the ramp units, sourcing X
* Same width and current density as the TAC units, so the TAC current is a
* fixed multiple of the replica's. L = 10 um moves the zero of its drain
* transcapacitance well above the crossover, where 20 um units put it near
* 1 MHz, and still tracks the 20 um units within 2 % over the corners.
XMR X IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 18 units leave the untrimmed slope a few % low, so the trim LSB stays under 1.5 % of nominal

* start-up flag
* LF falls while the X side carries less than 0.12 uA of the 1 uA tail, that
* is while X is more than about 70 mV below VREF.
XMMU LF DA VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSU LF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.12 uA threshold

* clamp flag
* HF rises once the X side carries 0.9 uA, with X 75 to 95 mV above VREF,
* beyond the offset of every corner. XMDN then discharges X. It matters at
* start-up and in an operating point, where the switched capacitors draw no
* current and X would otherwise float up to the rail.
XMMD HF DA VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD HF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=4 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ 0.9 uA threshold
XMDN X HF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up aids, off once LF is high
* XMUP charges X at about 10 uA and XMKI pulls the gate line down from VDD,
* where the supply ramp leaves it, towards one threshold above VSS.
XMUP X LF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKI VSS LF IREF IREF sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* filter capacitance on X, 8 pF
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28 m=5 $ five 1.6 pF cells, dip of 3 mV each half period

* switched capacitors, 30 fF each, one on each clock phase
* Two capacitors in antiphase draw charge from X twice a period, so the
* ripple on X and the gate line is at 20 MHz and half the size.
XCSA YA VSS sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XCSB YB VSS sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
XMSA1 X P1 YA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ NMOS alone, X at 0.8 V leaves 0.2 V of overdrive at ss_cold
XMSA2 YA P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSB1 X P2 YB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSB2 YB P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* non-overlapping phases
XICK CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__inv_1
XNP1 CLKB P2 VSS VSS VDD VDD P1 sky130_fd_sc_hd__nor2_1
XNP2 CLK P1 VSS VSS VDD VDD P2 sky130_fd_sc_hd__nor2_1

* wire loads
Cw_X X VSS 5f
Cw_G G VSS 3f
Cw_DA DA VSS 2f
Cw_LF LF VSS 2f
Cw_HF HF VSS 2f
Cw_YA YA VSS 2f
Cw_YB YB VSS 2f
Cw_P1 P1 VSS 2f
Cw_P2 P2 VSS 2f
Cw_CLKB CLKB VSS 1f
Cw_IREF IREF VSS 5f
Cw_IBIAS IBIAS VSS 5f
Cw_VREF VREF VSS 5f
Cw_CLK CLK VSS 5f
.ends iref_sc
