* Channel logic through d_cosim

* The Icarus images are built from rtl/ into build/rtl. An image cannot be
* restarted, so a deck that includes this file runs exactly one transient.

* Calibration search and phase control
.subckt sahel_logic_cosim CLK RST_N CMP PK READ RREQ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ CAL CAL_RUN CAL_RST DONE ARMED VDD VSS

* Input bridges
* One threshold at half supply, so that a slow edge is never read as unknown
ainputs [CLK RST_N CMP PK READ RREQ] [clk_d rst_n_d cmp_d pk_d read_d rreq_d] logic_in_bridge
.model logic_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* Logic RTL
* The vectors follow the module's port order, with trim MSB first
alogic [clk_d rst_n_d cmp_d pk_d read_d rreq_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d cal_run_d cal_rst_d done_d armed_d] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" delay=50p
+ sim_args=["$ROOT/build/rtl/sahel_logic.vvp"]

* Output bridges
aoutputs [trim0_d trim1_d trim2_d trim3_d trim4_d cal_d cal_run_d cal_rst_d done_d armed_d]
+ [trim0_a trim1_a trim2_a trim3_a trim4_a cal_a cal_run_a cal_rst_a done_a armed_a] logic_out_bridge
.model logic_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* Output buffers
xbuf_trim0 trim0_a VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_1
xbuf_trim1 trim1_a VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_1
xbuf_trim2 trim2_a VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_1
xbuf_trim3 trim3_a VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_1
xbuf_trim4 trim4_a VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_1
xbuf_cal cal_a VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_1
xbuf_cal_run cal_run_a VSS VSS VDD VDD CAL_RUN sky130_fd_sc_hd__buf_1
xbuf_cal_rst cal_rst_a VSS VSS VDD VDD CAL_RST sky130_fd_sc_hd__buf_1
xbuf_done done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_1
xbuf_armed armed_a VSS VSS VDD VDD ARMED sky130_fd_sc_hd__buf_1

* Wire loads
Cw_trim0 TRIM0 VSS 2f
Cw_trim1 TRIM1 VSS 2f
Cw_trim2 TRIM2 VSS 2f
Cw_trim3 TRIM3 VSS 2f
Cw_trim4 TRIM4 VSS 2f
Cw_cal CAL VSS 2f
Cw_cal_run CAL_RUN VSS 2f
Cw_cal_rst CAL_RST VSS 2f
Cw_done DONE VSS 2f
Cw_armed ARMED VSS 2f

.ends sahel_logic_cosim

* Phase control alone, for the decks without calibration
.subckt sahel_ctrl_cosim CLK RST_N CAL PK READ RREQ ARMED VDD VSS

ainputs [CLK RST_N CAL PK READ RREQ] [clk_d rst_n_d cal_d pk_d read_d rreq_d] ctrl_in_bridge
.model ctrl_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

actrl [clk_d rst_n_d cal_d pk_d read_d rreq_d] [armed_d] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" delay=50p
+ sim_args=["$ROOT/build/rtl/sahel_ctrl.vvp"]

aoutputs [armed_d] [armed_a] ctrl_out_bridge
.model ctrl_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

xbuf_armed armed_a VSS VSS VDD VDD ARMED sky130_fd_sc_hd__buf_1
Cw_armed ARMED VSS 2f

.ends sahel_ctrl_cosim
