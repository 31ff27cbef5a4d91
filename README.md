# sahel-peak

sahel-peak is a self-calibrating peak-and-time channel for a CdZnTe gamma-imaging readout chip on SKY130 (sky130A, 1.8 V devices). A two-phase peak detector holds the amplitude of each shaped pulse on a 2 pF MIM capacitor to within +-4 mV without trim, and a time-to-amplitude converter (TAC) stamps the pulse's time of occurrence as a voltage on a second MIM capacitor. At reset, calibration logic written in SystemVerilog trims the TAC's ramp against the 10 MHz clock and a 0.8 V reference.

The peak detector uses one op-amp in both phases. While the pulse rises (write), the op-amp drives a one-way PMOS charging device onto the hold capacitor, so H settles at V(IN) - Vos. When the peak has passed (read), the same op-amp becomes a unity-gain buffer from H at the same input common mode, so its output is H + Vos and the offset and common-mode error cancel.

Every block is transistors on the kit's models, biased from an on-chip self-biased generator. The ramp current is referenced to a switched MIM capacitor and the clock, not to a resistor.

## Block diagram

```
             VTH        +---------------------------- pd_core -------------------------+
IN --1k-->---+--S_in--->| INN                                                           |
                        |   pd_opamp  OUTA --S_g--> G --| M1 (pfet hvt) --> D --S_h--+--> H   C_H 2 pF
                 +------| INP <-------------------------------------------------------+
                 |      |   OUTA --S_fb--> INN (hold, read)   OUTA --S_out--> PDOUT (read)    |
                 |      |   D --S_gd--> OUTA (hold)           H --S_r, keeper--> VTH           |
                 |      +----------------------------------------------------------------------+
                 +--> pk_comp (OUTA against a replica of M1 at 100 nA) --> PK --> chan_ctrl --> FOUND, READ
bias_gen --> bias currents for pd_core, pk_comp, tac, iref_sc
iref_sc (VREF, CLK) --> unit current --> tac (5-bit mirror, C_ramp 2 pF, latched comparator) --> TACOUT, CMP
sahel_logic = sahel_cal (CLK, RST_N, CMP --> TRIM[4:0], CAL, CAL_RUN, CAL_RST, DONE)
            + sahel_ctrl (CLK, RST_N, CAL, PK, READ, RREQ --> ARMED) --> tac, chan_ctrl
```

| Block | File | Contents |
|---|---|---|
| pd_opamp | circuits/pd_opamp.spice | folded cascode, pfet_01v8_lvt input pair in its own n-well, wide-swing cascode output |
| pd_core | circuits/pd_core.spice | pd_opamp, charging device M1, phase switches, keeper, C_H, write-loop compensation |
| pk_comp | circuits/pk_comp.spice | five-transistor comparator against a replica of M1 at about 100 nA |
| tac | circuits/tac.spice | 5-bit binary-weighted cascoded PMOS mirror, half-LSB cell, C_ramp, latched comparator |
| iref_sc | circuits/iref_sc.spice | switched-capacitor reference that drives the ramp's gate line through a follower and closes its loop through 18 replica units of the ramp cell, which carry 2 VREF f C_sc = 0.48 uA |
| bias_gen | circuits/bias_gen.spice | self-biased generator with start-up |
| chan_ctrl | circuits/chan_ctrl.spice | FOUND and READ flip-flops, the switch order (RC steps into kit buffers), ramp start and stop |
| sahel_channel | circuits/sahel_channel.spice | the channel top, included by the decks |
| sahel_logic | rtl/sahel_logic.sv, rtl/sahel_cal.sv, rtl/sahel_ctrl.sv | calibration search and clocked phase control, run in ngspice through one d_cosim (Icarus) instance |
| pd_core layout | layout/pd_core.py | klayout.db script that draws pd_core into `build/layout/pd_core.gds`, judged by `signoff/pd_core.toml` |
| model | model/sahel_channel.va | Verilog-A model of pd_core with pk_comp, of iref_sc with tac, and of chan_ctrl, compiled by OpenVAF |
| flow | flow/ | configuration and constraints that take sahel_logic through the kit's stock OpenROAD flow |

