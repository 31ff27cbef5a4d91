* Switched-capacitor current reference

.subckt iref_sc VREF CLK IBIAS IREF VDD VSS

* bias input, 1 uA in from the bias generator
XMNB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 1 uA bias
XMNT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA OTA tail

* OTA holding X at VREF
* X drives the diode side, so PG rises with X and MP throttles back
XMNA DA X TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate size, offset only moves the untrimmed slope
XMNR PG VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA DA DA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMPR PG DA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop zero, PG to VDD
* Rc sets the mid-band gain of OTA and MP so that the loop crosses near 1 MHz
* above the zero, because X itself carries 8 pF and cannot be made resistive.
XRC PG NZ VSS sky130_fd_pr__res_high_po_0p35 l=400 $ 400 kOhm
XCC1 NZ VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, zero near 200 kHz with XCC2
XCC2 NZ VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* source feeding X, and its copy for the output
XMP X PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA with PG near 0.7 V
XMP2 NI PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMP

* output sink
XMNI NI NI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching with XMNO
XMNO IREF NI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the unit current from the TAC

* filter capacitance on X, 8 pF
* Each period C_sc draws 100 fC from X, so the dip stays near 12 mV.
XCX1 X VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF each, five in all
XCX2 X VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCX3 X VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCX4 X VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCX5 X VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* switched capacitor, 125 fF
* Same unit as each of the 16 ramp capacitor cells in the TAC
XCSC Y VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 125 fF

* phase 1 connects C_sc to X, phase 2 discharges it
* X sits at 0.8 V, so an NMOS alone passes it with 0.2 V or more of overdrive
* at ss_cold. A PMOS half would need one more cell on every clock edge.
XMS1N X P1 Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum, settles 125 fF in a few ns
XMS2N Y P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum

* non-overlapping phases
* Each phase rises one NOR delay after the other has fallen, which these
* small switches need. Delay cells would only add clocked nodes.
XICK CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__inv_1
XNP1 CLKB P2 VSS VSS VDD VDD P1 sky130_fd_sc_hd__nor2_1
XNP2 CLK P1 VSS VSS VDD VDD P2 sky130_fd_sc_hd__nor2_1

* wire loads
Cw_X X VSS 5f
Cw_PG PG VSS 3f
Cw_Y Y VSS 2f
Cw_P1 P1 VSS 1f
Cw_P2 P2 VSS 1f
Cw_CLKB CLKB VSS 1f
Cw_IREF IREF VSS 5f
Cw_IBIAS IBIAS VSS 5f
Cw_VREF VREF VSS 5f
Cw_CLK CLK VSS 5f
.ends iref_sc
