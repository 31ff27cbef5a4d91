* Folded-cascode op-amp for the peak detector

.subckt pd_opamp INP INN OUT IBIAS VDD VSS

* Bias from the 2 uA reference, doubled
XNB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58            ; 2 uA input diode, half the mirrors' width
XNB1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58              ; 4 uA
XPB1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 ; tail reference
XPB2 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 ; 4 uA
XNB2 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18             ; weak diode, sets the folding nodes near 0.15 V
XNB3 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58              ; 4 uA
XPB3 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58             ; weak diode, keeps P1 and P2 0.3 V below VDD

* Input pair in its own well
XPT S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58                   ; 40 uA tail, twice the first cut's for a faster write loop
XP1 F1 INP S S sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58              ; weak inversion for gm
XP2 F2 INN S S sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58              ; weak inversion for gm

* Folding sinks and cascodes
XN1 F1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58               ; 40 uA, weak inversion for a low floor
XN2 F2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58               ; 40 uA, weak inversion for a low floor
XN3 O1 VCN F1 VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58               ; wide for a 0.15 V saturation voltage
XN4 OUT VCN F2 VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58              ; wide for a 0.15 V saturation voltage

* Cascoded mirror load
XP5 P1 O1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58                  ; 20 uA
XP6 P2 O1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58                  ; 20 uA
XP7 O1 VCP P1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP8 OUT VCP P2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends pd_opamp
