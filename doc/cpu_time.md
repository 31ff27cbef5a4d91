# CPU time of the benches

Each run uses one ngspice thread. The times below are the CPU time of single runs in the `signoff run` of `make test` on a clean clone (gear integration, default solver, device bypass), read from the process table while eight runs shared the machine's 8 cores, so they are approximate.

| Bench | Corner | Sim time | CPU a run | Budget | Runs in `signoff run` |
|---|---|---|---|---|---|
| startup | tt | 12 us | 1.5 s | 30 s | 3 |
| read_pm | tt | AC | 3 s | 10 s | 3 |
| write_pm | tt | AC | 6 s | 10 s | 3 |
| iref_step | tt | 9 us | 40 to 64 s | 60 s | 3 |
| peak | tt, ss_cold, ff_hot | 2.4 us | 1 to 1.5 min | 30 s | 48 (9 corners and amplitudes, 30 mismatch seeds, 9 at 50 ns peaking) |
| droop | ff_hot | 12.8 us | about 6 min | 30 s | 2 |
| cal | tt | 15 us | about 5 min | 90 s | 10 mismatch seeds |
| channel | tt, ss_cold, ff_hot | 24.6 us | about 45 min | 4 min | 3 |
| burst | tt | 35.9 us | about 68 min | 6 min | 1 |

The whole `make test` took 87 minutes on 8 cores (its `signoff run`, 85 minutes), against the 30 minutes aimed at, because the burst run alone takes over an hour.

The peak, droop, cal, channel and burst benches miss their CPU budgets, and the open item `cpu_budget` stands for them. Every device is evaluated at every time point, and the 60 kit cells of chan_ctrl hold about 560 of the channel's 900 transistors. Each edge of the 10 MHz clock costs about 40 time points at reltol = 1e-4 (about 20 at 1e-3). Measured on 3 us of the channel after reset release at tt, with trapezoidal integration:

| Setting | CPU for 3 us |
|---|---|
| reltol = 1e-4 | 455 s |
| reltol = 1e-4, KLU | 225 s |
| reltol = 1e-4, KLU, bypass, vntol = 1e-5, abstol = 1e-10 | 155 s |
| reltol = 1e-3 | 212 s |
| reltol = 1e-3, chan_ctrl removed | 60 s |

A looser reltol is not used, because at 1e-3 the calibration latch and the FOUND flip-flop are stepped over and decide wrongly. KLU is not used either: at ff_hot it let the internal nodes of the kit flip-flops ring with steps near 20 ps, so 53 ns of the peak bench took 4 minutes instead of 6 s.