## Results

The table below is the one that `signoff run signoff/sahel_peak.toml`, run by `make test` (`.ci/run`) on a clean clone of commit c0504d6 on 2026-12-21, left in `build/signoff/sahel_peak/spec/table.md`, with a column added for the source of each figure. Every bench that holds pd_core simulated its extracted layout (capacitance only) with the other blocks as transistors with junction areas and estimated wire loads, and the other benches simulated the schematic. The model rows compare the Verilog-A model, fitted at the run's corner, with those transistors, and the logic rows judge the RTL and its routed layout. signoff's status reads "on the schematic" for every transistor row because the other blocks are not drawn. The same run ended `signoff run signoff/pd_core.toml` in SIGNOFF PASS: DRC clean in KLayout and Magic, LVS matched, and the read-phase margin of the core alone 70.6, 70.2 and 71.0 degrees at tt, ss_cold and ff_hot. `sahel_peak.toml` ended in SIGNOFF OPEN, with its one failure (model_agreement_corners at ss_cold) on `signoff/pending`, and its faults check caught the four planted faults of the channel. Every row can fail: the design notes name, for each row, a slip that fails it and the run that showed it. A row that is missed stands in `signoff/pending` with its reason, and a stretch row gates nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Peak error, 200 ns CR-RC2 pulse through 1 kOhm, read phase into 2 pF, untrimmed | at least -4, at most 4 | 2.6804 | mV | ff_hot amp=0.7 | -1.4831 | 2.6804 | met on the schematic | extracted pd_core, other blocks schematic |
| Peak error under mismatch, 0.5 V peak, 30 seeds at typical | at most 1.5 | 0.30715 | mV | tt, sigma of 30 samples | 0.30715 | 0.30715 | met on the schematic | extracted pd_core, other blocks schematic |
| Droop of the held peak over a 10 us hold, 85 C, fast corner | at least -0.5, at most 0.5 | 0.079677 | mV | ff_hot amp=0.3 | 0.031045 | 0.079677 | met on the schematic | extracted pd_core, other blocks schematic |
| Read-phase buffer phase margin into 2 pF | at least 55 | 70.281 | deg | ss_cold | 70.281 | 71.641 | met on the schematic | extracted pd_core, other blocks schematic |
| Write-loop phase margin (op-amp, charging device, hold capacitor) at 0.1 uA, 1 uA and 10 uA charging current | at least 45 | 52.153 | deg | tt | 52.153 | 54.799 | met on the schematic | extracted pd_core, other blocks schematic |
| Ramp slope after calibration, error from 0.5 V/us, whole channel on transistors | at least -2, at most 2 | 0.61513 | % | ff_hot | -0.11975 | 0.61513 | met on the schematic | extracted pd_core, other blocks schematic |
| Ramp slope after calibration under mismatch, reference, TAC and calibration logic, 10 seeds at typical | at least -2, at most 2 | -0.88235 | % | tt sample 5 | -0.88235 | 0.63421 | met on the schematic | schematic |
| Clock cycles from reset release to calibration done | at most 100 | 92 | cycles | tt | 92 | 92 | met on the schematic | extracted pd_core, other blocks schematic |
| Ramp slope error before calibration (mid trim code), printed only | no limit | -8.4833 | % | tt | -8.5625 | -5.3019 | measured on the schematic (stretch) | extracted pd_core, other blocks schematic |
| Whole channel, one pulse after calibration: held amplitude error | at least -4, at most 4 | 2.113 | mV | ff_hot | -0.98734 | 2.113 | met on the schematic | extracted pd_core, other blocks schematic |
| Whole channel, one pulse after calibration: time-of-occurrence error at 1 us from peak to read request | at least -50, at most 50 | -11.551 | ns | ss_cold | -11.551 | 11.452 | met on the schematic | extracted pd_core, other blocks schematic |
| Whole channel, burst of pulses at typical: held amplitude error of every pulse | at least -4, at most 4 | 1.7317 | mV | tt | 0.37434 | 1.7317 | met on the schematic | extracted pd_core, other blocks schematic |
| Whole channel, burst of pulses at typical: time-of-occurrence error of every pulse | at least -50, at most 50 | 6.1103 | ns | tt | 0.7434 | 6.1103 | met on the schematic | extracted pd_core, other blocks schematic |
| Supply current of the whole channel, averaged over a pulse cycle with the clock running | at most 300 | 122.29 | uA | tt | 122.29 | 122.29 | met on the schematic | extracted pd_core, other blocks schematic |
| Bias generator start-up: settling after a 10 us supply ramp | at most 5 | 0.90053 | us | ff_hot | 0.60051 | 0.90053 | met on the schematic | schematic |
| Switched-capacitor reference loop: overshoot of its output current after a load step | at most 20 | 8.5373 | % | ss_cold | 1.9682 | 8.5373 | met on the schematic | schematic |
| Verilog-A model against transistors on peak error, 0.5 V peak | at least -1, at most 1 | -0.0032323 | mV | tt | -0.0032323 | -0.0032323 | met on the schematic | model and extracted pd_core, other blocks schematic |
| Self-checking bench of the calibration logic against the model, through d_cosim | at most 0 | 0 | failures | tt | 0 | 0 | met | RTL against the model |
| Reset test in Icarus: outputs left unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met | RTL (Icarus) |
| Calibration logic through the stock OpenROAD flow: routing violations | at most 0 | 0 | violations | tt | 0 | 0 | met | routed logic (OpenROAD, sky130hd) |
| Setup slack at the slow and fast corners, 5% derate | at least 0 | 38.071 | ns | tt | 38.071 | 38.071 | met | routed logic (OpenROAD, sky130hd) |
| Hold slack at the slow and fast corners, 5% derate | at least 0 | 0.156 | ns | tt | 0.156 | 0.156 | met | routed logic (OpenROAD, sky130hd) |
| Peak error at 50 ns peaking | at least -6, at most 6 | -74.796 | mV | ss_cold amp=0.7 tpk=5e-08 | -74.796 | 0.13655 | missed on the schematic (stretch) | extracted pd_core, other blocks schematic |
| Amplitude INL over 0.3 to 0.7 V at typical | at most 1 | 0.2332 | mV | tt | 0.2332 | 0.2332 | met on the schematic (stretch) | extracted pd_core, other blocks schematic |
| Test pulses across re-arming, 0.3 and 0.7 V: false events | at most 0 | 0 | events | tt amp=0.3 | 0 | 0 | met on the schematic | extracted pd_core, other blocks schematic |
| Test pulses across re-arming, 0.3 and 0.7 V: worst held amplitude error of the events kept | at least -4, at most 4 | 2.9986 | mV | ff_hot amp=0.7 | -1.5034 | 2.9986 | met on the schematic | extracted pd_core, other blocks schematic |
| Test pulses across re-arming, 0.3 and 0.7 V: latest arming on a test pulse after its crossing of VTH, which must come before PK falls | at most 25 | 1.5384 | ns | ss_cold amp=0.7 | 1.031 | 1.5384 | met on the schematic | extracted pd_core, other blocks schematic |
| Test pulses across re-arming, 0.3 and 0.7 V: test pulses kept, exactly the two that cross VTH at or after the arming edge | at least 2, at most 2 | 2 | pulses | tt amp=0.3 | 2 | 2 | met on the schematic | extracted pd_core, other blocks schematic |
| Read request 50 ns before a 0.7 V peak, and one shorter than a clock period: false events | at most 0 | 0 | events | tt | 0 | 0 | met on the schematic | extracted pd_core, other blocks schematic |
| Read request 50 ns before a 0.7 V peak, and one shorter than a clock period: events lost or left unread | at most 0 | 0 | events | tt | 0 | 0 | met on the schematic | extracted pd_core, other blocks schematic |
| Voltage across S_h in hold (D - H) over a 10 us hold, 85 C, fast corner | at least -10, at most 10 | 0.39215 | mV | ff_hot amp=0.3 | 0.039146 | 0.39215 | met on the schematic | extracted pd_core, other blocks schematic |
| Drift of H in arm with H 10 mV above VTH, 85 C, fast corner: the keeper must pull H back, with at most 100 pA into 2 pF | at least -50, at most 0 | -1.4206 | mV/ms | ff_hot | -1.4206 | -1.4206 | met on the schematic | extracted pd_core, other blocks schematic |
| Whole channel, one 0.5 V pulse at typical: measured latency from the true peak to FOUND, less the stated latency of the time stamp | at least -5, at most 5 | -0.27817 | ns | tt | -0.27817 | -0.27817 | met on the schematic | extracted pd_core, other blocks schematic |
| Verilog-A model against transistors on peak error, 0.5 V peak, at every corner | at least -1, at most 1 | 1.2473 | mV | ss_cold | -0.11485 | 1.2473 | missed on the schematic | model and extracted pd_core, other blocks schematic |
| Trim LSB of the ramp fitted by the model bench, as a share of the nominal 0.5 V/us: at most 1.5 %, so that the half-LSB cell centres the residual within 0.75 % | at most 1.5 | 1.4136 | % | ss_cold | 1.3653 | 1.4136 | met on the schematic | model fit to the schematic of iref_sc and tac |
| Bias generator and reference start-up: settling to the designed currents after a 100 ns and a 1 ms supply ramp | at most 3 | 1.6005 | us | ss_cold tramp=0.001 | 0.80052 | 1.6005 | met on the schematic | schematic |
| Switched-capacitor reference loop: settling of the ramp current into 10 % of a 5 % load step, at most 1 us, so that three decades fit the 3 us reset minimum | at most 1 | 0.5712 | us | ss_cold | 0.476 | 0.5712 | met on the schematic | schematic |
| Trim bits against their binary weights, worst bit, LSB from codes 0 and 31: within the 0.3 LSB DNL target of the trim units | at least -0.3, at most 0.3 | 0.020296 | LSB | tt | -0.016236 | 0.020296 | met on the schematic | schematic |
| Trim DNL at the MSB step, from the bit weights: within the 0.3 LSB target of the trim units | at least -0.3, at most 0.3 | -0.02861 | LSB | ff_hot | -0.02861 | 0.013676 | met on the schematic | schematic |
| Half-LSB cell against the trim LSB: within 0.05 LSB of a half, so that at an LSB of 1.5 % it moves the 0.75 % residual of calibration by at most 0.075 % | at least 0.45, at most 0.55 | 0.50683 | LSB | ff_hot | 0.50224 | 0.50683 | met on the schematic | schematic |
| Cal comparator latch: time from its decision to the clock edge at which the logic samples CMP, every trial, 10 seeds at typical: at least 40 ns, since the logic is timed with CMP valid 60 ns after the edge before | at least 40 | 49.003 | ns | tt sample 7 | 49.003 | 49.185 | met on the schematic | schematic, logic through d_cosim |

