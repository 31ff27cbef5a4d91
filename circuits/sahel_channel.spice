* sahel-peak channel

.subckt sahel_channel IN VTH VREF CLK RST_N RREQ PDOUT TACOUT FOUND CMP PK READ
+ ARMED CAL CAL_RUN CAL_RST DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

* bias for every block
Xbias ib_pd ib_pk ib_tac ib_ref VDD VSS bias_gen

* peak detector and its comparator
Xpd IN VTH ib_pd rst samp arm wr hold rd outa outa PDOUT VDD VSS pd_core
Xpk outa PK ib_pk VDD VSS pk_comp

* phase control
Xctl PK RREQ ARMED CAL CAL_RUN CAL_RST rst samp arm wr hold rd run trst FOUND READ VDD VSS chan_ctrl

* ramp, its reference and the calibration comparator
* The reference and the ramp take CLK without a buffer, because each stage
* on the clock costs time points at every edge, and the load is a few gates.
Xref VREF CLK ib_ref iref VDD VSS iref_sc
Xtac iref TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DONE run trst VREF CLK ib_tac TACOUT CMP VDD VSS tac

* estimated wire loads of the routed nets (about 0.2 fF/um)
Cw_ib_pd ib_pd VSS 10f
Cw_ib_pk ib_pk VSS 10f
Cw_ib_tac ib_tac VSS 20f
Cw_ib_ref ib_ref VSS 20f
Cw_pk PK VSS 5f
Cw_outa outa VSS 5f
Cw_clk CLK VSS 30f
Cw_iref iref VSS 10f
Cw_rst rst VSS 5f
Cw_samp samp VSS 5f
Cw_arm arm VSS 5f
Cw_wr wr VSS 5f
Cw_hold hold VSS 5f
Cw_rd rd VSS 5f
Cw_run run VSS 10f
Cw_trst trst VSS 10f
.ends sahel_channel
