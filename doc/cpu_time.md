# CPU time of the benches

Each run uses one ngspice thread in its own folder, with gear integration, the default solver, device bypass and reltol = 1e-4. Every deck ends by printing the CPU time of its own ngspice process (`tools/ngspice_cpu.py`), and `tools/cpu_table.py build/signoff` collects those lines into the table below.

The budget is 150 CPU minutes for the whole `make test`, no single run over 20 CPU minutes, and `make` (the channel at tt) within 10 minutes.

## Clean-clone run

The table comes from the `.ci/run` of commit 94a3c08 on a clean clone beside the project on 2026-12-21, with the extracted core in every bench that holds pd_core. Up to eight runs shared the machine's 8 cores, so a run's CPU is somewhat higher than it would be on an idle machine. The whole `.ci/run` took 29.6 minutes of wall time. A command bench (linearity, model, logic_bench, logic_reset, flow) prints the CPU of all the processes that it ran, and the table counts it once.

| Configuration | Bench | Runs | CPU a run | CPU in all |
|---|---|---|---|---|
| pd_core | read_pm | 3 | 2 to 4 s | 0.1 min |
| sahel_peak/faults/fault_circuit/run | early_read | 3 | 54 to 61 s | 2.9 min |
| sahel_peak/faults/fault_circuit_model/run | model | 3 | 107 to 110 s | 5.4 min |
| sahel_peak/faults/fault_logic/run | logic_reset | 1 | 0 to 0 s | 0.0 min |
| sahel_peak | burst | 1 | 891 to 891 s | 14.8 min |
| sahel_peak | cal | 10 | 182 to 207 s | 32.5 min |
| sahel_peak | channel | 3 | 562 to 617 s | 29.6 min |
| sahel_peak | droop | 2 | 42 to 47 s | 1.5 min |
| sahel_peak | early_read | 3 | 62 to 68 s | 3.3 min |
| sahel_peak | flow | 1 | 176 to 176 s | 2.9 min |
| sahel_peak | iref_step | 3 | 37 to 41 s | 1.9 min |
| sahel_peak | linearity | 1 | 181 to 181 s | 3.0 min |
| sahel_peak | logic_bench | 1 | 46 to 46 s | 0.8 min |
| sahel_peak | logic_reset | 1 | 0 to 0 s | 0.0 min |
| sahel_peak | model | 3 | 102 to 117 s | 5.5 min |
| sahel_peak | peak | 48 | 17 to 26 s | 17.7 min |
| sahel_peak | read_pm | 3 | 3 to 4 s | 0.2 min |
| sahel_peak | rearm | 6 | 195 to 237 s | 21.4 min |
| sahel_peak | startup | 3 | 134 to 154 s | 7.2 min |
| sahel_peak | write_pm | 3 | 6 to 9 s | 0.4 min |
| all | | 102 | | 151.2 min |

The whole test used 151.2 CPU minutes, 1.2 minutes over the 150 allowed, and this stands on the open list. The longest run (the burst) took 14.8 minutes, inside the 20 allowed, and the channel at tt 597.8 s with seven other runs on the machine. `make` was not timed alone for this commit.

Benches whose circuits and decks did not change ran 15 to 30 % slower than in the clean-clone run of 4a887ae (flow 176 against 153 s, logic_bench 46 against 38 s, linearity 181 against 170 s), so part of the rise is the machine's. The rest is the reference. With reset released 3 us after the supply instead of 10 us, the channel deck at tt needs about 34,000 time points instead of 46,000 (`signoff sim` of the channel bench), but the start-up bench now runs at reltol = 1e-5, since at 1e-4 the solver's own error moved the reference's period average by 0.1 %, and it cost 7.2 minutes against 4.6. Its two transients were cut from 13 us to 7 us after each supply ramp, because the reference now settles within 2.4 us. The cal bench now starts from a 100 ns supply ramp with no preset node (32.5 minutes for its ten seeds against 26.1). The clean-clone run of the commit before (c9c68f7), with the start-up bench's longer transients, used 158.2 CPU minutes.

Earlier runs: 4a887ae used 130.0 CPU minutes, and 6f9521d 161 minutes with a burst of 20.1 minutes, before the reference's first switch lost its PMOS half and the channel's clock buffer went.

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