The time error grows with the delay from the peak to the read request, because the residual slope error scales with it. From the channel rows of the same run (time error at 1 us plus the slope error times the rest of the delay, extracted pd_core):

| Corner | Slope error | Time error, read at 0.4 us | at 1 us | at 2.4 us (end of the TACOUT range) |
|---|---|---|---|---|
| tt | +0.46 % | +1.3 ns | +4.0 ns | +10.4 ns |
| ss_cold | -0.12 % | -10.8 ns | -11.6 ns | -13.2 ns |
| ff_hot | +0.62 % | +7.8 ns | +11.5 ns | +20.1 ns |

The two plots below come from the same run: the channel bench at tt (power-up, calibration, one 0.5 V pulse read 1 us after its peak), and the peak error of the peak bench at each corner. `tools/plots.py` draws them from the run's folder.

![Whole channel at tt](doc/img/channel_tt.png)

![Peak error against the peak at each corner](doc/img/peak_error.png)

## Layout

The peak-detector core (pd_opamp and pd_core_body) is drawn by `layout/pd_core.py`, a short klayout.db script that `make` runs into `build/layout/pd_core.gds`. It measures 300.9 by 79.6 um (23,934 um2, `pd_core.area_um2` of the clean-clone run named under Results). The input pair is common-centroid in two cross-coupled rows with dummies at the ends, in its own n-well tied to its source inside a ground ring. M1 and its diode copy are interleaved, the capacitors are MIM and the resistors high_po segments. H runs between two ground tracks. Every bench that holds pd_core simulates the extracted layout (capacitance only), and `signoff/pd_core.toml` checks DRC in KLayout and Magic, LVS and the read-phase margin of the core alone. `tools/layout_png.py` draws the picture below with the kit's layer colours.

