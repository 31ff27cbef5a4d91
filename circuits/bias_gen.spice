* Self-biased current generator

.subckt bias_gen IB_PD IB_PK IB_TAC IB_REF VDD VSS

* Beta-multiplier core, 1 uA a branch
XMN1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, long for matching
XMN2a pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units set the ratio
XMN2b pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2c pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2d pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 ns VSS VSS sky130_fd_pr__res_high_po_0p35 l=55 $ about 55 kOhm, sets 1 uA at tt
XMP1 n1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low overdrive, long for supply rejection
XMP2 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMP1

* Cascode bias
XMPB pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/8 of the mirror, about 0.2 V of drain margin
XMNB pcas n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA

* Start-up
* XMPL holds sx high until the core conducts, then XMNK pulls sx to VSS and
* XMNS turns off. XMNS sinks from the PMOS diode to VSS. Tied from pg to n1
* instead, it kept a second stable state near 0.2 uA at ss and -20 C.
XMPL sx n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ longest bin, 50 nA once n1 rises
XMNK sx n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 20 times the leak
XMNS pg sx VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, only kicks the core

* Output to pd_core, 2 uA
XMPO_PDa sp_pd pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units of XMP2
XMPO_PDb sp_pd pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC_PD IB_PD pcas sp_pd VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, wide for headroom

* Output to pk_comp, 1 uA
XMPO_PK sp_pk pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of XMP2
XMPC_PK IB_PK pcas sp_pk VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* Output to tac, 1 uA
XMPO_TAC sp_tac pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of XMP2
XMPC_TAC IB_TAC pcas sp_tac VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* Output to iref_sc, 1 uA
XMPO_REF sp_ref pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of XMP2
XMPC_REF IB_REF pcas sp_ref VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* Wire loads
Cw_n1 n1 VSS 3f
Cw_pg pg VDD 5f
Cw_pcas pcas VDD 5f
Cw_sx sx VSS 1f
Cw_sp_pd sp_pd VDD 1f
Cw_sp_pk sp_pk VDD 1f
Cw_sp_tac sp_tac VDD 1f
Cw_sp_ref sp_ref VDD 1f
Cw_IB_PD IB_PD VSS 5f
Cw_IB_PK IB_PK VSS 5f
Cw_IB_TAC IB_TAC VSS 5f
Cw_IB_REF IB_REF VSS 5f

.ends bias_gen
