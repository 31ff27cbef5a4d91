* Time-to-amplitude converter with trimmed ramp mirror and calibration comparator

.subckt tac IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF RUN RST VREF CLK IBIAS TACOUT CMP VDD VSS

* bias input, 1 uA in from the bias generator
XMNB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 1 uA bias

* cascode gate for the ramp mirror
* Sized so the mirror sources sit about 0.25 V below VDD, which keeps
* TACOUT free to 1.2 V at ss_cold.
* The supply ramp leaves PC near VDD, where the cascodes starve the ramp, and
* the 150 cascode gates must then be pulled down. Four fingers of the first
* sizes carry 1 uA, so PC lands within about 0.5 us and keeps its level.
XMNC PC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 uA, the bias current
XMPC PC PC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so its drop sets PC near VDD - 1.1 V

* reference diode, 67 units
* The follower of iref_sc holds IREF and its replica sets the unit current,
* so this diode only returns its 67 unit currents (about 1 uA) to the
* follower's sink.
* Units are long and narrow, so they run near gm/I = 12 and match to about
* 2.3 % sigma.
XMD NDD IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=67 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 67 units, one unit current each
XMDC IREF PC NDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=67 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode as in every ramp cell

* fixed part, 51 units (0.765 I)
XMF NDF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 m=51 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 51 units give 0.765 I
XMFC NMF PC NDF VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=51 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one cascode finger a unit

* trim units, one instance each to keep their mismatch independent
* bit 0, 1 unit
XMU0_0 ND0 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, long for matching
* bit 1, 2 units
XMU1_0 ND1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1_1 ND1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 2, 4 units
XMU2_0 ND2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_1 ND2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_2 ND2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_3 ND2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 3, 8 units
XMU3_0 ND3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_1 ND3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_2 ND3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_3 ND3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_4 ND3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_5 ND3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_6 ND3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_7 ND3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 4, 16 units
XMU4_0 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_1 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_2 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_3 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_4 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_5 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_6 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_7 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_8 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_9 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_10 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_11 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_12 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_13 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_14 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_15 ND4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* half-LSB cell, two units in series
XMUH NDH IREF NUH VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two units in series give half the unit current
XMUHS NUH IREF VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second half of the series pair

* cascodes
XMC0 NM0 PC ND0 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one cascode finger a unit
XMC1 NM1 PC ND1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 NM2 PC ND2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3 NM3 PC ND3 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC4 NM4 PC ND4 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCH NMH PC NDH VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same cascode as bit 0

* steering switches, ON side to TACOUT and OFF side to VSS
XSF NMF RUNB TACOUT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider, carries 0.77 I
XSFD NMF RUNI VSS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XSF
XS0 NM0 ON0B TACOUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, for little charge on TACOUT
XS0D NM0 ON0 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1 NM1 ON1B TACOUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1D NM1 ON1 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2 NM2 ON2B TACOUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2D NM2 ON2 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 NM3 ON3B TACOUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3D NM3 ON3 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4 NM4 ON4B TACOUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4D NM4 ON4 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH NMH ONHB TACOUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSHD NMH ONH VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* steering decode
XIRA RUN VSS VSS VDD VDD RUNB sky130_fd_sc_hd__inv_1
XIRB RUNB VSS VSS VDD VDD RUNI sky130_fd_sc_hd__inv_1
XG0 RUNI TRIM0 VSS VSS VDD VDD ON0B sky130_fd_sc_hd__nand2_1
XG1 RUNI TRIM1 VSS VSS VDD VDD ON1B sky130_fd_sc_hd__nand2_1
XG2 RUNI TRIM2 VSS VSS VDD VDD ON2B sky130_fd_sc_hd__nand2_1
XG3 RUNI TRIM3 VSS VSS VDD VDD ON3B sky130_fd_sc_hd__nand2_1
XG4 RUNI TRIM4 VSS VSS VDD VDD ON4B sky130_fd_sc_hd__nand2_1
XGH RUNI HALF VSS VSS VDD VDD ONHB sky130_fd_sc_hd__nand2_1
XI0 ON0B VSS VSS VDD VDD ON0 sky130_fd_sc_hd__inv_1
XI1 ON1B VSS VSS VDD VDD ON1 sky130_fd_sc_hd__inv_1
XI2 ON2B VSS VSS VDD VDD ON2 sky130_fd_sc_hd__inv_1
XI3 ON3B VSS VSS VDD VDD ON3 sky130_fd_sc_hd__inv_1
XI4 ON4B VSS VSS VDD VDD ON4 sky130_fd_sc_hd__inv_1
XIH ONHB VSS VSS VDD VDD ONH sky130_fd_sc_hd__inv_1