![pd_core layout](doc/img/pd_core_layout.png)

## Ports

| Port | Type | Value |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.7 to 1.9 V), -20 to 85 C |
| IN | analog in | CR-RC2 pulses, 200 ns peaking, 0.2 V baseline, peaks 0.3 to 0.7 V, through 1 kOhm |
| VTH | analog in | 0.25 V, arming threshold and reset level of H |
| VREF | analog in | 0.8 V |
| CLK | digital in | 10 MHz clock |
| RST_N | digital in | reset, low active; its rising edge starts calibration |
| RREQ | digital in | read request; accepted only after FOUND, and its fall ends the read |
| PDOUT | analog out | held amplitude, drives 2 pF while RREQ is high |
| TACOUT | analog out | 0 to 1.2 V (0.5 V/us, 2.4 us range), into at most 0.2 pF |
| FOUND | digital out | peak found |
| CAL_DONE | digital out | calibration done |
| CMP, TRIM[4:0], CAL, CAL_RUN, CAL_RST | internal | between the channel and the calibration logic |

RST_N must stay low for at least 3 us after VDD is valid with CLK running, so that the bias generator and the reference have settled before calibration starts, and every testbench that calibrates releases reset at exactly this minimum. The slope rows after calibration are met at every corner with reset released there. The start-up bench judges every bias output and the reference's ramp current, averaged over each clock period, against its designed value at the run's corner (within 30 % for the bias and 20 % for the ramp current). In the clean-clone run named under Results (schematic, tt, ss_cold and ff_hot) every output was inside its band 0.6 to 0.9 us after VDD was valid following a 10 us supply ramp, and 0.8 to 1.6 us after a 100 ns and a 1 ms ramp. The reference drives the ramp's gate line through a follower and closes its loop through a replica of the ramp units, so the only slow node of its loop is the filter capacitance on X (see the design notes).

