* Channel phase controller

.subckt chan_ctrl PK RREQ ARMED CAL CAL_RUN CAL_RST RST SAMP ARM WR HOLD RD RUN TRST FOUND READ
+ VDD VSS

* Reset phase from the logic
xarm_inv ARMED VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_1

* Release FOUND after S_g has closed
* The RC step holds FOUND clear for about 1.5 ns (tt) after ARMED rises, so
* the settling of OUTA when S_g closes never clocks it.
xen_r ARMED en_rc VSS sky130_fd_pr__res_high_po_0p35 l=25                                          ; 25 kOhm
xen_c en_rc VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                  ; 100 fF
xen_buf en_rc VSS VSS VDD VDD found_en sky130_fd_sc_hd__buf_1

* Peak found
* PK from the comparator falls over about 10 ns, slow enough for the master
* and slave latches to be open together, so D races through on a falling
* edge. The flip-flop is clocked from the buffered PK, whose edges are sharp.
xpk_buf PK VSS VSS VDD VDD pk_live sky130_fd_sc_hd__buf_1
xfound pk_live VDD found_en VSS VSS VDD VDD found_q sky130_fd_sc_hd__dfrtp_1
xfound_buf found_q VSS VSS VDD VDD found0 sky130_fd_sc_hd__buf_1
xfound_start found_q VSS VSS VDD VDD found_start sky130_fd_sc_hd__buf_1
xout_found found0 VSS VSS VDD VDD FOUND sky130_fd_sc_hd__buf_2

* Read request, accepted only in hold
xread RREQ found0 found0 VSS VSS VDD VDD READ sky130_fd_sc_hd__dfrtp_1
xread_inv READ VSS VSS VDD VDD read_n sky130_fd_sc_hd__inv_1
xout_rd READ VSS VSS VDD VDD RD sky130_fd_sc_hd__buf_1

* Order the switches at FOUND
* SAMP falls, then ARM, then WR, and HOLD rises last, one RC step (about
* 1.7 ns at tt) after the one before. HOLD needs both taps high and WR needs
* both low, so WR and HOLD never overlap on either edge.
xsamp_inv found0 VSS VSS VDD VDD SAMP sky130_fd_sc_hd__inv_1
xstep1_r found0 step1_rc VSS sky130_fd_pr__res_high_po_0p35 l=25
xstep1_c step1_rc VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xstep1_buf step1_rc VSS VSS VDD VDD found1 sky130_fd_sc_hd__buf_1
xstep2_r found1 step2_rc VSS sky130_fd_pr__res_high_po_0p35 l=25
xstep2_c step2_rc VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xstep2_buf step2_rc VSS VSS VDD VDD found2 sky130_fd_sc_hd__buf_1
xstep3_r found2 step3_rc VSS sky130_fd_pr__res_high_po_0p35 l=25
xstep3_c step3_rc VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xstep3_buf step3_rc VSS VSS VDD VDD found3 sky130_fd_sc_hd__buf_1
xarm_gate RST found1 VSS VSS VDD VDD ARM sky130_fd_sc_hd__nor2_1
xwr_gate found2 found3 VSS VSS VDD VDD WR sky130_fd_sc_hd__nor2_1
xhold_gate found2 found3 VSS VSS VDD VDD HOLD sky130_fd_sc_hd__and2_1

* Ramp control, from the calibration logic while CAL is high
* FOUND is clear whenever CAL is high, so the calibration's RUN and TRST
* are merged with OR gates. The start path (FOUND) and the stop path (READ)
* each pass through two gates to keep their skew small.
xrun_gate found_start read_n CAL_RUN VSS VSS VDD VDD RUN sky130_fd_sc_hd__a21o_1
xtrst_gate CAL found_start VSS VSS VDD VDD trst_int sky130_fd_sc_hd__nor2_1
xtrst_or trst_int CAL_RST VSS VSS VDD VDD TRST sky130_fd_sc_hd__or2_1

* Wire loads
Cw_en_rc en_rc VSS 1f
Cw_found_en found_en VSS 1f
Cw_pk_live pk_live VSS 2f
Cw_found_q found_q VSS 1f
Cw_found0 found0 VSS 2f
Cw_found_start found_start VSS 1f
Cw_read_n read_n VSS 1f
Cw_step1_rc step1_rc VSS 1f
Cw_step2_rc step2_rc VSS 1f
Cw_step3_rc step3_rc VSS 1f
Cw_found1 found1 VSS 1f
Cw_found2 found2 VSS 2f
Cw_found3 found3 VSS 2f
Cw_trst_int trst_int VSS 1f
Cw_RST RST VSS 5f
Cw_SAMP SAMP VSS 5f
Cw_ARM ARM VSS 5f
Cw_WR WR VSS 5f
Cw_HOLD HOLD VSS 5f
Cw_RD RD VSS 5f
Cw_RUN RUN VSS 5f
Cw_TRST TRST VSS 5f
Cw_FOUND FOUND VSS 5f
Cw_READ READ VSS 2f

.ends chan_ctrl