* ramp capacitor, 16 cells of the reference's 125 fF unit
XCR0 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCR1 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCR2 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCR3 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCR4 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCR5 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCR6 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCR7 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCR8 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCR9 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCR10 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCR11 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCR12 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCR13 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCR14 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCR15 TACOUT VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* ramp reset
XIS1 RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_1
XIS2 RSTB VSS VSS VDD VDD RSTI sky130_fd_sc_hd__inv_1
XMR TACOUT RSTI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears 2 pF within a few ns

* preamplifier
* The resistor loads keep the output common mode high for the latch, and the
* capacitors on the outputs soak up the latch's kickback.
XM1T T1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 4 uA preamplifier tail
XM1A A2N TACOUT T1 VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ 12 um2 for about 1.4 mV offset sigma
XM1B A2P VREF T1 VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
XRLA VDD A2N VSS sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kOhm, gain near 6 with the output near 1.4 V
XRLB VDD A2P VSS sky130_fd_pr__res_high_po_0p35 l=200
XCKA A2N VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 25 fF against kickback
XCKB A2P VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* latch clock, evaluating while CLK is low in a hold cycle
* The ramp is still moving at the rising edge that ends it, so the latch
* decides at the next falling edge, on a held TACOUT. CMP is then steady
* around every rising edge, where the logic samples it. RUN, RST and HALF
* stop the clock outside the last cycle of each trial and after calibration,
* so the latch sits in precharge and the NOR latch below holds CMP.
XIC1 CLK RUN RST HALF VSS VSS VDD VDD CLKI sky130_fd_sc_hd__nor4_1 $ CLK on the top of the PMOS stack

* regenerative latch, evaluates while CLKI is high
* LA falls when TACOUT is above VREF.
XM3T S CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch tail switch
XM3A DA A2P S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small for little kickback, its offset divided by the preamplifier gain
XM3B DB A2N S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4A LA LB DA VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, fast regeneration
XM4B LB LA DB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5A LA LB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, fast regeneration
XM5B LB LA VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6A LA CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
XM6B LB CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM7A DA CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
XM7B DB CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold the decision through precharge
* Inverters give LA and LB equal loads whatever the held state, which would
* otherwise leave a few mV of hysteresis.
XBA LA VSS VSS VDD VDD LAB sky130_fd_sc_hd__inv_1
XBB LB VSS VSS VDD VDD LBB sky130_fd_sc_hd__inv_1
XLS LBB QB VSS VSS VDD VDD Q sky130_fd_sc_hd__nor2_1
XLR LAB Q VSS VSS VDD VDD QB sky130_fd_sc_hd__nor2_1
XIO QB VSS VSS VDD VDD CMP sky130_fd_sc_hd__inv_2 $ drives the logic input

* wire loads
Cw_IREF IREF VSS 5f
Cw_PC PC VSS 5f
Cw_TACOUT TACOUT VSS 5f
Cw_CMP CMP VSS 5f
Cw_VREF VREF VSS 5f
Cw_CLK CLK VSS 5f
Cw_IBIAS IBIAS VSS 5f
Cw_RUN RUN VSS 3f
Cw_RST RST VSS 3f
Cw_HALF HALF VSS 3f
Cw_TRIM0 TRIM0 VSS 3f
Cw_TRIM1 TRIM1 VSS 3f
Cw_TRIM2 TRIM2 VSS 3f
Cw_TRIM3 TRIM3 VSS 3f
Cw_TRIM4 TRIM4 VSS 3f
Cw_RUNI RUNI VSS 3f
Cw_CLKI CLKI VSS 3f
Cw_A2N A2N VSS 2f
Cw_A2P A2P VSS 2f
Cw_NMF NMF VSS 2f
.ends tac