## Operation

Each pulse passes through four phases. The clocked decisions (the reset count, the qualification of PK, the end of a read) are made by `sahel_ctrl` in the logic, which drives ARMED. The asynchronous ones (FOUND, the accepted read request, the order of the switches) are made by `chan_ctrl` on transistors.

| Phase | Entered on | Peak detector | TAC |
|---|---|---|---|
| Reset | RST_N low, CAL high, or the end of a read (READ high and RREQ low at two clock edges) | write configuration with G at VDD, H at VTH, FOUND clear | ramp held at 0 |
| Arm and track | reset for at least two clock periods and PK high for one whole period | write loop closed through M1, keeper on | ramp held at 0 |
| Hold | FOUND rises | S_h and keeper off, then G to VDD, then the op-amp becomes a buffer | ramp runs |
| Read | RREQ rises in hold | as hold, and PDOUT drives its load | ramp stops, TACOUT holds |

A read request is accepted only while FOUND is high, so a request made before the peak is ignored on both edges. READ holds a request shorter than a clock period until the logic has seen it.

The time of occurrence is the rise of RREQ minus TACOUT / (0.5 V/us) minus a fixed latency of 28 ns, the time from the true peak to the start of the ramp. The latency was set once from the channel bench at tt with a 0.5 V pulse and is used unchanged at every corner and amplitude. In the clean-clone run named under Results the channel bench measured it (`latency_ns`, extracted pd_core) at 27.7 ns at tt, 36.7 ns at ss_cold and 20.4 ns at ff_hot. The row latency_error holds the measured latency at tt within 5 ns of the stated one (-0.28 ns in that run), so a stated latency that drifts from the circuit fails it.

## Model, logic checks and spectra

