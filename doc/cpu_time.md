# CPU time of the benches

Each run uses one ngspice thread in its own folder, with gear integration, the default solver, device bypass and reltol = 1e-4. Every deck ends by printing the CPU time of its own ngspice process (`tools/ngspice_cpu.py`), and `tools/cpu_table.py build/signoff` collects those lines into the table below.

The budget is 150 CPU minutes for the whole `make test`, no single run over 20 CPU minutes, and `make` (the channel at tt) within 10 minutes.

## Clean-clone run

The table comes from the `.ci/run` of commit d19a04c on a clean clone on 2026-12-21, with the extracted core in every bench that holds pd_core. Up to eight runs shared the machine's 8 cores, so a run's CPU is somewhat higher than it would be on an idle machine. The whole `.ci/run` took 27.5 minutes of wall time, of which `signoff run` on `sahel_peak.toml` took 25.4 minutes.

| Configuration | Bench | Runs | CPU a run | CPU in all |
|---|---|---|---|---|
| pd_core | read_pm | 3 | 2 to 3 s | 0.1 min |
| sahel_peak/faults/fault_circuit/run | early_read | 3 | 39 to 44 s | 2.1 min |
| sahel_peak | burst | 1 | 1042 to 1042 s | 17.4 min |
| sahel_peak | cal | 10 | 156 to 193 s | 30.1 min |
| sahel_peak | channel | 3 | 822 to 864 s | 42.1 min |
| sahel_peak | droop | 2 | 40 to 41 s | 1.3 min |
| sahel_peak | early_read | 3 | 44 to 58 s | 2.6 min |
| sahel_peak | iref_step | 3 | 25 to 32 s | 1.4 min |
| sahel_peak | peak | 48 | 15 to 26 s | 16.6 min |
| sahel_peak | read_pm | 3 | 2 to 4 s | 0.2 min |
| sahel_peak | rearm | 6 | 174 to 193 s | 18.3 min |
| sahel_peak | startup | 3 | 101 to 114 s | 5.4 min |
| sahel_peak | write_pm | 3 | 5 to 7 s | 0.3 min |
| all | | 91 | | 138.0 min |

The whole test used 138 CPU minutes, inside the 150 allowed, and the longest run (the burst) 17.4 minutes, inside the 20 allowed. The channel at tt took 13.7 CPU minutes in this run, so `make` misses its 10 minutes, and the open item `cpu_budget` stands for it. The faults check reran the early-read rows at three corners on a copy with the planted circuit fault (the line of `faults/fault_circuit`).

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

The reset minimum of 10 us sets a third of the channel deck's cost, because the clock runs through it. A start-up aid for the reference that brings the minimum to 3 us is still an open item, and with it `make` would come well inside its 10 minutes.
