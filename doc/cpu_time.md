# CPU time of the benches

Each run uses one ngspice thread in its own folder, with gear integration, the default solver, device bypass and reltol = 1e-4. Every deck ends by printing the CPU time of its own ngspice process (`tools/ngspice_cpu.py`), and `tools/cpu_table.py build/signoff` collects those lines into the table below.

The budget is 150 CPU minutes for the whole `make test`, no single run over 20 CPU minutes, and `make` (the channel at tt) within 10 minutes.

## Clean-clone run

The table comes from the `.ci/run` of commit c0504d6 on a clean clone beside the project on 2026-12-21, with the extracted core in every bench that holds pd_core. Up to eight runs shared the machine's 8 cores. The whole `.ci/run` took 13.4 minutes of wall time, and its processes 70.4 minutes of user and 1.9 minutes of system CPU, which includes the builds, the flow and the unit tests. A command bench (linearity, model, logic_bench, logic_reset, flow) prints the CPU of all the processes that it ran, and the table counts it once.

| Configuration | Bench | Runs | CPU a run | CPU in all |
|---|---|---|---|---|
| pd_core | read_pm | 3 | 2 to 2 s | 0.1 min |
| sahel_peak/faults/fault_circuit/run | early_read | 3 | 25 to 30 s | 1.4 min |
| sahel_peak/faults/fault_circuit_model/run | model | 3 | 43 to 55 s | 2.5 min |
| sahel_peak/faults/fault_logic/run | logic_reset | 1 | 0 to 0 s | 0.0 min |
| sahel_peak/faults/fault_startup/run | startup | 3 | 16 to 20 s | 0.9 min |
| sahel_peak | arm_leak | 1 | 1 to 1 s | 0.0 min |
| sahel_peak | burst | 1 | 410 to 410 s | 6.8 min |
| sahel_peak | cal | 10 | 83 to 94 s | 14.8 min |
| sahel_peak | channel | 3 | 230 to 272 s | 12.2 min |
| sahel_peak | droop | 2 | 23 to 24 s | 0.8 min |
| sahel_peak | early_read | 3 | 30 to 31 s | 1.5 min |
| sahel_peak | flow | 1 | 107 to 107 s | 1.8 min |
| sahel_peak | iref_step | 3 | 23 to 24 s | 1.2 min |
| sahel_peak | linearity | 1 | 88 to 88 s | 1.5 min |
| sahel_peak | logic_bench | 1 | 26 to 26 s | 0.4 min |
| sahel_peak | logic_reset | 1 | 0 to 0 s | 0.0 min |
| sahel_peak | model | 3 | 57 to 59 s | 2.9 min |
| sahel_peak | peak | 48 | 9 to 14 s | 8.7 min |
| sahel_peak | read_pm | 3 | 2 to 2 s | 0.1 min |
| sahel_peak | rearm | 6 | 86 to 99 s | 9.3 min |
| sahel_peak | startup | 9 | 16 to 21 s | 2.8 min |
| sahel_peak | write_pm | 3 | 3 to 4 s | 0.2 min |
| all | | 112 | | 70.0 min |

The whole test used 70.0 CPU minutes of simulation, within the 150 allowed. The longest run (the burst) took 6.8 minutes, within the 20 allowed, and the channel at tt 230 s. `make` alone (the channel at tt, after the build) took 4.9 minutes of wall time in the clone of f0bb625 after its own clean-clone run, while the crossings ran on other cores. The blocks and the channel deck are the same in c0504d6.

The run of 94a3c08 used 151.2 CPU minutes, and unchanged benches ran about twice as fast in this run (burst 410 against 891 s, channel at tt 230 against 598 s, cal 83 to 94 against 182 to 207 s). Most of the difference is therefore the machine's, which varied by 15 to 30 % between earlier runs as well, and the clean-clone run of f0bb625, with the same benches, used 78.2 minutes. Eight runs at once cost about a fifth more CPU each than one run alone (a peak run at tt took 12.2 s alone and 14.3 to 15.5 s with five copies and other work beside it). Two benches changed their cost. The start-up bench runs one supply ramp a run at the configuration's reltol = 1e-4 instead of two ramps at 1e-5, so its nine runs and the three runs of its planted fault took 3.7 minutes, against 7.2 minutes for its three runs before. The stability bench of the reference (iref_step) runs 9.5 us instead of 7.5 us, for the load step and the trim weights, and took 23 to 24 s a run. The cal bench shares its ten runs between ramp_slope_mismatch and cal_latch_margin.

## Profile of the channel deck

The channel deck at tt was cut to its first 6 us (the supply ramp of 2 us, 1 us of reset, then 3 us of calibration with the clock running) and run alone in ngspice with `rusage all`, once for each candidate change. The runs shared the machine with other simulations, so the CPU times carry a few percent of noise; the counts of time points do not. Rows marked probe remove a part only to see what it costs, and are not designs.

| Change | Accepted points | Rejected points | Iterations | CPU |
|---|---|---|---|---|
| first cut: six kit flip-flops of the controller on CLK | 13953 | 5094 | 64709 | 477 s |
| clocked control in `sahel_logic` through d_cosim | 12716 | 4784 | 58493 | 253 s |
| the same with KLU | 12706 | 4719 | 58275 | 216 s |
| probe: delay cells of chan_ctrl replaced by wires | 12626 | 4650 | 57668 | 169 s |
| probe: output buffers of chan_ctrl replaced by wires | 12594 | 4582 | 57370 | 199 s |
| probe: flip-flops of chan_ctrl removed | 12590 | 4657 | 57569 | 197 s |
| probe: chan_ctrl removed | 9387 | 3454 | 42368 | 63 s |
| lean chan_ctrl: RC steps, gates drive the switches | 12566 | 4615 | 57616 | 141 s |
| the same with KLU | 12582 | 4653 | 57934 | 117 s |
| lean chan_ctrl, latch clock gated to the comparison cycle | 11854 | 4348 | 54235 | 108 s |
| probe: the reference's clock stopped as well | 6833 | 2428 | 29940 | 78 s |

Each clock edge takes 100 to 130 time points within about 1.3 ns, with steps of 5 to 10 ps, while the kit cells on the clock switch one after the other. Idle devices cost too, because every device is loaded at every time point, so the controller was cut in transistors as well as in clocked cells.

The levers were taken in this order: the clocked control moved into the logic, the lean chan_ctrl, the calibration latch clocked only in the comparison cycle of a trial, and the reference's phase generator cut from seven kit cells to four. KLU was measured on the whole channel deck at tt and gained nothing there (12.1 against 11.0 CPU minutes), so the default solver stays. ngspice cuts its truncation tolerance from 7 to 1 in every deck that holds an XSPICE device; its option xtrtol would undo that, but it moved the calibrated slope of the cal bench by 0.12 %, so it is not used.

The reset minimum set a third of the channel deck's cost, because the clock runs through it. It is now 3 us instead of 10 us, since the reference was rebuilt to settle within 2.4 us (design notes, reference).