The Verilog-A model in `model/sahel_channel.va` stands in for the analog blocks in records too long for transistors. Its equations follow the blocks: a one-way charging conductance of M1 driven by the op-amp, a limit of the charging path through S_h, the shift from write to read phase, the hold leakage, the replica current at which PK trips, and the ramp current against the trim code. The `model` bench fits these parameters at each corner from short block simulations of the extracted core and the other blocks, then runs the model and the transistors on the same 0.5 V pulse and prints `peak_delta_mv`. The fitted trim LSB is held under 1.5 % of the nominal slope (row `model_ramp_lsb`), which the half-LSB cell needs.

The logic is checked three ways. `logic_bench` runs the RTL of sahel_logic through d_cosim against the model (calibration across and beyond the trim range, re-arming at ten clock phases, early and short read requests, a read with no pulse, reset during a read, a pulse during calibration). `logic_reset` is an Icarus testbench that holds every input unknown, then applies reset, and counts the outputs that stay unknown. `flow` takes sahel_logic through the kit's stock OpenROAD flow (sky130hd, slow and fast corners, 5 % derate) and prints routing violations, the worst setup and hold slack and the logic's power at 10 MHz.

`make spectra` runs the model with the logic on Poisson-timed pulses at three count rates and writes the record `doc/spectra.md`, with the spectrum in `doc/img/spectrum.png`. It runs outside CI. The datasheet for a designer who integrates the channel is `doc/datasheet.md`.

## Building and testing

The project needs these tools on PATH: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, OpenVAF for the model, Yosys with its built-in SystemVerilog front end and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` for the logic's flow, Python 3 with numpy, scipy, matplotlib and pytest, KLayout's Python module (`klayout.db`, taken from `$PYTHON_EXE` when it is set) for the layout script, Magic and netgen for the checks of the drawn core, and `signoff`, the sign-off command of this machine, which judges every row of the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items, `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the logic, draws the core and runs the whole channel at typical: calibration, one pulse, its held amplitude and time stamp |
| `make test` | builds everything, runs the tests of the measurement code, runs `signoff run` on every configuration in `signoff/` (`sahel_peak.toml` for the channel, `pd_core.toml` for the drawn core), and prints `signoff/pending` |
| `make spectra` | runs the model and the logic on Poisson-timed pulses, outside CI, and writes `doc/spectra.md` |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (for example slow, hot and at low supply), outside CI, and writes the results page `doc/crossings.md` |
| `signoff sim signoff/sahel_peak.toml BENCH --corner tt` | runs one bench at one corner |

The testbenches are plain ngspice decks in `benches/`. Their figures are computed by the measurement code in `sahel/` from the waveforms that each deck writes. `tools/` holds the generators of the committed stimulus files.

## Open items

The rows and parts that are not met are listed, each with its reason, in `signoff/pending`, which `make test` prints. Every row of the specification is met on the extracted core at the three corners, and so is every row of the project but one. At ss_cold the model's peak error differs from the transistors' by 1.25 mV at 0.5 V, against the 1 mV of the project's row at every corner (the specification's row at tt is met). Under mismatch at tt the calibration picked trim codes 19 to 30 of 31. The op-amp's gain, the spread of PK's trip time, the trim DNL under mismatch (0.37 LSB at three sigma over 30 seeds, against 0.3) and the 50 ns stretch row miss their design targets. Two weaknesses found by the new benches are open as well. From its operating point the reference's stability deck starts with X at the rail in 4 of 30 mismatch seeds, although every seed starts after a supply ramp. At ss_cold the keeper does not hold H against the few fA that leak onto it in arm, so with no pulse H climbs by about 3 mV/s. The clean-clone run named under Results used 70.0 CPU minutes of simulation for the whole `make test`, within the budget of 150, and 13.4 minutes of wall time on 8 cores. At the five crossings of the ranges every row that the shortest benches hold is met, the new start-up and reference rows among them (crossings page, run of 8be096d). The doc folder holds the datasheet, the design review, the design notes (each failure met, with its cause and fix, and a slip that fails each row), the peak error broken down by source, the crossings of the ranges, the spectra of the model and the CPU time of the benches.
