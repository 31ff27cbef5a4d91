# CPU time of the benches

Each run uses one ngspice thread in its own folder, with gear integration, the default solver, device bypass and reltol = 1e-4. Every deck ends by printing the CPU time of its own ngspice process (`tools/ngspice_cpu.py`), and `tools/cpu_table.py build/signoff` collects those lines into the table below.

The budget is 150 CPU minutes for the whole `make test`, no single run over 20 CPU minutes, and `make` (the channel at tt) within 10 minutes.

## Clean-clone run

CI_TABLE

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
