# CPU time of the benches

Each run uses one ngspice thread in its own folder, with gear integration, the default solver, device bypass and reltol = 1e-4. Every deck ends by printing the CPU time of its own ngspice process (`tools/ngspice_cpu.py`), and `tools/cpu_table.py build/signoff` collects those lines into the table below.

The budget is 150 CPU minutes for the whole `make test`, no single run over 20 CPU minutes, and `make` (the channel at tt) within 10 minutes.

## Clean-clone run

The table comes from the `.ci/run` of commit 4a887ae on a clean clone beside the project on 2026-12-21, with the extracted core in every bench that holds pd_core. Up to eight runs shared the machine's 8 cores, so a run's CPU is somewhat higher than it would be on an idle machine. The whole `.ci/run` took 23.3 minutes of wall time. A command bench (linearity, model, logic_bench, logic_reset, flow) prints the CPU of all the processes that it ran, and the table counts it once.

| Configuration | Bench | Runs | CPU a run | CPU in all |
|---|---|---|---|---|
| pd_core | read_pm | 3 | 2 to 3 s | 0.1 min |
| sahel_peak/faults/fault_circuit/run | early_read | 3 | 37 to 39 s | 1.9 min |
| sahel_peak/faults/fault_circuit_model/run | model | 3 | 67 to 73 s | 3.5 min |
| sahel_peak/faults/fault_logic/run | logic_reset | 1 | 0 to 0 s | 0.0 min |
| sahel_peak | burst | 1 | 782 to 782 s | 13.0 min |
| sahel_peak | cal | 10 | 143 to 173 s | 26.1 min |
| sahel_peak | channel | 3 | 631 to 664 s | 32.6 min |
| sahel_peak | droop | 2 | 47 to 55 s | 1.7 min |
| sahel_peak | early_read | 3 | 42 to 52 s | 2.3 min |
| sahel_peak | flow | 1 | 153 to 153 s | 2.5 min |
| sahel_peak | iref_step | 3 | 25 to 27 s | 1.3 min |
| sahel_peak | linearity | 1 | 170 to 170 s | 2.8 min |
| sahel_peak | logic_bench | 1 | 38 to 38 s | 0.6 min |
| sahel_peak | logic_reset | 1 | 0 to 0 s | 0.0 min |
| sahel_peak | model | 3 | 75 to 98 s | 4.1 min |
| sahel_peak | peak | 48 | 13 to 26 s | 15.3 min |
| sahel_peak | read_pm | 3 | 3 to 4 s | 0.2 min |
| sahel_peak | rearm | 6 | 154 to 183 s | 16.9 min |
| sahel_peak | startup | 3 | 89 to 99 s | 4.6 min |
| sahel_peak | write_pm | 3 | 5 to 9 s | 0.4 min |
| all | | 102 | | 130.0 min |

The whole test used 130 CPU minutes, inside the 150 allowed, and the longest run (the burst) 13.0 minutes, inside the 20 allowed. The channel at tt took 11.0 CPU minutes in this run, with seven other runs on the machine. Run alone in the same clone afterwards, `make` took 6.6 minutes of wall time, of which the channel at tt took 388 CPU seconds, inside its 10 minutes. The faults check reran the early-read rows, the model bench and the reset test on copies with the planted faults (the lines of `faults/`). The noise bench, which no row uses, is not run by `signoff run`, and `make spectra` runs outside CI (29.8 CPU minutes, recorded in the spectra page).

The clean-clone run of the commit before (6f9521d) took 161 CPU minutes, and its burst 20.1 minutes. Two changes brought them inside the budget. The reference's first switch lost its PMOS half and the inverter that drove it, and the channel's clock buffer went, so each clock edge ripples through three stages instead of five or six (design notes, stages on the clock). The re-arming cycles are 0.2 us shorter and the channel bench ramps its supply in 100 ns instead of 2 us.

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

The reset minimum of 10 us sets a third of the channel deck's cost, because the clock runs through it. A start-up aid for the reference that brings the minimum to 3 us is still an open item.
