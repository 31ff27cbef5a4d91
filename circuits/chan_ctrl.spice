* Channel phase controller

.subckt chan_ctrl PK RREQ CAL CAL_RUN CAL_RST DONE RST_N CLK RST SAMP ARM WR HOLD RD RUN TRST HALF FOUND VDD VSS

* Clock and phase reset
* The clock is buffered, and the second flip-flop of every pair takes its D
* through a delay cell, so a slow CLK edge or a coarse simulation step never
* lets a flip-flop take its neighbour's new value.
xclk_buf CLK VSS VSS VDD VDD clk_int sky130_fd_sc_hd__clkbuf_2
xrst_inv RST_N VSS VSS VDD VDD reset sky130_fd_sc_hd__inv_1
xclear reset CAL VSS VSS VDD VDD enable sky130_fd_sc_hd__nor2_1

* Count two clock periods of reset
xcount1 clk_int VDD armed_n VSS VSS VDD VDD count1 sky130_fd_sc_hd__dfrtp_1
xcount_hold count1 VSS VSS VDD VDD count1_d sky130_fd_sc_hd__dlygate4sd3_1
xcount2 clk_int count1_d armed_n VSS VSS VDD VDD count2 sky130_fd_sc_hd__dfrtp_1

* Qualify PK over one whole clock period
* Both stages clear while PK is low, so a PK low at any time restarts the count.
xpk_buf PK VSS VSS VDD VDD pk_live sky130_fd_sc_hd__buf_2
xpk1 clk_int VDD pk_live VSS VSS VDD VDD pk1 sky130_fd_sc_hd__dfrtp_1
xpk_hold pk1 VSS VSS VDD VDD pk1_d sky130_fd_sc_hd__dlygate4sd3_1
xpk2 clk_int pk1_d pk_live VSS VSS VDD VDD pk2 sky130_fd_sc_hd__dfrtp_1

* Synchronize the end of a read
xrreq_inv RREQ VSS VSS VDD VDD rreq_n sky130_fd_sc_hd__inv_1
xidle1 clk_int rreq_n read VSS VSS VDD VDD idle1 sky130_fd_sc_hd__dfrtp_1
xidle_hold idle1 VSS VSS VDD VDD idle1_d sky130_fd_sc_hd__dlygate4sd3_1
xidle2 clk_int idle1_d read VSS VSS VDD VDD idle2 sky130_fd_sc_hd__dfrtp_1
xidle_inv idle2 VSS VSS VDD VDD busy sky130_fd_sc_hd__inv_1

* Arm state, held until a read has ended
xkeep armed busy VSS VSS VDD VDD keep_n sky130_fd_sc_hd__nand2_1
xenter count2 pk2 VSS VSS VDD VDD enter_n sky130_fd_sc_hd__nand2_1
xnext keep_n enter_n VSS VSS VDD VDD arm_next sky130_fd_sc_hd__nand2_1
xarm_hold arm_next VSS VSS VDD VDD arm_next_d sky130_fd_sc_hd__dlygate4sd3_1
xarm clk_int arm_next_d enable VSS VSS VDD VDD armed sky130_fd_sc_hd__dfrtp_1
xarm_inv armed VSS VSS VDD VDD armed_n sky130_fd_sc_hd__inv_1

* Release FOUND after S_g has closed
* Four delay cells hold FOUND clear for about 1.3 ns (tt) after ARM rises, so
* the settling of OUTA when S_g closes never clocks it.
xenable_dly1 armed VSS VSS VDD VDD enable_dly1 sky130_fd_sc_hd__dlygate4sd3_1
xenable_dly2 enable_dly1 VSS VSS VDD VDD enable_dly2 sky130_fd_sc_hd__dlygate4sd3_1
xenable_dly3 enable_dly2 VSS VSS VDD VDD enable_dly3 sky130_fd_sc_hd__dlygate4sd3_1
xenable_dly4 enable_dly3 VSS VSS VDD VDD found_en sky130_fd_sc_hd__dlygate4sd3_1

* Peak found
* PK from the comparator falls over about 10 ns, slow enough for the master
* and slave latches to be open together, so D races through on a falling
* edge. The flip-flop is clocked from the buffered PK, whose edges are sharp.
xfound pk_live VDD found_en VSS VSS VDD VDD found_q sky130_fd_sc_hd__dfrtp_1
xfound_buf found_q VSS VSS VDD VDD found0 sky130_fd_sc_hd__buf_1
xfound_start found_q VSS VSS VDD VDD found_start sky130_fd_sc_hd__buf_1

* Read request, accepted only in hold
xread RREQ found0 found0 VSS VSS VDD VDD read sky130_fd_sc_hd__dfrtp_1
xread_inv read VSS VSS VDD VDD read_n sky130_fd_sc_hd__inv_1

