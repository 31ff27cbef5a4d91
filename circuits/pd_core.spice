* Two-phase peak detector core

.subckt pd_core IN VTH IBIAS RST SAMP ARM WR HOLD RD OUTA FB PDOUT VDD VSS
XOA H INN OUTA IBIAS VDD VSS pd_opamp
XB IN VTH IBIAS RST SAMP ARM WR HOLD RD H INN OUTA FB G D PDOUT VDD VSS pd_core_body
.ends pd_core

* Switches, charging device and hold capacitor
* FB is the op-amp output as the switches see it. It joins OUTA outside the
* cell, so that the stability benches can break both loops there.
.subckt pd_core_body IN VTH IBIAS RST SAMP ARM WR HOLD RD H INN OUTA FB G D PDOUT VDD VSS

* Switch complements
XIAN ARM_B ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIAP ARM_B ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIWN WR_B WR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIWP WR_B WR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIHN HOLD_B HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIHP HOLD_B HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIRN RD_B RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIRP RD_B RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Charging device with source degeneration
XRS VDD MS VSS sky130_fd_pr__res_high_po_0p35 l=6.965                                                ; caps the gain of M1 near 10 uA, small so that G keeps room at ss_cold
XM1 D G MS VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58              ; hvt for a low off current at 85 C, short for a light gate
XRD VDD DS VSS sky130_fd_pr__res_high_po_0p35 l=3.48                                                 ; half of XRS
XMD G G DS VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58             ; twice M1, mirrors half the op-amp current into M1, so the loop gain stops rising with current

* Write-loop compensation
XRZ G Z VSS sky130_fd_pr__res_high_po_0p35 l=190.19                                                  ; 200 kOhm, zero below the crossover at 0.1 uA; 250 kOhm left 41.7 deg at ss with res and cap low
XCC Z VDD sky130_fd_pr__cap_mim_m3_1 w=24.49 l=24.49                                                 ; 1.2 pF

* Clamp of the compensation node
* In arm the op-amp output sits at the top rail, and in hold and read XPU holds
* G at VDD. The clamp stays on in every phase, so that Z never leaves M1's
* threshold and a write just after re-arming starts from there. It sinks about
* 3 uA through XRZ in hold and read.
XQC Q Z VDD VDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58            ; four times M1, so Z stops where M1 would carry 10 nA
XQN Q IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42             ; 40 nA from the op-amp's input diode
XQS Z Q VSS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input and gate switches
XSINN IN WR INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSINP IN WR_B INN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSGN FB ARM G VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGP FB ARM_B G VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU G ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26            ; holds M1 off outside arm

* Hold node
XSH D SAMP H VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42         ; small, to limit its charge on H; lvt, since at ss_cold a 0.7 V peak left a regular NMOS 0.3 V of drop while M1 charged D
XSR H RST VTH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42             ; long, to cut its leakage in hold
XKS H SAMP KEEP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKL KEEP VTH VTH VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; lvt, sinks 15 to 35 pA at ff_hot and little elsewhere
XCH1 H VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36                                                ; 2 pF in two plates
XCH2 H VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* Read configuration
XSFBN FB HOLD INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSFBP FB HOLD_B INN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSGD D HOLD FB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42         ; ties D to OUTA in hold
XSOUTN OUTA RD PDOUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOUTP OUTA RD_B PDOUT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD1 OUTA HOLD DUM1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD2 DUM1 RD_B DUM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD1 DUM VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36                                              ; read load stand-in while S_out is open
XCD2 DUM VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.ends pd_core_body
