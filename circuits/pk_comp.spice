* Peak-found comparator

.subckt pk_comp OUTA PK IBIAS VDD VSS

* Bias from the 1 uA reference
* The replica runs at 100 nA. M1 still carries a few hundred nA at the peak, so
* 50 nA trips late. At 200 nA a 0.3 V peak tripped 6 ns early at ff_hot, where
* the bias runs a third high.
XNB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; 1 uA
XNT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58             ; 2 uA tail
XNR REP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26           ; 100 nA

* Replica of the charging device
XRR VDD RS VSS sky130_fd_pr__res_high_po_0p35 l=6.965                                                ; same degeneration as M1
XMR REP REP RS VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58          ; same device as M1

* Five-transistor stage
XNA CMP OUTA TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 DIO REP TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD DIO DIO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPM CMP DIO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output inverter
XIN PK CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP PK CMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Wire loads
Cw_outa OUTA VSS 3f
Cw_pk PK VSS 3f
.ends pk_comp