* Order the switches at FOUND
* SAMP falls, then ARM, then WR, and HOLD rises last, each step four delay
* cells (about 1.7 ns at tt) after the one before. HOLD needs both taps
* high and WR needs both low, so WR and HOLD never overlap on either edge.
xsamp_inv found0 VSS VSS VDD VDD samp_int sky130_fd_sc_hd__inv_1
xstep1_1 found0 VSS VSS VDD VDD found1_1 sky130_fd_sc_hd__dlygate4sd3_1
xstep1_2 found1_1 VSS VSS VDD VDD found1_2 sky130_fd_sc_hd__dlygate4sd3_1
xstep1_3 found1_2 VSS VSS VDD VDD found1_3 sky130_fd_sc_hd__dlygate4sd3_1
xstep1_4 found1_3 VSS VSS VDD VDD found1 sky130_fd_sc_hd__dlygate4sd3_1
xstep2_1 found1 VSS VSS VDD VDD found2_1 sky130_fd_sc_hd__dlygate4sd3_1
xstep2_2 found2_1 VSS VSS VDD VDD found2_2 sky130_fd_sc_hd__dlygate4sd3_1
xstep2_3 found2_2 VSS VSS VDD VDD found2_3 sky130_fd_sc_hd__dlygate4sd3_1
xstep2_4 found2_3 VSS VSS VDD VDD found2 sky130_fd_sc_hd__dlygate4sd3_1
xstep3_1 found2 VSS VSS VDD VDD found3_1 sky130_fd_sc_hd__dlygate4sd3_1
xstep3_2 found3_1 VSS VSS VDD VDD found3_2 sky130_fd_sc_hd__dlygate4sd3_1
xstep3_3 found3_2 VSS VSS VDD VDD found3_3 sky130_fd_sc_hd__dlygate4sd3_1
xstep3_4 found3_3 VSS VSS VDD VDD found3 sky130_fd_sc_hd__dlygate4sd3_1
xarm_gate armed_n found1 VSS VSS VDD VDD arm_int sky130_fd_sc_hd__nor2_1
xwr_gate found2 found3 VSS VSS VDD VDD wr_int sky130_fd_sc_hd__nor2_1
xhold_gate found2 found3 VSS VSS VDD VDD hold_int sky130_fd_sc_hd__and2_1

* Ramp control, from the calibration logic while CAL is high
* The start path (FOUND) and the stop path (READ) pass through the same
* number of gates to keep their skew small.
xrun_gate found_start read_n VSS VSS VDD VDD run_int sky130_fd_sc_hd__and2_1
xtrst_inv found_start VSS VSS VDD VDD trst_int sky130_fd_sc_hd__inv_1
xrun_mux run_int CAL_RUN CAL VSS VSS VDD VDD run_sel sky130_fd_sc_hd__mux2_1
xtrst_mux trst_int CAL_RST CAL VSS VSS VDD VDD trst_sel sky130_fd_sc_hd__mux2_1

* Output buffers
xout_rst armed_n VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
xout_samp samp_int VSS VSS VDD VDD SAMP sky130_fd_sc_hd__buf_2
xout_arm arm_int VSS VSS VDD VDD ARM sky130_fd_sc_hd__buf_2
xout_wr wr_int VSS VSS VDD VDD WR sky130_fd_sc_hd__buf_2
xout_hold hold_int VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_2
xout_rd read VSS VSS VDD VDD RD sky130_fd_sc_hd__buf_2
xout_run run_sel VSS VSS VDD VDD RUN sky130_fd_sc_hd__buf_2
xout_trst trst_sel VSS VSS VDD VDD TRST sky130_fd_sc_hd__buf_2
xout_half DONE VSS VSS VDD VDD HALF sky130_fd_sc_hd__buf_2
xout_found found0 VSS VSS VDD VDD FOUND sky130_fd_sc_hd__buf_2

* Wire loads
Cw_clk_int clk_int VSS 4f
Cw_reset reset VSS 1f
Cw_active_n enable VSS 1f
Cw_count1 count1 VSS 1f
Cw_count1_d count1_d VSS 1f
Cw_count2 count2 VSS 1f
Cw_pk_live pk_live VSS 2f
Cw_pk1 pk1 VSS 1f
Cw_pk1_d pk1_d VSS 1f
Cw_pk2 pk2 VSS 1f
Cw_rreq_n rreq_n VSS 1f
Cw_idle1 idle1 VSS 1f
Cw_idle1_d idle1_d VSS 1f
Cw_idle2 idle2 VSS 1f
Cw_busy busy VSS 1f
Cw_keep_n keep_n VSS 1f
Cw_enter_n enter_n VSS 1f
Cw_arm_next arm_next VSS 1f
Cw_arm_next_d arm_next_d VSS 1f
Cw_armed armed VSS 2f
Cw_armed_n armed_n VSS 2f
Cw_enable_dly1 enable_dly1 VSS 1f
Cw_enable_dly2 enable_dly2 VSS 1f
Cw_enable_dly3 enable_dly3 VSS 1f
Cw_found_en found_en VSS 1f
Cw_found_q found_q VSS 1f
Cw_found0 found0 VSS 2f
Cw_found_start found_start VSS 1f
Cw_read read VSS 2f
Cw_read_n read_n VSS 1f
Cw_samp_int samp_int VSS 1f
Cw_found1 found1 VSS 1f
Cw_found1_1 found1_1 VSS 1f
Cw_found1_2 found1_2 VSS 1f
Cw_found1_3 found1_3 VSS 1f
Cw_found2_1 found2_1 VSS 1f
Cw_found2_2 found2_2 VSS 1f
Cw_found2_3 found2_3 VSS 1f
Cw_found3_1 found3_1 VSS 1f
Cw_found3_2 found3_2 VSS 1f
Cw_found3_3 found3_3 VSS 1f
Cw_found2 found2 VSS 2f
Cw_found3 found3 VSS 2f
Cw_arm_int arm_int VSS 1f
Cw_wr_int wr_int VSS 1f
Cw_hold_int hold_int VSS 1f
Cw_run_int run_int VSS 1f
Cw_trst_int trst_int VSS 1f
Cw_run_sel run_sel VSS 1f
Cw_trst_sel trst_sel VSS 1f
Cw_RST RST VSS 5f
Cw_SAMP SAMP VSS 5f
Cw_ARM ARM VSS 5f
Cw_WR WR VSS 5f
Cw_HOLD HOLD VSS 5f
Cw_RD RD VSS 5f
Cw_RUN RUN VSS 5f
Cw_TRST TRST VSS 5f
Cw_HALF HALF VSS 5f
Cw_FOUND FOUND VSS 5f

.ends chan_ctrl
