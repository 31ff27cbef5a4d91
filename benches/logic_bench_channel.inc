* Channel model for the logic bench

* Compiled modules
.model peak_model sahel_peak_model
.model ramp_model sahel_ramp_model scale={scale}
.model ctrl_model chan_ctrl_model

* Channel on the model, with the ports of sahel_channel
.subckt sahel_channel_model IN VTH VREF CLK RST_N RREQ PDOUT TACOUT FOUND CMP PK READ
+ ARMED CAL CAL_RUN CAL_RST DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

* peak detector with its comparator
Npd IN VTH rst samp arm wr hold rd PDOUT PK VDD VSS peak_model

* phase control
Nctl PK RREQ ARMED CAL CAL_RUN CAL_RST rst samp arm wr hold rd run trst FOUND READ VDD VSS ctrl_model

* ramp, its reference and the calibration comparator
Nramp TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DONE run trst VREF TACOUT CMP VDD VSS ramp_model

* estimated wire loads, as in sahel_channel
Cw_pk PK VSS 5f
Cw_rst rst VSS 5f
Cw_samp samp VSS 5f
Cw_arm arm VSS 5f
Cw_wr wr VSS 5f
Cw_hold hold VSS 5f
Cw_rd rd VSS 5f
Cw_run run VSS 10f
Cw_trst trst VSS 10f
.ends sahel_channel_model
